# Raw file reader

import math
import os
import shutil
import subprocess

import numpy
import pytest

from measure import MeasureError
from measure.rawfile import read_plots, read_transient
from synthetic import CASES, write_raw


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    # Simulate the RC case with ngspice, which must be present
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(os.path.join(CASES, "rc_divider.sp"), folder)
    result = subprocess.run(["ngspice", "-b", "rc_divider.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_reads_ngspice_nodes_by_name(divider_run):
    plot = read_transient(str(divider_run / "rc_divider.raw"))
    time = plot["time"]
    assert plot.variables[:3] == ["time", "v(in)", "v(out)"]

    # Both dividers settle at half the step, the loaded one at a third
    assert plot.voltage("x1.mid")[-1] == pytest.approx(0.5, abs=1e-3)
    assert plot.voltage("out")[-1] == pytest.approx(1 / 3, abs=1e-3)

    # The unloaded divider's time constant is 500 ohm times 1 pF
    rise = numpy.interp(1.01e-9 + 0.5e-9, time, plot.voltage("x1.mid"))
    assert rise == pytest.approx(0.5 * (1 - math.exp(-1)), rel=0.03)


def test_rejects_ascii_raw(divider_run):
    with pytest.raises(MeasureError, match="ascii"):
        read_plots(str(divider_run / "rc_divider_ascii.raw"))


def test_rejects_truncated_data(divider_run, tmp_path):
    whole = (divider_run / "rc_divider.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-8])
    with pytest.raises(MeasureError, match="data ends"):
        read_plots(str(tmp_path / "cut.raw"))


def test_unknown_node_fails(divider_run):
    plot = read_transient(str(divider_run / "rc_divider.raw"))
    with pytest.raises(MeasureError, match="no v\\(x3.mid\\)"):
        plot.voltage("x3.mid")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_plots(str(tmp_path / "none.raw"))


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="no plot"):
        read_plots(str(tmp_path / "empty.raw"))


def test_time_running_backwards_fails(tmp_path):
    write_raw(tmp_path / "back.raw", {"time": [0, 2e-9, 1e-9], "v(a)": [0, 1, 2]})
    with pytest.raises(MeasureError, match="backwards"):
        read_transient(str(tmp_path / "back.raw"))


def test_declared_points_beyond_data_fail(tmp_path):
    write_raw(tmp_path / "short.raw", {"time": [0, 1e-9], "v(a)": [0, 1]}, points=3)
    with pytest.raises(MeasureError, match="data ends"):
        read_plots(str(tmp_path / "short.raw"))


def test_variable_count_that_is_no_number_fails(tmp_path):
    path = tmp_path / "word.raw"
    path.write_bytes(b"Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(MeasureError, match="variable count 'two' is not a number"):
        read_plots(str(path))
