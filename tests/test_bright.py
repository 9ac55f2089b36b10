# Bright light eye and stress

import os
import shutil

import numpy
import pytest

from synthetic import CASES, add_scan_nodes, add_well_scan_nodes, figures, prbs7_levels, run_module, write_raw

UI = 400e-12
DELAY = 5e-9
REPEATS = 3
DECK = os.path.join(CASES, "stress_deck.sp")
TIME = numpy.arange(0.0, DELAY + REPEATS * 127 * UI + 1e-15, 4e-12)
ARGUMENTS = ["--raw", "run.raw", "--deck", DECK, "--outp", "outp", "--outn", "outn", "--ui", "400e-12",
             "--delay", "5e-9", "--repeats", "3", "--skip", "1", "--high", "20e-6", "--low", "0"]
NAMES = ["eye_height_mv", "eye_width_ui", "zt_tran_kohm", "eye_height_0v_mv", "eye_width_0v_ui", "mos_vmax_v", "npn_vce_max_v"]


def bright_record(zero=-3e-3, one=9e-3):
    # Differential '0' and '1' about 0.9 V, with rising edges 0.25 UI late and 0.2 UI long
    levels = prbs7_levels(TIME, DELAY, UI, REPEATS, 0.3 * UI, 0.2 * UI, rise_delay=0.25 * UI)
    difference = zero + (one - zero) * levels
    record = {"time": TIME, "v(outp)": 0.9 + difference / 2, "v(outn)": 0.9 - difference / 2}

    # Add the device nodes of the scan case
    return add_scan_nodes(record, TIME, numpy.clip(TIME / 20e-9, 0, 1) * 1.2)


def run_case(folder, record, arguments=ARGUMENTS):
    write_raw(folder / "run.raw", record)
    return run_module("measure.bright", arguments, folder)


def passing(folder, record, arguments=ARGUMENTS):
    result = run_case(folder, record, arguments)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stderr


def failing(folder, record, message, arguments=ARGUMENTS):
    result = run_case(folder, record, arguments)
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr
    return result.stderr


def replaced(old, new):
    arguments = list(ARGUMENTS)
    arguments[arguments.index(old)] = new
    return arguments


@pytest.mark.parametrize("zero, one, width_0v", [(-3e-3, 9e-3, 0.85), (-9e-3, 3e-3, 0.65)])
def test_known_record(tmp_path, zero, one, width_0v):
    printed, log = passing(tmp_path, bright_record(zero, one))
    assert list(printed) == NAMES
    assert printed["eye_height_mv"] == pytest.approx(12.0, rel=1e-3)
    assert printed["eye_width_ui"] == pytest.approx(0.75, abs=0.005)
    assert printed["zt_tran_kohm"] == pytest.approx(0.6, rel=1e-3)
    assert printed["eye_height_0v_mv"] == pytest.approx(6.0, rel=1e-3)
    assert printed["eye_width_0v_ui"] == pytest.approx(width_0v, abs=0.005)
    assert printed["mos_vmax_v"] == pytest.approx(0.7, abs=1e-9)
    assert printed["npn_vce_max_v"] == pytest.approx(1.2, abs=1e-9)
    assert "bright: scanning 2 MOS and 1 npn devices" in log


def test_outputs_swapped_shut_the_eye(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("--outp") + 1], arguments[arguments.index("--outn") + 1] = "outn", "outp"
    printed = passing(tmp_path, bright_record(), arguments)[0]
    assert printed["zt_tran_kohm"] == pytest.approx(-0.6, rel=1e-3)
    assert printed["eye_height_mv"] < -10
    assert printed["eye_height_0v_mv"] == pytest.approx(-18.0, rel=1e-3)
    assert printed["eye_width_0v_ui"] == 0


def test_eye_shut_about_0v(tmp_path):
    printed = passing(tmp_path, bright_record(2e-3, 14e-3))[0]
    assert printed["eye_height_mv"] == pytest.approx(12.0, rel=1e-3)
    assert printed["eye_height_0v_mv"] == pytest.approx(-4.0, rel=1e-3)
    assert printed["eye_width_0v_ui"] == 0


@pytest.mark.parametrize("node, value, figure, worst, device", [
    ("v(in)", -0.1, "mos_vmax_v", 1.3, "MOS xdut.xmp vgs"),
    ("v(out)", -0.05, "npn_vce_max_v", 1.45, "npn xdut.xinner.xq1 vce"),
])
def test_stress_comes_from_the_bright_run(tmp_path, node, value, figure, worst, device):
    record = bright_record()
    record[node] = record[node].copy()
    record[node][20000] = value
    printed, log = passing(tmp_path, record)
    assert printed[figure] == pytest.approx(worst, abs=1e-9)
    assert f"bright: worst {device} = {worst:.4f} V at 80.00 ns" in log


def test_stress_takes_the_bulk_pair_of_a_well(tmp_path):
    record = add_well_scan_nodes(bright_record(), TIME, numpy.clip(TIME / 20e-9, 0, 1) * 1.2)
    printed, log = passing(tmp_path, record, replaced(DECK, os.path.join(CASES, "stress_well_deck.sp")))
    assert printed["mos_vmax_v"] == pytest.approx(0.85, abs=1e-9)
    assert "bright: worst MOS xdut.xmp vgb = 0.8500 V at 20.00 ns" in log


def test_missing_raw_fails(tmp_path):
    result = run_module("measure.bright", ARGUMENTS, tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "cannot read" in result.stderr


def test_garbled_raw_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "bright_garbled.raw"), tmp_path / "run.raw")
    result = run_module("measure.bright", ARGUMENTS, tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "garbled variable list" in result.stderr


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "run.raw", bright_record(), points=len(TIME) + 1)
    result = run_module("measure.bright", ARGUMENTS, tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "data ends" in result.stderr


def test_short_run_fails(tmp_path):
    record = {name: values[TIME < DELAY + 1.5 * 127 * UI] for name, values in bright_record().items()}
    failing(tmp_path, record, "bits to judge")


def test_run_short_of_its_last_bit_fails(tmp_path):
    # A raw file whose header agrees with its points, ending one point early
    record = {name: values[:-1] for name, values in bright_record().items()}
    failing(tmp_path, record, "the record ends at 157.3960 ns, before the end of its last bit at 157.4000 ns")


def test_output_missing_from_raw_fails(tmp_path):
    record = bright_record()
    del record["v(outn)"]
    failing(tmp_path, record, "has no v(outn)")


def test_missing_deck_fails(tmp_path):
    failing(tmp_path, bright_record(), "cannot read", replaced(DECK, "run.sp"))


def test_open_subcircuit_in_deck_fails(tmp_path):
    failing(tmp_path, bright_record(), ".subckt stage has no .ends", replaced(DECK, os.path.join(CASES, "bright_open_deck.sp")))


def test_levels_in_the_wrong_order_fail(tmp_path):
    failing(tmp_path, bright_record(), "high above low", replaced("20e-6", "0"))


def level_arguments():
    arguments = list(ARGUMENTS)
    at = arguments.index("--high")
    arguments[at:at + 2] = ["--high-node", "level"]
    return arguments


def test_level_from_a_node(tmp_path):
    # Twice the light at the same swing halves the transimpedance
    record = bright_record()
    record["v(level)"] = numpy.full_like(TIME, 40e-6)
    printed, log = passing(tmp_path, record, level_arguments())
    assert printed["zt_tran_kohm"] == pytest.approx(0.3, rel=1e-3)
    assert printed["eye_height_0v_mv"] == pytest.approx(6.0, rel=1e-3)
    assert "'1' level 40 uA from node level" in log


def test_level_node_that_moves_fails(tmp_path):
    record = bright_record()
    record["v(level)"] = numpy.linspace(20e-6, 30e-6, len(TIME))
    failing(tmp_path, record, "moves during the run", level_arguments())


def test_level_node_missing_fails(tmp_path):
    failing(tmp_path, bright_record(), "has no v(level)", level_arguments())
