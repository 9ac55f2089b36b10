# Input-referred noise figure

import math
import os

import numpy
import pytest

from measure import MeasureError
from measure.noise import band_rms, check_parts, read_parts
from synthetic import CASES, figures, run_module, write_table

DECK = os.path.join(CASES, "noise_deck.sp")
SWEEP = numpy.logspace(6, math.log10(3e9), 70)


def parts_lines(rf=2e-6, rload=1e-7, q1=3e-6):
    lines = [f"onoise_total = {math.sqrt(rf**2 + rload**2 + q1**2):.6e}",
             f"onoise_total_n.xdut.xrf.nr1 = {rf:.6e}",
             f"onoise_total_n.xdut.xrf.nr1_body thermal noise = {rf:.6e}",
             f"onoise_total_n.xrload.nr1 = {rload:.6e}",
             f"onoise_total_n.xrload.nr1_body thermal noise = {rload:.6e}",
             f"onoise_total_q.xdut.xq1.qnpn13g2 = {q1:.6e}",
             f"inoise_total_n.xdut.xrf.nr1 = {rf / 1e3:.6e}"]
    return lines


def write_parts(folder, lines):
    (folder / "parts.txt").write_text("\n".join(lines) + "\n")
    return str(folder / "parts.txt")


def test_white_spectrum():
    assert band_rms(SWEEP, numpy.full(70, 5e-12), 10e6, 1.4e9) == pytest.approx(5e-12, rel=1e-9)


def test_rising_spectrum_is_rms_of_power():
    # A density rising as f has mean power k^2 (f2^3 - f1^3) / (3 (f2 - f1))
    k = 4e-21
    expected = k * math.sqrt((1.4e9**3 - 10e6**3) / (3 * (1.4e9 - 10e6)))
    assert band_rms(SWEEP, k * SWEEP, 10e6, 1.4e9) == pytest.approx(expected, rel=1e-9)


def test_two_levels_give_rms_not_mean():
    # 1 pA over the lower half of the band and 7 pA over the upper half: rms 5, mean 4
    middle = 0.5 * (10e6 + 1.4e9)
    frequency = numpy.array([1e6, 10e6, middle, middle * (1 + 1e-12), 1.4e9, 3e9])
    spectrum = numpy.array([1, 1, 1, 7, 7, 7]) * 1e-12
    assert band_rms(frequency, spectrum, 10e6, 1.4e9) == pytest.approx(5e-12, rel=1e-6)


def test_noise_outside_the_band_is_left_out():
    frequency = numpy.array([1e6, 9.99e6, 10e6, 1e8, 1.4e9, 1.401e9, 3e9])
    spectrum = numpy.array([1000, 1000, 1, 1, 1, 1000, 1000]) * 1e-12
    assert band_rms(frequency, spectrum, 10e6, 1.4e9) == pytest.approx(1e-12, rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="not inside the sweep"):
        band_rms(SWEEP, numpy.full(70, 5e-12), 10e6, 4e9)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError, match="rise"):
        band_rms(SWEEP[::-1], numpy.full(70, 5e-12), 10e6, 1.4e9)


def test_parts_with_every_resistor_pass(tmp_path):
    check_parts(read_parts(write_parts(tmp_path, parts_lines())), DECK, ["rppd"])


def test_silent_resistor_fails(tmp_path):
    parts = read_parts(write_parts(tmp_path, parts_lines(rload=0.0)))
    with pytest.raises(MeasureError, match="1 of 2 rppd instances make no noise, first xrload"):
        check_parts(parts, DECK, ["rppd"])


def test_resistor_missing_from_parts_fails(tmp_path):
    lines = [line for line in parts_lines() if "xdut.xrf" not in line]
    with pytest.raises(MeasureError, match="first xdut.xrf"):
        check_parts(read_parts(write_parts(tmp_path, lines)), DECK, ["rppd"])


def test_cell_absent_from_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="no instance of rhigh"):
        check_parts(read_parts(write_parts(tmp_path, parts_lines())), DECK, ["rhigh"])


def test_garbled_parts_fail(tmp_path):
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_parts(write_parts(tmp_path, parts_lines() + ["onoise_total_n.xdut.xrf.nr1 = n/a"]))
    with pytest.raises(MeasureError, match="no positive onoise_total"):
        read_parts(write_parts(tmp_path, parts_lines()[1:]))


def test_script_prints_in_pa(tmp_path):
    write_table(tmp_path / "inoise.txt", [(f, 5e-12) for f in SWEEP])
    write_parts(tmp_path, parts_lines())
    result = run_module("measure.noise", ["--file", "inoise.txt", "--parts", "parts.txt", "--deck", DECK, "--require", "rppd"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["in_pa"] == pytest.approx(5.0, rel=1e-6)


def test_script_fails_on_garbled_spectrum(tmp_path):
    write_table(tmp_path / "inoise.txt", [(f, 5e-12) for f in SWEEP])
    with open(tmp_path / "inoise.txt", "a") as file:
        file.write(" 3.1e9 nan-ish\n")
    write_parts(tmp_path, parts_lines())
    result = run_module("measure.noise", ["--file", "inoise.txt", "--parts", "parts.txt", "--deck", DECK, "--require", "rppd"], tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "not numbers" in result.stderr


def test_script_fails_without_its_files(tmp_path):
    result = run_module("measure.noise", ["--file", "inoise.txt", "--parts", "parts.txt", "--deck", DECK], tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr


def test_shorted_dummies_are_left_out(tmp_path):
    deck = os.path.join(CASES, "noise_deck_dummy.sp")
    check_parts(read_parts(write_parts(tmp_path, parts_lines())), deck, ["rppd"])


def test_silent_resistor_beside_dummies_fails(tmp_path):
    deck = os.path.join(CASES, "noise_deck_dummy.sp")
    parts = read_parts(write_parts(tmp_path, parts_lines(rf=0.0)))
    with pytest.raises(MeasureError, match="1 of 2 rppd instances make no noise, first xdut.xrf"):
        check_parts(parts, deck, ["rppd"])
