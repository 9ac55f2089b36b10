# PRBS7 source

import os
import shlex

import pytest

from measure import MeasureError
from measure.prbs import main, pwl_points
from synthetic import ROOT, run_module

UI = 400e-12
EDGE = 40e-12
DELAY = 5e-9
TIMING = ["--ui", "400e-12", "--edge", "40e-12", "--delay", "5e-9", "--repeats", "2"]
LIGHT = ["--kind", "voltage", "--name", "vlight", "--plus", "light", "--minus", "0", "--high", "1", "--low", "0"]


def read_points(path):
    # Take the time and level pairs from the continuation lines
    lines = open(path).read().splitlines()
    numbers = [float(word) for line in lines if line.startswith("+ ") and line != "+ )" for word in line[2:].split()]
    return lines, list(zip(numbers[0::2], numbers[1::2]))


def test_default_source_matches_the_bench_include(tmp_path, monkeypatch):
    # Write the include again from the command in its header, into a copy of the folder layout
    reference = os.path.join(ROOT, "benches", "prbs7_source.inc")
    expected = open(reference).read()
    command = expected.splitlines()[1]
    assert command.startswith("* python3 -m measure.prbs ")
    (tmp_path / "benches").mkdir()
    monkeypatch.chdir(tmp_path)
    main(shlex.split(command[len("* python3 -m measure.prbs "):]))
    assert (tmp_path / "benches" / "prbs7_source.inc").read_text() == expected


def test_voltage_source_starts_at_the_average(tmp_path):
    out = str(tmp_path / "light.inc")
    main(["--out", out] + LIGHT + TIMING + ["--start-average"])
    lines, points = read_points(out)
    assert lines[2] == "vlight light 0 pwl("
    assert points[:3] == [(0.0, 0.5), (DELAY, 0.5), (pytest.approx(DELAY + EDGE, abs=1e-18), 1.0)]

    # Check that the first '0' follows seven '1's and the rest matches the plain pattern
    assert points[3] == (pytest.approx(DELAY + 7 * UI, abs=1e-18), 1.0)
    assert points[4] == (pytest.approx(DELAY + 7 * UI + EDGE, abs=1e-18), 0.0)
    plain = pwl_points(1.0, 0.0, UI, EDGE, DELAY, 2)
    assert plain[:3] == [(0.0, 0.0), (DELAY, 0.0), (DELAY + EDGE, 1.0)]
    assert points[3:] == [(pytest.approx(time, abs=1e-18), level) for time, level in plain[3:]]


def test_average_lies_between_unequal_levels():
    points = pwl_points(20e-6, 4e-6, UI, EDGE, DELAY, 1, start_average=True)
    assert points[0] == (0.0, pytest.approx(12e-6))
    assert points[2] == (DELAY + EDGE, 20e-6)


def test_script_writes_a_voltage_source(tmp_path):
    result = run_module("measure.prbs", ["--out", str(tmp_path / "light.inc")] + LIGHT + TIMING, tmp_path)
    assert result.returncode == 0, result.stderr
    lines, points = read_points(tmp_path / "light.inc")
    assert lines[2] == "vlight light 0 pwl("
    assert points[0] == (0.0, 0.0)
    assert "2 x 127 bits" in result.stderr


@pytest.mark.parametrize("kind, name", [("current", "vlight"), ("voltage", "ipd"), ("voltage", "rlight"), ("current", "gpd")])
def test_name_of_the_wrong_kind_fails(tmp_path, kind, name):
    arguments = ["--out", str(tmp_path / "source.inc"), "--kind", kind, "--name", name, "--plus", "a", "--minus", "0", "--high", "1", "--low", "0"]
    with pytest.raises(MeasureError, match=f"is not a {kind} source"):
        main(arguments + TIMING)
    assert not (tmp_path / "source.inc").exists()


def test_average_start_without_delay_fails(tmp_path):
    timing = list(TIMING)
    timing[timing.index("5e-9")] = "0"
    with pytest.raises(MeasureError, match="needs a delay above 0"):
        main(["--out", str(tmp_path / "light.inc")] + LIGHT + timing + ["--start-average"])


def test_script_fails_on_a_folder_that_is_missing(tmp_path):
    result = run_module("measure.prbs", ["--out", str(tmp_path / "none" / "light.inc")] + LIGHT + TIMING, tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "cannot write" in result.stderr
