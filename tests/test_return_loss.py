# Output return loss

import math

import numpy
import pytest

from measure import MeasureError
from measure.return_loss import return_loss
from synthetic import figures, run_module, write_table

FREQUENCY = numpy.logspace(7, math.log10(3e9), 100)


def test_resistive_outputs():
    # Gamma is 1/5 at 150 ohm and -1/3 at 50 ohm against 100 ohm
    assert return_loss(FREQUENCY, numpy.full(100, 150.0 + 0j), 1.4e9, 100) == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert return_loss(FREQUENCY, numpy.full(100, 50.0 + 0j), 1.4e9, 100) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_reactive_output():
    # 100 + j100 ohm gives |Gamma| = 100 / sqrt(200^2 + 100^2)
    expected = -20 * math.log10(100 / math.hypot(200, 100))
    assert return_loss(FREQUENCY, numpy.full(100, 100 + 100j), 1.4e9, 100) == pytest.approx(expected, abs=1e-9)


def test_worst_point_in_either_order():
    rising = numpy.linspace(110, 200, 100) + 0j
    in_band = FREQUENCY <= 1.4e9
    worst = numpy.interp(math.log(1.4e9), numpy.log(FREQUENCY), rising.real)
    expected = -20 * math.log10((worst - 100) / (worst + 100))
    assert return_loss(FREQUENCY, rising, 1.4e9, 100) == pytest.approx(expected, rel=1e-3)

    # Falling, the worst point is the first
    assert in_band[0]
    assert return_loss(FREQUENCY, rising[::-1], 1.4e9, 100) == pytest.approx(20 * math.log10(3), abs=1e-9)


def test_points_above_fmax_are_left_out():
    impedance = numpy.where(FREQUENCY > 1.5e9, 1000.0, 150.0) + 0j
    assert return_loss(FREQUENCY, impedance, 1.4e9, 100) == pytest.approx(20 * math.log10(5), abs=1e-9)


def test_fmax_beyond_the_sweep_fails():
    with pytest.raises(MeasureError, match="not inside the sweep"):
        return_loss(FREQUENCY, numpy.full(100, 150.0 + 0j), 4e9, 100)


def test_script_prints_rl_db(tmp_path):
    write_table(tmp_path / "zout.txt", [(f, 150.0, 0.0) for f in FREQUENCY])
    result = run_module("measure.return_loss", ["--file", "zout.txt", "--fmax", "1.4e9"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rl_db"] == pytest.approx(20 * math.log10(5), abs=1e-5)


@pytest.mark.parametrize("garble, message", [
    (lambda rows: [row[:2] for row in rows], "2 columns, expected 3"),
    (lambda rows: rows[:40] + [("1e9", "150", "abc")] + rows[40:], "not numbers"),
    (lambda rows: rows[:1], "1 rows"),
    (lambda rows: rows[::-1], "rise"),
])
def test_script_fails_on_garbled_file(tmp_path, garble, message):
    rows = [(f, 150.0, 0.0) for f in FREQUENCY]
    with open(tmp_path / "zout.txt", "w") as file:
        for row in garble(rows):
            file.write(" ".join(str(value) for value in row) + "\n")
    result = run_module("measure.return_loss", ["--file", "zout.txt", "--fmax", "1.4e9"], tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_script_fails_without_its_file(tmp_path):
    result = run_module("measure.return_loss", ["--file", "zout.txt", "--fmax", "1.4e9"], tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
