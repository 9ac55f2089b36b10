# Runner, crossings and load record

import math
import os

import pytest

from scripts import crossings, load_record, spicerun
from scripts.spicerun import RunError
from synthetic import CASES

LOG = """
Circuit: * ac at tt
Note: Starting dynamic gmin stepping
No. of Data Rows : 173
zt_ref              =  6.399496e+01
f_3db               =  2.025888e+09
zt_dbohm = 63.995
bw_ghz = 2.02589
peaking_db = 0.00493274
"""


def corner(**changes):
    base = spicerun.Corner("base", "tt", 1.5, 27, params=(("vddd", 1.2),))
    return base.but("test", **changes)


# Reading the log

def test_figures_are_read():
    figures = spicerun.read_figures(LOG)
    assert figures["zt_dbohm"] == pytest.approx(63.995)
    assert figures["f_3db"] == pytest.approx(2.025888e9)
    assert "circuit" not in figures
    assert spicerun.find_errors(LOG) == []


def test_empty_log_prints_nothing():
    assert spicerun.read_figures("") == {}
    assert spicerun.read_figures("zt_dbohm = nan\nbw_ghz = inf\n") == {}


def test_garbled_figure_is_not_read():
    assert spicerun.read_figures("zt_dbohm = 6x.9\npeaking_db =\n") == {}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut iin tia_analog",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Unable to open input file",
    "Error on line 12 :",
])
def test_error_lines_void_a_run(line):
    assert spicerun.find_errors(LOG + line + "\n")


def test_failed_measure_voids_unless_allowed():
    text = LOG + "meas tran offset_up_mv find diff when v(q)=0.5 rise=1 failed!\n"
    assert spicerun.find_errors(text) == ["measure offset_up_mv failed"]
    assert spicerun.find_errors(text, ["offset_up_mv"]) == []


def test_missing_deck_fails(tmp_path):
    config = spicerun.Config()
    config.benches = dict(config.benches, ghost={"name": "ghost", "deck": str(tmp_path / "none.sp")})
    result = spicerun.run_bench(config, "ghost", corner(), tmp_path / "run")
    assert result.failed
    assert "cannot read" in result.errors[0]


def test_missing_cell_fails(tmp_path):
    config = spicerun.Config()
    result = spicerun.run_deck(tmp_path / "run", "title", corner(), "", [tmp_path / "none.spice"], [".control", ".endc"])
    assert result.failed and "missing cell file" in result.errors[0]


def test_signoff_line_is_read():
    text = "loop ff_cold cpd=6e-13 temp=85.0: loop_gain=15.11..15.11, pm_deg=84.274\nrow pm, met\n"
    figures = crossings.signoff_figures(text, "loop", "ff_cold")
    assert figures == {"loop_gain": pytest.approx(15.11), "pm_deg": pytest.approx(84.274)}


@pytest.mark.parametrize("text", ["", "loop ff_cold: pm_deg=8x\n", "loop ff_cold: loop_gain=1..2\n"])
def test_signoff_garbage_fails(text):
    with pytest.raises(RunError):
        crossings.signoff_figures(text, "loop", "ff_cold")


# Sizing

def test_bisection_finds_known_root():
    calls = []

    def square(x):
        calls.append(x)
        return x * x

    root = spicerun.bisect(square, 0.0, 4.0, 2.0, 1e-4)
    assert abs(root * root - 2.0) <= 1e-4
    assert len(calls) <= 20


def test_bisection_on_falling_function():
    root = spicerun.bisect(lambda x: 10.0 / x, 1.0, 100.0, 4.0, 1e-3)
    assert root == pytest.approx(2.5, rel=1e-3)


def test_bisection_without_bracket_fails():
    with pytest.raises(RunError, match="no root"):
        spicerun.bisect(lambda x: x, 1.0, 2.0, 5.0, 1e-3)


def test_bisection_is_bounded_by_count():
    calls = []

    def steep(x):
        calls.append(x)
        return math.copysign(1.0, x - math.pi)

    with pytest.raises(RunError, match="after 20 steps"):
        spicerun.bisect(steep, 0.0, 10.0, 0.0, 1e-9)
    assert len(calls) == 20


def test_spice_numbers():
    assert load_record.spice_number("6.6u") == pytest.approx(6.6e-6)
    assert load_record.spice_number("2.64") == pytest.approx(2.64)
    assert load_record.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(RunError):
        load_record.spice_number("u6")


# Libraries of each corner

def sections(corner):
    return spicerun.library_sections(corner)


def test_header_names_the_crossing_sections():
    config = spicerun.Config()
    found = {crossing.corner.name: crossing for crossing in crossings.crossings(config)}
    assert set(found) == {"fast_hot_low", "fast_wcs_cold", "fast_wcs_hot", "slow_bcs_hot", "slow_bcs_cold"}

    fast_wcs = sections(found["fast_wcs_cold"].corner)
    assert fast_wcs == {"MOSlv": "mos_ff", "MOShv": "mos_ff", "RES": "res_wcs", "CAP": "cap_wcs",
                        "HBT": "hbt_bcs", "DIO": "dio_ff"}
    slow_bcs = sections(found["slow_bcs_hot"].corner)
    assert slow_bcs == {"MOSlv": "mos_ss", "MOShv": "mos_ss", "RES": "res_bcs", "CAP": "cap_bcs",
                        "HBT": "hbt_wcs", "DIO": "dio_ss"}
    assert sections(found["fast_hot_low"].corner)["RES"] == "res_bcs"

    assert found["fast_wcs_hot"].corner.temp == 85 and found["fast_wcs_cold"].corner.temp == 0
    assert found["slow_bcs_cold"].corner.temp == 0 and found["slow_bcs_hot"].corner.vdd == pytest.approx(1.42)
    low = found["fast_hot_low"].corner
    assert (low.temp, low.vdd, dict(low.params)["vddd"]) == (85, pytest.approx(1.42), pytest.approx(1.08))
    assert found["fast_wcs_cold"].corner.vdd == pytest.approx(1.58)


def test_header_lines(tmp_path):
    lines = spicerun.header(corner(process="ff", res="wcs", cap="wcs", hbt="bcs", temp=85), "method=gear",
                            (("cpd", 6e-13),), pdk_root="/kit")
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in lines[0]
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerHBT.lib hbt_bcs") for line in lines)
    assert ".option seed=1 method=gear" in lines
    assert ".temp 85" in lines
    assert lines[-3:] == [".param vdd=1.5", ".param vddd=1.2", ".param cpd=6e-13"]


def test_sign_off_corners_keep_their_sections():
    config = spicerun.Config()
    assert sections(config.corners["ss_hot"])["RES"] == "res_wcs"
    assert sections(config.corners["ff_cold"])["HBT"] == "hbt_bcs"
    assert sections(config.corners["tt"]) == {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ",
                                              "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}


# Limits from the configuration

def test_limits_come_from_the_rows():
    config = spicerun.Config()
    limit, verdicts = crossings.judge(config, "ac", "bw_ghz", {"cpd": 6e-13}, 1.2)
    assert limit == "at least 1.4 GHz" and verdicts == ["miss"]
    limit, verdicts = crossings.judge(config, "ac", "bw_ghz", {"cpd": 1.2e-12}, 1.2)
    assert "stretch" in limit and verdicts == ["pass (stretch)"]
    limit, verdicts = crossings.judge(config, "cmp_offset", "offset_mv", {}, 1.0)
    assert "not judged" in limit and verdicts == []


# Variant netlists

CORE = """* Stage
.subckt tia_core in fb out sp inr fbr outr spr vgp vdda vss
xq1a out in vss vss npn13G2 Nx=2
xrf fb out vss rppd w=1u l=6.6u
xrb in vss vss rppd w=0.5u l=16.6u
* Load
xmp out vgp sp sp sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.8p as=12.6p pd=84u ps=98u
xrd out sp vss rppd w=2u l=2.9u
xq1ra outr inr vss vss npn13G2 Nx=2
xrfr fbr outr vss rppd w=1u l=6.6u
xrbr inr vss vss rppd w=0.5u l=16.6u
xmpr outr vgp spr spr sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.8p as=12.6p pd=84u ps=98u
xrdr outr spr vss rppd w=2u l=2.9u
.ends tia_core
"""

TOP = """* Top
.subckt tia_analog iin fb inr fbr out vdda vss
xcore iin fb out1 sp inr fbr outr spr vgp vdda vss tia_core
xcoil vdda sp ls_coil
xrspr vdda spr vss rppd w=20u l=0.2u
xwsp sp vss cparasitic c=30f
xbias vdda vss vgp bias
xpost out1 outr out vdda vss postamp
.ends tia_analog
"""


def test_resistive_copy(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "top.spice").write_text(TOP)
    core = load_record.Subcircuit(tmp_path / "core.spice", "tia_core")
    removed = load_record.resistive_core(core, 6, 4.0, 7.0)
    assert sorted(removed) == ["xmp", "xmpr", "xrd", "xrdr"]
    assert core.ports == ["in", "fb", "out", "inr", "fbr", "outr", "vdda", "vss"]
    text = core.text()
    assert "xrload out vdda vss rppd w=6u l=4u" in text and "xrloadr outr vdda vss rppd" in text
    assert text.count("l=7u") == 2 and "* Load" not in text

    top = load_record.Subcircuit(tmp_path / "top.spice", "tia_analog")
    original = load_record.Subcircuit(tmp_path / "core.spice", "tia_core")
    assert sorted(load_record.coil_free_top(top, original, core.ports)) == ["xcoil", "xrspr", "xwsp"]
    assert "xcore iin fb out1 inr fbr outr vdda vss tia_core" in top.text()
    assert " sp " not in top.text()


def test_changed_load_stage_fails(tmp_path):
    (tmp_path / "core.spice").write_text(CORE.replace("xmp out vgp sp sp", "xmc out vgp mid mid").replace(
        "xrd out sp", "xmid mid sp"))
    core = load_record.Subcircuit(tmp_path / "core.spice", "tia_core")
    with pytest.raises(RunError, match="one instance"):
        load_record.resistive_core(core, 6, 4.0, 7.0)
    (tmp_path / "renamed.spice").write_text(CORE.replace(" sp ", " src ", 1))
    with pytest.raises(RunError, match="no port sp"):
        load_record.resistive_core(load_record.Subcircuit(tmp_path / "renamed.spice", "tia_core"), 6, 4.0, 7.0)


def test_shorted_copy(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "top.spice").write_text(TOP)
    top = load_record.Subcircuit(tmp_path / "top.spice", "tia_analog")
    core = load_record.Subcircuit(tmp_path / "core.spice", "tia_core")
    load_record.shorted_top(top, core, 46.3, 0.2)
    assert "xcoilshort vdda sp vss rppd w=46.3u l=0.2u" in top.text()
    assert "ls_coil" not in top.text()


# The analog top in the ac bench

def test_record_finds_the_analog_top_inside_saccade_rx(tmp_path):
    record = load_record.Record(spicerun.Config(), tmp_path, 1)
    assert record.dut() == "xdut.xana"
    assert record.supply() == "vdda"
    names = [item.name for item in record.deck_instances()]
    assert "xdut" in names and "xana" not in names and "vd5" not in names


def test_record_follows_the_supply_through_saccade_rx(tmp_path):
    record = load_record.Record(spicerun.Config(), tmp_path, 1)
    record.product_path = os.path.join(CASES, "record_saccade_rx_filtered.spice")
    assert record.dut() == "xdut.xana"
    assert record.supply() == "xdut.vdda_filtered"


def test_record_takes_no_instance_from_an_included_subcircuit(tmp_path):
    # The deck includes saccade_rx, whose xana is a tia_analog, but instantiates tia_analog itself
    config = spicerun.Config()
    config.benches = dict(config.benches, ac={"name": "ac", "deck": os.path.join(CASES, "record_ac_analog_only.sp")})
    record = load_record.Record(config, tmp_path, 1)
    assert [item.name for item in record.deck_instances()] == ["vdda", "vddd", "vclk", "vrst", "xlogic", "xdut"]
    with pytest.raises(RunError, match="0 instances of saccade_rx"):
        record.dut()


def test_coil_resistance(tmp_path):
    (tmp_path / "coil.spice").write_text(".subckt ls_coil vdda sp\nl1 vdda mid 1.5n\nr1 mid sp 2.64\n.ends ls_coil\n")
    assert load_record.coil_resistance(tmp_path / "coil.spice") == pytest.approx(2.64)
    (tmp_path / "bare.spice").write_text(".subckt ls_coil vdda sp\nl1 vdda sp 1.5n\n.ends ls_coil\n")
    with pytest.raises(RunError):
        load_record.coil_resistance(tmp_path / "bare.spice")


# Pages

def fake_sizing():
    point = {"stage_out_v": 1.025, "supply_v": 1.5, "collector_a": 2.59e-3}
    design = load_record.Instance("xrf fb out vss rppd w=1u l=6.6u")
    replica = load_record.Instance("xrspr vdda spr vss rppd w=20u l=0.2u")
    return {"point": point, "after": point, "shorted_point": point, "target": 183.5, "width": 6, "length": 3.97,
            "load_ohm": 183.6, "zt_enhanced": 63.6, "zt_final": 63.56, "design": design, "rf_length": 6.94,
            "steps": 9, "replica": replica, "replica_ohm": 6.1, "short": (20.0, 0.2),
            "coil_ohm": 2.64}


def test_record_page_lists_failures(tmp_path):
    good = spicerun.Result({"zt_dbohm": 64.0, "bw_ghz": 2.0, "peaking_db": 0.01, "pm_deg": 84.0, "in_pa": 4.9},
                           [], 1.0, tmp_path)
    results = {(variant, corner, cpd, bench): good for variant in load_record.VARIANTS
               for corner in load_record.CORNERS for cpd in load_record.CAPACITANCES for bench in ("ac", "loop", "noise")}
    results[("resistive", "ss_hot", 6e-13, "loop")] = spicerun.Result({}, ["ngspice exited with 1"], 1.0, tmp_path)
    results[("enhanced", "tt", 6e-13, "noise")] = spicerun.Result({"other": 1.0}, [], 1.0, tmp_path)
    page = tmp_path / "record.rst"
    failures = load_record.write_page(page, spicerun.Config(), fake_sizing(), results, 0.0)
    text = page.read_text()
    assert len(failures) == 2
    assert text.startswith(".. Generated by")
    assert "failure" in text and "not printed" in text and "ngspice exited with 1" in text
    assert text.count("| enhanced ") == 4


def test_crossings_page_keeps_failures_and_misses(tmp_path):
    config = spicerun.Config()
    plan = crossings.crossings(config)
    good = spicerun.Result({"zt_dbohm": 59.0, "bw_ghz": 2.0, "peaking_db": 0.01, "pm_deg": 84.0,
                            "pm_replica_deg": 95.0, "in_pa": 4.9}, [], 1.0, tmp_path)
    broken = spicerun.Result({}, ["the run printed no figure"], 1.0, tmp_path)
    results = {(crossing.corner.name, bench, cpd): good for crossing in plan for _, bench, cpd in crossings.PLAN}
    references = {(crossing.reference, bench, cpd): good for crossing in plan for _, bench, cpd in crossings.PLAN}
    results[("slow_bcs_cold", "chip_cal", None)] = broken
    page = tmp_path / "crossings.rst"
    failures = crossings.write_page(page, config, plan, results, references, 0.002, 0.0, 2)
    text = page.read_text()
    assert any("slow_bcs_cold, chip_cal: the run printed no figure" in line for line in failures)
    assert any("cmp_offset: offset_mv was not printed" in line for line in failures)
    assert "| miss " in text and "| failure " in text
    assert "within the 1 % allowed" in text


# Rejection loop and headroom in the plan

def test_conditions_name_their_runs():
    assert crossings.tag("ac", (("cpd", 6e-13),)) == "ac_cpd_6e-13"
    assert crossings.tag("dcr_loop", (("idc", 1e-5),)) == "dcr_loop_idc_1e-05"
    assert crossings.tag("dcr_range", None) == "dcr_range"
    assert crossings.condition_text((("cpd", 1.2e-12),)) == "cpd 1.2 pF"
    assert crossings.condition_text((("idc", 5e-4),)) == "idc 500 uA"
    assert crossings.condition_text(None) == "nominal"


def test_plan_holds_the_rejection_loop_and_headroom():
    config = spicerun.Config()
    assert {"dcr_range", "dcr_loop", "headroom"} <= {bench for _, bench, _ in crossings.PLAN}
    assert crossings.row_figures(config, "dcr_range") == ["offset_mv"]
    assert crossings.row_figures(config, "headroom")[-1] == "headroom_mv"
    conditions = [condition for _, bench, condition in crossings.PLAN if bench == "dcr_loop"]
    assert sorted(dict(condition)["idc"] for condition in conditions) == [1e-5, 5e-4]
    for condition in conditions:
        limit, verdicts = crossings.judge(config, "dcr_loop", "pm_dcr_deg", dict(condition), 60.0)
        assert limit == "at least 45 deg" and verdicts == ["pass"]


def test_bench_missing_from_the_configuration_fails(tmp_path):
    config = spicerun.Config()
    config.benches = {name: entry for name, entry in config.benches.items() if name != "headroom"}
    result = crossings.task(config, corner(), "headroom", None, tmp_path / "run")()
    assert result.failed and "no bench headroom" in result.errors[0]


def test_listing_runs_nothing(capsys, tmp_path):
    crossings.main(["--list", "--out", str(tmp_path / "out")])
    printed = capsys.readouterr().out
    assert "dcr_loop, idc 10 uA, figures pm_dcr_deg" in printed
    assert "headroom, nominal, figures headroom_mv" in printed
    assert not (tmp_path / "out").exists()
