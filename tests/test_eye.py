# PRBS7 eye figures

import numpy
import pytest

from measure import MeasureError
from measure.eye import eye_figures
from measure.prbs import sent_bits
from synthetic import figures, prbs7_levels, run_module, write_table

UI = 400e-12
DELAY = 5e-9
REPEATS = 3
CURRENT = 20e-6


def record(latency=0.3 * UI, edge=0.1 * UI, rise_delay=0.0, main=24e-3, post=0.0, end=None):
    time = numpy.arange(0.0, (end or DELAY + REPEATS * 127 * UI) + 1e-15, 2e-12)
    levels = prbs7_levels(time, DELAY, UI, REPEATS, latency, edge, rise_delay)
    delayed = prbs7_levels(time - UI, DELAY, UI, REPEATS, latency, edge, rise_delay)
    return time, main * levels + post * delayed


def offset_record(zero, one, **shape):
    # Put the '0' and the '1' at the given levels
    time, values = record(main=one - zero, **shape)
    return time, values + zero


def measure(time, values, skip=1):
    return eye_figures(time, values, UI, DELAY, REPEATS, skip, CURRENT, 0.0)


def test_clean_eye():
    result = measure(*record())
    assert result["zt_tran_kohm"] == pytest.approx(1.2, rel=1e-3)
    assert result["eye_height_mv"] == pytest.approx(24.0, rel=1e-3)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=0.005)


def test_post_cursor_closes_the_height():
    # Ones after a zero sit at 24 mV and zeros after a one at 4 mV; settled ones at 28 mV
    result = measure(*record(post=4e-3))
    assert result["eye_height_mv"] == pytest.approx(20.0, rel=1e-3)
    assert result["zt_tran_kohm"] == pytest.approx(1.4, rel=1e-3)


def test_late_rising_edges_close_the_width():
    result = measure(*record(rise_delay=0.25 * UI))
    assert result["eye_width_ui"] == pytest.approx(0.75, abs=0.005)
    assert result["eye_height_mv"] == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("latency", [0.05 * UI, 1.6 * UI])
def test_latency_does_not_matter(latency):
    result = measure(*record(latency=latency, post=4e-3))
    assert result["eye_height_mv"] == pytest.approx(20.0, rel=1e-3)
    assert result["zt_tran_kohm"] == pytest.approx(1.4, rel=1e-3)


def test_inverted_output_is_a_closed_eye():
    time, values = record()
    result = measure(time, -values)
    assert result["eye_height_mv"] < -20
    assert result["eye_width_ui"] == 0
    assert result["zt_tran_kohm"] == pytest.approx(-1.2, rel=1e-3)


@pytest.mark.parametrize("pattern", [1, 2])
@pytest.mark.parametrize("bit, shift", [(1, -3e-3), (0, 3e-3)])
def test_one_bad_bit_sets_the_height(pattern, bit, shift):
    # Move one bit of the wanted value, early or late in the record, over every phase it can be sampled at
    time, values = record()
    starts, bits = sent_bits(DELAY, UI, REPEATS)
    index = next(k for k in range(pattern * 127 + 20, len(bits)) if bits[k] == bit)
    start = starts[index] + 0.3 * UI
    values = values + shift * ((time >= start) & (time <= start + 1.1 * UI))
    assert measure(time, values)["eye_height_mv"] == pytest.approx(21.0, rel=1e-3)


@pytest.mark.parametrize("zero, one, width", [(-3e-3, 9e-3, 0.85), (-9e-3, 3e-3, 0.65)])
def test_eye_about_0v_takes_the_nearer_level(zero, one, width):
    # Rising edges 0.25 UI late and 0.2 UI long cross 0 V at a quarter or three quarters of their swing
    result = measure(*offset_record(zero, one, edge=0.2 * UI, rise_delay=0.25 * UI))
    assert result["eye_height_0v_mv"] == pytest.approx(6.0, rel=1e-3)
    assert result["eye_width_0v_ui"] == pytest.approx(width, abs=0.005)
    assert result["eye_height_mv"] == pytest.approx(12.0, rel=1e-3)
    assert result["eye_width_ui"] == pytest.approx(0.75, abs=0.005)


def test_width_about_0v_is_taken_around_its_own_best_phase():
    # A bit-rate tone lifts every level by 4 mV in the first half of each bit. The height stays, but the eye about 0 V opens only in the second half.
    time, values = offset_record(-3e-3, 9e-3)
    values = values + 4e-3 * (((time - DELAY - 0.3 * UI) / UI) % 1 < 0.5)
    result = measure(time, values)
    assert result["eye_height_mv"] == pytest.approx(12.0, rel=1e-3)
    assert result["eye_height_0v_mv"] == pytest.approx(6.0, rel=1e-3)
    assert result["eye_width_0v_ui"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("bit, shift, height", [(1, -6e-3, 16.0), (0, 6e-3, 8.0)])
def test_one_bad_bit_sets_the_height_about_0v(bit, shift, height):
    # Levels of -10 mV and +14 mV, with one '1' moved down to 8 mV or one '0' up to -4 mV
    time, values = offset_record(-10e-3, 14e-3)
    starts, bits = sent_bits(DELAY, UI, REPEATS)
    index = next(k for k in range(2 * 127 + 20, len(bits)) if bits[k] == bit)
    start = starts[index] + 0.3 * UI
    values = values + shift * ((time >= start) & (time <= start + 1.1 * UI))
    result = measure(time, values)
    assert result["eye_height_0v_mv"] == pytest.approx(height, rel=1e-3)
    assert result["eye_height_mv"] == pytest.approx(18.0, rel=1e-3)


@pytest.mark.parametrize("zero, one", [(2e-3, 26e-3), (-26e-3, -2e-3)])
def test_eye_shut_about_0v(zero, one):
    result = measure(*offset_record(zero, one))
    assert result["eye_height_0v_mv"] == pytest.approx(-4.0, rel=1e-3)
    assert result["eye_width_0v_ui"] == 0
    assert result["eye_height_mv"] == pytest.approx(24.0, rel=1e-3)
    assert result["eye_width_ui"] == pytest.approx(1.0, abs=0.005)


def test_eye_about_0v_open_at_the_scan_end_fails():
    # The mid-level span ends at 2.98 UI and the span about 0 V at 3.03 UI
    with pytest.raises(MeasureError, match="eye about 0 V is open at the end of the 3 UI phase scan"):
        measure(*offset_record(-3e-3, 9e-3, latency=1.88 * UI, edge=0.2 * UI, rise_delay=0.25 * UI))


def test_skipped_pattern_is_ignored():
    time, values = record()
    values = values + 50e-3 * ((time > 20e-9) & (time < 21e-9))
    assert measure(time, values)["eye_height_mv"] == pytest.approx(24.0, rel=1e-3)
    assert measure(time, values, skip=0)["eye_height_mv"] < 0


def test_short_record_fails():
    with pytest.raises(MeasureError, match="bits to judge"):
        measure(*record(end=DELAY + 1.5 * 127 * UI))


def test_record_short_of_its_last_bit_fails():
    time, values = record()
    with pytest.raises(MeasureError, match="before the end of its last bit at 157.4000 ns"):
        measure(time[:-1], values[:-1])


def test_eye_open_at_the_scan_end_fails():
    with pytest.raises(MeasureError, match="end of the 3 UI phase scan"):
        measure(*record(latency=2.5 * UI))


def test_time_running_backwards_fails():
    time, values = record()
    time[1000], time[1001] = time[1001], time[1000]
    with pytest.raises(MeasureError, match="backwards"):
        measure(time, values)


def test_script_prints_the_eye(tmp_path):
    time, values = record(post=4e-3)
    write_table(tmp_path / "eye.txt", zip(time, values))
    arguments = ["--file", "eye.txt", "--ui", "400e-12", "--delay", "5e-9", "--repeats", "3", "--skip", "1", "--high", "20e-6", "--low", "0"]
    result = run_module("measure.eye", arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["zt_tran_kohm", "eye_height_mv", "eye_width_ui", "eye_height_0v_mv", "eye_width_0v_ui"]
    assert printed["eye_height_mv"] == pytest.approx(20.0, rel=1e-3)
    assert printed["zt_tran_kohm"] == pytest.approx(1.4, rel=1e-3)
    assert printed["eye_width_ui"] > 0.9

    # Zeros after a one sit at 4 mV, so the eye is shut about 0 V
    assert printed["eye_height_0v_mv"] == pytest.approx(-8.0, rel=1e-3)
    assert printed["eye_width_0v_ui"] == 0


@pytest.mark.parametrize("share", [None, 0.9])
def test_script_fails_on_a_file_cut_at_a_line_end(tmp_path, share):
    # Drop the last line, or every line after the first line end past 90 percent of the file
    time, values = record()
    write_table(tmp_path / "eye.txt", zip(time, values))
    text = (tmp_path / "eye.txt").read_text()
    cut = text.rindex("\n", 0, len(text) - 1) if share is None else text.index("\n", int(share * len(text)))
    (tmp_path / "eye.txt").write_text(text[:cut + 1])
    arguments = ["--file", "eye.txt", "--ui", "400e-12", "--delay", "5e-9", "--repeats", "3", "--skip", "1", "--high", "20e-6", "--low", "0"]
    result = run_module("measure.eye", arguments, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "before the end of its last bit at 157.4000 ns" in result.stderr


def test_script_fails_on_one_column(tmp_path):
    time, values = record()
    write_table(tmp_path / "eye.txt", zip(time))
    arguments = ["--file", "eye.txt", "--ui", "400e-12", "--delay", "5e-9", "--repeats", "3", "--skip", "1", "--high", "20e-6", "--low", "0"]
    result = run_module("measure.eye", arguments, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "1 columns, expected 2" in result.stderr
