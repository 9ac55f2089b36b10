# Offset trim figures

import os
import shutil

import numpy
import pytest

from synthetic import CASES, add_scan_nodes, figures, run_module, write_raw

DECK = os.path.join(CASES, "stress_deck.sp")
TIME = numpy.arange(0.0, 1.1e-6 + 1e-15, 0.5e-9)
ARGUMENTS = ["--raw", "run.raw", "--deck", DECK, "--release", "0.2e-6", "--pretrim", "0.15e-6:0.2e-6",
             "--final-window", "50e-9", "--outp", "outp", "--outn", "outn", "--done", "cal_done",
             "--latch-clock", "xdut.gclk", "--code", "d5,d4,d3,d2,d1,d0", "--vhigh", "1.0"]


def step(at, low, high, rise=1e-9):
    return low + (high - low) * numpy.clip((TIME - at) / rise, 0, 1)


def calibration_record():
    # Offset of 100 mV while the supplies ramp, 12 mV at mid-code, -1.5 mV once trimmed
    difference = numpy.where(TIME < 0.12e-6, 0.1, numpy.where(TIME < 0.3e-6, 12e-3, 40e-3))
    difference = numpy.where(TIME >= 0.96e-6, -1.5e-3, difference)
    record = {
        "time": TIME,
        "v(outp)": 0.9 + difference / 2,
        "v(outn)": 0.9 - difference / 2,
        "v(cal_done)": step(0.96e-6, 0.0, 1.0),
    }

    # Bits d5 to d0 end at 110100, after toggling during the trim
    for position, final in zip(range(5, -1, -1), [1, 1, 0, 1, 0, 0]):
        toggling = (numpy.floor(TIME / 37e-9 + position) % 2 == 0) & (TIME > 0.2e-6) & (TIME < 0.95e-6)
        record[f"v(d{position})"] = numpy.where(TIME >= 0.95e-6, float(final), toggling.astype(float))

    # Six latch pulses and a runt that reaches only half the high level
    clock = numpy.zeros_like(TIME)
    for k in range(6):
        clock = numpy.maximum(clock, 1.1 * ((TIME >= 0.3e-6 + k * 0.11e-6) & (TIME < 0.305e-6 + k * 0.11e-6)))
    clock = numpy.maximum(clock, 0.5 * ((TIME >= 0.25e-6) & (TIME < 0.252e-6)))
    record["v(xdut.gclk)"] = clock

    # Device nodes of the scan case
    return add_scan_nodes(record, TIME, step(0, 0.0, 1.2, rise=100e-9))


def run_case(folder, record, arguments=ARGUMENTS):
    write_raw(folder / "run.raw", record)
    return run_module("measure.chip_cal", arguments, folder)


def passing(folder, record):
    result = run_case(folder, record)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stderr


def failing(folder, record, message, arguments=ARGUMENTS):
    result = run_case(folder, record, arguments)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
    return result.stderr


def test_known_record(tmp_path):
    printed, log = passing(tmp_path, calibration_record())
    assert printed["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert printed["offset_pretrim_mv"] == pytest.approx(12.0, rel=1e-6)
    assert printed["cal_time_us"] == pytest.approx(0.7605, abs=1e-6)
    assert printed["code"] == 52
    assert printed["latch_fires"] == 6
    assert printed["mos_vmax_v"] == pytest.approx(0.7, abs=1e-9)
    assert printed["npn_vce_max_v"] == pytest.approx(1.2, abs=1e-9)
    assert "scanning 2 MOS and 1 npn devices" in log


@pytest.mark.parametrize("node, value, worst, device", [
    ("v(in)", -0.1, 1.3, "xdut.xmp vgs"),
    ("v(xdut.mid)", 1.31, 1.31, "xdut.xmn vds"),
])
def test_worst_mos_in_either_device(tmp_path, node, value, worst, device):
    record = calibration_record()
    record[node] = record[node].copy()
    record[node][1000] = value
    printed, log = passing(tmp_path, record)
    assert printed["mos_vmax_v"] == pytest.approx(worst, abs=1e-9)
    assert f"worst MOS {device} = {worst:.4f} V at 500.00 ns" in log


def test_npn_takes_collector_above_emitter_only(tmp_path):
    record = calibration_record()
    record["v(out)"] = record["v(out)"].copy()
    record["v(out)"][300] = 3.0
    assert passing(tmp_path, record)[0]["npn_vce_max_v"] == pytest.approx(1.2, abs=1e-9)
    record["v(out)"][700] = -0.05
    assert passing(tmp_path, record)[0]["npn_vce_max_v"] == pytest.approx(1.45, abs=1e-9)


def test_offsets_keep_their_magnitude(tmp_path):
    record = calibration_record()
    record["v(outp)"], record["v(outn)"] = record["v(outn)"], record["v(outp)"]
    printed = passing(tmp_path, record)[0]
    assert printed["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert printed["offset_pretrim_mv"] == pytest.approx(12.0, rel=1e-6)


def test_done_flag_never_rising_fails(tmp_path):
    record = calibration_record()
    record["v(cal_done)"] = numpy.zeros_like(TIME)
    failing(tmp_path, record, "never rose")


def test_done_flag_high_at_release_fails(tmp_path):
    record = calibration_record()
    record["v(cal_done)"] = step(0.1e-6, 0.0, 1.0)
    failing(tmp_path, record, "already high at reset release")


def test_done_flag_falling_again_fails(tmp_path):
    record = calibration_record()
    record["v(cal_done)"] = record["v(cal_done)"] * (TIME < 1.0e-6)
    failing(tmp_path, record, "fell again")


def test_trim_ending_inside_the_final_window_fails(tmp_path):
    record = calibration_record()
    record["v(cal_done)"] = step(1.07e-6, 0.0, 1.0)
    failing(tmp_path, record, "inside the final window")


def test_bit_between_levels_fails(tmp_path):
    record = calibration_record()
    record["v(d2)"] = numpy.where(TIME >= 0.95e-6, 0.5, record["v(d2)"])
    failing(tmp_path, record, "bit d2 is not a steady logic level")


def test_node_missing_from_raw_fails(tmp_path):
    record = calibration_record()
    del record["v(vdd_global)"]
    failing(tmp_path, record, "has no v(vdd_global)")


def test_unknown_cell_fails(tmp_path):
    shutil.copy(DECK, tmp_path)
    cells = open(os.path.join(CASES, "stress_cells.spice")).read()
    (tmp_path / "stress_cells.spice").write_text(cells.replace("sg13_lv_pmos", "nokit_pmos"))
    arguments = list(ARGUMENTS)
    arguments[arguments.index(DECK)] = "stress_deck.sp"
    failing(tmp_path, calibration_record(), "cell nokit_pmos is neither a rated transistor nor a known passive", arguments)


def test_missing_deck_fails(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index(DECK)] = "run.sp"
    failing(tmp_path, calibration_record(), "cannot read", arguments)


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "run.raw", calibration_record(), points=len(TIME) + 1)
    result = run_module("measure.chip_cal", ARGUMENTS, tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "data ends" in result.stderr


def test_pretrim_window_after_release_fails(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("0.15e-6:0.2e-6")] = "0.2e-6:0.25e-6"
    failing(tmp_path, calibration_record(), "must end by reset release", arguments)


def test_code_follows_the_bit_order(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("d5,d4,d3,d2,d1,d0")] = "d0,d1,d2,d3,d4,d5"
    write_raw(tmp_path / "run.raw", calibration_record())
    result = run_module("measure.chip_cal", arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code"] == 11
