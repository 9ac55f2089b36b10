# Offset trim figures

import os
import shutil

import numpy
import pytest

from synthetic import CASES, add_scan_nodes, add_well_scan_nodes, figures, run_module, write_raw

DECK = os.path.join(CASES, "stress_deck.sp")
WELL_DECK = os.path.join(CASES, "stress_well_deck.sp")
TIME = numpy.arange(0.0, 1.1e-6 + 1e-15, 0.5e-9)
ARGUMENTS = ["--raw", "run.raw", "--deck", DECK, "--release", "0.2e-6", "--pretrim", "0.15e-6:0.2e-6",
             "--final-window", "50e-9", "--outp", "outp", "--outn", "outn", "--done", "cal_done",
             "--latch-clock", "xdut.gclk", "--code", "d5,d4,d3,d2,d1,d0", "--vhigh", "1.0"]


def step(at, low, high, rise=1e-9):
    return low + (high - low) * numpy.clip((TIME - at) / rise, 0, 1)


def calibration_record(scan_nodes=add_scan_nodes):
    # Offset of 100 mV while the supplies ramp, 12 mV at mid-code, -1.5 mV once trimmed
    difference = numpy.where(TIME < 0.12e-6, 0.1, numpy.where(TIME < 0.3e-6, 12e-3, 40e-3))
    difference = numpy.where(TIME >= 0.96e-6, -1.5e-3, difference)
    record = {
        "time": TIME,
        "v(outp)": 0.9 + difference / 2,
        "v(outn)": 0.9 - difference / 2,
        "v(cal_done)": step(0.96e-6, 0.0, 1.0),
        "v(rst_n)": step(0.1995e-6, 0.0, 1.2),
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
    return scan_nodes(record, TIME, step(0, 0.0, 1.2, rise=100e-9))


def run_case(folder, record, arguments=ARGUMENTS):
    write_raw(folder / "run.raw", record)
    return run_module("measure.chip_cal", arguments, folder)


def passing(folder, record, arguments=ARGUMENTS):
    result = run_case(folder, record, arguments)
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


def well_case(tmp_path, node=None, index=None, value=None):
    record = calibration_record(add_well_scan_nodes)
    if node is not None:
        record[node] = record[node].copy()
        record[node][index] = value
    arguments = list(ARGUMENTS)
    arguments[arguments.index(DECK)] = WELL_DECK
    return passing(tmp_path, record, arguments)


def test_bulk_pair_on_its_own_well_is_the_worst(tmp_path):
    # The pmos well ends 0.15 V above the supply, so gate to bulk beats every pair without the bulk (0.7 V)
    printed, log = well_case(tmp_path)
    assert printed["mos_vmax_v"] == pytest.approx(0.85, abs=1e-9)
    assert "worst MOS xdut.xmp vgb = 0.8500 V at 100.00 ns" in log
    assert "scanning 2 MOS and 2 npn devices" in log


def test_peak_inside_the_supply_ramp_counts(tmp_path):
    printed, log = well_case(tmp_path, "v(in)", 100, -0.6)
    assert printed["mos_vmax_v"] == pytest.approx(1.3, abs=1e-9)
    assert "worst MOS xdut.xmn vdg = 1.3000 V at 50.00 ns" in log


@pytest.mark.parametrize("node, value, worst, device", [
    ("v(out)", -0.1, 1.5, "xdut.xfirst.xq1"),
    ("v(xdut.tap)", -0.2, 1.6, "xdut.xsecond.xq1"),
])
def test_worst_of_two_npn(tmp_path, node, value, worst, device):
    printed, log = well_case(tmp_path, node, 1000, value)
    assert printed["npn_vce_max_v"] == pytest.approx(worst, abs=1e-9)
    assert f"worst npn {device} vce = {worst:.4f} V at 500.00 ns" in log


def test_record_starting_after_time_0_fails(tmp_path):
    record = {name: values[TIME >= 20e-9] for name, values in calibration_record().items()}
    failing(tmp_path, record, "the record starts at 20 ns, not at 0")


def test_record_starting_at_the_first_uic_step_passes(tmp_path):
    record = calibration_record()
    record["time"] = TIME.copy()
    record["time"][0] = 1e-13
    assert passing(tmp_path, record)[0]["mos_vmax_v"] == pytest.approx(0.7, abs=1e-9)


def test_ringing_after_trim_gives_its_peak(tmp_path):
    # Five periods of 30 mV about -1.5 mV in the final window average to -1.5 mV
    record = calibration_record()
    ringing = numpy.where(TIME >= 0.96e-6, 30e-3 * numpy.cos(2 * numpy.pi * (TIME - 1.05e-6) / 10e-9), 0.0)
    record["v(outp)"] = record["v(outp)"] + ringing / 2
    record["v(outn)"] = record["v(outn)"] - ringing / 2
    printed, log = passing(tmp_path, record)
    assert printed["offset_mv"] == pytest.approx(31.5, rel=1e-6)
    assert "-31.500 mV at its peak after (-1.500 mV mean)" in log


def test_cal_time_starts_at_the_reset_edge(tmp_path):
    record = calibration_record()
    record["v(rst_n)"] = step(0.1999e-6, 0.0, 1.2)
    printed, log = passing(tmp_path, record)
    assert printed["cal_time_us"] == pytest.approx(0.7601, abs=1e-6)
    assert "reset released at 200.400 ns" in log


def test_reset_away_from_the_release_argument_fails(tmp_path):
    record = calibration_record()
    record["v(rst_n)"] = step(0.2095e-6, 0.0, 1.2)
    failing(tmp_path, record, "the reset rises at 210.000 ns, not at 200.000 ns as --release gives")


@pytest.mark.parametrize("level, message", [
    (numpy.zeros_like(TIME), "not released"),
    (numpy.full_like(TIME, 1.2), "already high at the start"),
    (step(0.1995e-6, 0.0, 1.2) - step(0.5e-6, 0.0, 1.2) + step(0.6e-6, 0.0, 1.2), "rises through 0.600 V 2 times"),
])
def test_reset_that_is_not_one_release_fails(tmp_path, level, message):
    record = calibration_record()
    record["v(rst_n)"] = level
    failing(tmp_path, record, message)


def test_latch_firings_outside_the_trim_are_counted_apart(tmp_path):
    # One firing in the supply ramp, one before release and one after the done flag
    record = calibration_record()
    for start in (0.05e-6, 0.17e-6, 1.0e-6):
        record["v(xdut.gclk)"] = numpy.maximum(record["v(xdut.gclk)"], 1.1 * ((TIME >= start) & (TIME < start + 5e-9)))
    printed, log = passing(tmp_path, record)
    assert printed["latch_fires"] == 6
    assert printed["latch_fires_outside"] == 3
    assert "3 firings outside reset release to done, at 49.7, 169.7, 999.7 ns" in log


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


def test_reset_missing_from_raw_fails(tmp_path):
    record = calibration_record()
    del record["v(rst_n)"]
    failing(tmp_path, record, "has no v(rst_n)")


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


def test_pretrim_window_past_the_first_decision_fails(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("0.15e-6:0.2e-6")] = "0.28e-6:0.31e-6"
    failing(tmp_path, calibration_record(), "after the first decision", arguments)


def test_pretrim_window_after_release_and_before_the_first_decision_passes(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("0.15e-6:0.2e-6")] = "0.25e-6:0.29e-6"
    passing(tmp_path, calibration_record(), arguments)


def test_code_follows_the_bit_order(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("d5,d4,d3,d2,d1,d0")] = "d0,d1,d2,d3,d4,d5"
    write_raw(tmp_path / "run.raw", calibration_record())
    result = run_module("measure.chip_cal", arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code"] == 11
