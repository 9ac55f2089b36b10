# Device stress of a held state

import os

import numpy
import pytest

from synthetic import CASES, add_scan_nodes, figures, run_module, write_raw

DECK = os.path.join(CASES, "stress_deck.sp")
TIME = numpy.arange(0.0, 2e-9 + 1e-15, 0.1e-9)
ARGUMENTS = ["--raw", "run.raw", "--deck", DECK, "--label", "held"]


def held_record():
    return add_scan_nodes({"time": TIME}, TIME, numpy.full_like(TIME, 1.2))


def run_case(folder, record):
    write_raw(folder / "run.raw", record)
    return run_module("measure.stress", ARGUMENTS, folder)


def test_known_record(tmp_path):
    # Gate to supply of the pmos is the worst MOS pair (0.7 V), out above ground the worst npn (1.4 - 0.2 V)
    result = run_case(tmp_path, held_record())
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["mos_vmax_v", "npn_vce_max_v"]
    assert printed["mos_vmax_v"] == pytest.approx(0.7, abs=1e-9)
    assert printed["npn_vce_max_v"] == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.45, 1.35), (1.35, 1.45)])
def test_higher_of_two_points_wins(tmp_path, first, second):
    record = held_record()
    record["v(xdut.mid)"] = record["v(xdut.mid)"].copy()
    record["v(xdut.mid)"][3] = first
    record["v(xdut.mid)"][15] = second
    result = run_case(tmp_path, record)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mos_vmax_v"] == pytest.approx(1.45, abs=1e-9)


def test_missing_raw_fails(tmp_path):
    result = run_module("measure.stress", ARGUMENTS, tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "run.raw", held_record())
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-100])
    result = run_module("measure.stress", ARGUMENTS, tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_node_missing_from_raw_fails(tmp_path):
    record = held_record()
    del record["v(xdut.mid)"]
    result = run_case(tmp_path, record)
    assert result.returncode != 0 and result.stdout == ""
    assert "xdut.mid" in result.stderr
