# PRBS7 eye figures

import numpy
import pytest

from measure import MeasureError
from measure.eye import eye_figures
from measure.prbs import sent_bits
from synthetic import figures, run_module, write_table

UI = 400e-12
DELAY = 5e-9
REPEATS = 3
CURRENT = 20e-6


def nrz(time, latency, edge, rise_delay=0.0):
    # Linear edges that start a latency after each sent change, rising ones later by rise_delay
    starts, bits = sent_bits(DELAY, UI, REPEATS)
    points = [(0.0, 0.0)]
    previous = 0
    for start, bit in zip(starts, bits):
        if bit != previous:
            begin = start + latency + (rise_delay if bit else 0.0)
            points += [(begin, previous), (begin + edge, bit)]
            previous = bit
    times, levels = zip(*points)
    return numpy.interp(time, times, levels)


def record(latency=0.3 * UI, edge=0.1 * UI, rise_delay=0.0, main=24e-3, post=0.0, end=None):
    time = numpy.arange(0.0, (end or DELAY + REPEATS * 127 * UI) + 1e-15, 2e-12)
    values = main * nrz(time, latency, edge, rise_delay) + post * nrz(time - UI, latency, edge, rise_delay)
    return time, values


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


def test_skipped_pattern_is_ignored():
    time, values = record()
    values = values + 50e-3 * ((time > 20e-9) & (time < 21e-9))
    assert measure(time, values)["eye_height_mv"] == pytest.approx(24.0, rel=1e-3)
    assert measure(time, values, skip=0)["eye_height_mv"] < 0


def test_short_record_fails():
    with pytest.raises(MeasureError, match="bits to judge"):
        measure(*record(end=DELAY + 1.5 * 127 * UI))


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
    assert printed["eye_height_mv"] == pytest.approx(20.0, rel=1e-3)
    assert printed["zt_tran_kohm"] == pytest.approx(1.4, rel=1e-3)
    assert printed["eye_width_ui"] > 0.9


def test_script_fails_on_one_column(tmp_path):
    time, values = record()
    write_table(tmp_path / "eye.txt", zip(time))
    arguments = ["--file", "eye.txt", "--ui", "400e-12", "--delay", "5e-9", "--repeats", "3", "--skip", "1", "--high", "20e-6", "--low", "0"]
    result = run_module("measure.eye", arguments, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "1 columns, expected 2" in result.stderr
