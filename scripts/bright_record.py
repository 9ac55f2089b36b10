# Bright-light records on the schematic

import argparse
import dataclasses
import datetime
import os
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.chip_cal import device_stress, done_time, read_code, window_mean  # noqa: E402
from measure.eye import eye_figures  # noqa: E402
from measure.prbs import PATTERN_LENGTH, prbs7, pwl_points, source_lines  # noqa: E402
from measure.rawfile import read_transient  # noqa: E402
from scripts import spicerun  # noqa: E402
from scripts.spicerun import RunError, progress, table  # noqa: E402

MOS_LIMIT = 1.32
NPN_LIMIT = 1.5
IIN_FLOOR = 0.3
OUT1_CEILING = 1.45
OUT1 = "xdut.xana.out1"
UI = 400e-12
EDGE = 40e-12

EYE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
EYE_HIGH = 1e-3

STEP_CORNERS = ("tt", "ss_hot")
STEP_LEVELS = (200e-6, 1e-3)
STEP_START = 5e-9
STEP_TIME_STEP = "20p"
STEP_TIMING_LENGTH = 100e-9
STEP_LONGEST = 5e-6
STEP_BUDGET_MINUTES = 20.0
STEP_SHARE = 0.8
STEP_SHUNT = 1e12

POWERUP_CORNERS = ("ff_cold", "ss_hot", "tt")
POWERUP_LIGHT = 1e-3
RAMP_END = 100e-9


@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    cpu_seconds: float = 0.0
    errors: list = dataclasses.field(default_factory=list)
    figures: dict = dataclasses.field(default_factory=dict)


def simulate(run, config, corner, body, params, raw):
    """One deck through ngspice on one thread, with the child's own CPU time."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.log", raw):
        (run.folder / old).unlink(missing_ok=True)
    try:
        cells = list(config.cell_files().values())
        deck = spicerun.write_deck(run.folder, run.name, corner, config.options, cells, body, params)
        environment = dict(os.environ, ROOT=str(config.root), **spicerun.spice_init(run.folder))
    except RunError as error:
        run.errors.append(str(error))
        return None
    progress(f"bright: start {run.name}")
    with open(run.folder / "run.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run.folder, env=environment, stdout=log,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = (run.folder / "run.log").read_text(errors="replace")
    if code:
        run.errors.append(f"ngspice exited with {code}")
    run.errors += spicerun.find_errors(text)
    if not (run.folder / raw).is_file():
        run.errors.append(f"ngspice wrote no {raw}")
    progress(f"bright: {run.name} ran in {run.cpu_seconds / 60:.1f} CPU-minutes"
             + (f", failed: {'; '.join(run.errors[:2])}" if run.errors else ""))
    if run.errors:
        return None
    try:
        return read_transient(str(run.folder / raw))
    except MeasureError as error:
        run.errors.append(f"cannot read {raw}: {error}")
        return None


def attempt(run, what, function, *args):
    """A measurement on a run, its failure kept on the run instead of raised."""
    try:
        return function(*args)
    except (MeasureError, RunError, ValueError, IndexError) as error:
        run.errors.append(f"{what}: {error}")
        return None


def stress(run, plot):
    found = attempt(run, "stress scan", device_stress, plot, str(run.folder / "run.sp"), "bright")
    if found is not None:
        run.figures["mos_vmax_v"], run.figures["npn_vce_max_v"] = found


def post_options(config, bench):
    """The options of a bench's post command in the configuration, as a dictionary."""
    words = shlex.split(config.benches[bench].get("post", ""))
    options = {}
    for index, word in enumerate(words):
        if word.startswith("--") and index + 1 < len(words) and not words[index + 1].startswith("--"):
            options[word[2:]] = words[index + 1]
    return options


def finish(run, raw, keep):
    if not keep and not run.errors:
        (run.folder / raw).unlink(missing_ok=True)


# The 0 to 1 mA eye, settled

def operating_point_failed(run):
    text = (run.folder / "run.log").read_text(errors="replace") if (run.folder / "run.log").is_file() else ""
    return "operating point could not be simulated" in text


def eye_runs(config, corner, out, keep):
    """The eye as chip_bright stands, and again with every node shunted if its operating point fails."""
    run = eye_run(config, corner, out, keep)
    if not run.errors or not operating_point_failed(run):
        return [run]
    return [run, eye_run(config, corner, out, keep, shunted=True)]


def eye_run(config, corner, out, keep, shunted=False):
    name = f"chip_bright at {corner.name}, 0 to {EYE_HIGH * 1e3:g} mA"
    if shunted:
        name += f", every node shunted by {STEP_SHUNT:g} ohm"
    run = Run(name, out / (f"eye_{corner.name}" + ("_shunted" if shunted else "")))
    options = post_options(config, "chip_bright")
    try:
        body = spicerun.deck_body(config.root / config.benches["chip_bright"]["deck"], config.root)
    except RunError as error:
        run.errors.append(str(error))
        return run
    if shunted:
        body = body + [f".option rshunt={STEP_SHUNT:g}"]
    plot = simulate(run, config, corner, body, (("ihigh", EYE_HIGH),), "chip_bright.raw")
    if plot is None:
        return run
    time_axis = plot["time"]
    difference = plot.voltage(options["outp"]) - plot.voltage(options["outn"])
    eye = attempt(run, "eye", eye_figures, time_axis, difference, float(options["ui"]), float(options["delay"]),
                  int(options["repeats"]), int(options["skip"]), EYE_HIGH, float(options["low"]))
    if eye is not None:
        run.figures.update(eye)

    # Take the mean output over the judged patterns as the eye's centre
    judged = float(options["delay"]) + int(options["skip"]) * PATTERN_LENGTH * float(options["ui"])
    centre = attempt(run, "centre", window_mean, time_axis, difference, judged, time_axis[-1])
    if centre is not None:
        run.figures["centre_mv"] = centre * 1e3
    stress(run, plot)
    run.figures["iin_min_v"] = float(plot.voltage("iin").min())
    run.figures["out1_max_v"] = float(plot.voltage(OUT1).max())
    finish(run, "chip_bright.raw", keep)
    return run


# Light steps on from the dark

def step_source(path, stop):
    """PRBS7 of 0 to 1 from STEP_START, dark before it, as a unit source that the bench's gpd scales."""
    repeats = int(numpy.ceil((stop - STEP_START) / (PATTERN_LENGTH * UI))) + 1
    points = pwl_points(1.0, 0.0, UI, EDGE, STEP_START, repeats)
    lines = [f"* Generated by scripts/bright_record.py: PRBS7 of 0 to 1, dark until {STEP_START:g} s, {repeats} patterns"]
    lines += source_lines("vprbs", "prbs", "0", points)
    Path(path).write_text("\n".join(lines) + "\n")
    return repeats


def step_body(config, run, stop):
    run.folder.mkdir(parents=True, exist_ok=True)
    source = run.folder / "prbs7_step.inc"
    repeats = step_source(source, stop)
    deck = config.root / config.benches["chip_bright"]["deck"]
    body = spicerun.deck_body(deck, config.root, {config.root / "benches/prbs7_unit.inc": source})

    # Shunt every node with 1 Tohm, since KLU finds no dark operating point at ss_hot without it (a node of the
    # extracted core goes singular). Sparse 1.3 finds it unshunted, to 0.3 mV at iin, at ten times the CPU time.
    body = body + [f".option rshunt={STEP_SHUNT:g}"]
    control = ["set filetype=binary", "option interp",
               f"tran {STEP_TIME_STEP} {stop:.6g} 0 {STEP_TIME_STEP}", "write bright_step.raw"]
    return spicerun.with_control(body, control=control), repeats


def opening_time(time_axis, difference, start, stop, phases=40):
    """When the eye about 0 V opens for good after start, at the best fixed phase.

    For each phase across the unit interval, the last bit sampled on the wrong side of 0 V is found; the eye
    counts as open from the end of that bit if at least one whole pattern follows it in the record.
    """
    count = int((stop - start - 2 * UI) // UI)
    bits = numpy.tile(prbs7(), count // PATTERN_LENGTH + 1)[:count]
    starts = start + UI * numpy.arange(count)
    best = None
    for phase in numpy.arange(phases) * UI / phases:
        values = numpy.interp(starts + phase, time_axis, difference)
        wrong = numpy.nonzero(numpy.where(bits == 1, values <= 0, values >= 0))[0]
        last = int(wrong[-1]) + 1 if len(wrong) else 0
        if best is None or last < best[0]:
            best = (last, phase)
    last, phase = best

    # Judge the last whole pattern at that phase
    tail = numpy.arange(count - PATTERN_LENGTH, count)
    values = numpy.interp(starts[tail] + phase, time_axis, difference)
    ones, zeros = values[bits[tail] == 1], values[bits[tail] == 0]
    figures = {"phase_ui": phase / UI, "end_centre_mv": 0.5 * (ones.mean() + zeros.mean()) * 1e3,
               "end_height_0v_mv": 2 * min(ones.min(), -zeros.max()) * 1e3, "bits": count}
    if last <= count - PATTERN_LENGTH:
        figures["open_after_us"] = last * UI * 1e6
    return figures


def step_run(config, corner, level, stop, out, keep, name=None):
    tag = name or f"step_{corner.name}_{level * 1e6:g}u"
    run = Run(f"light step at {corner.name}, 0 to {level * 1e6:g} uA", out / tag)
    try:
        body, repeats = step_body(config, run, stop)
    except RunError as error:
        run.errors.append(str(error))
        return run
    run.figures["record_us"] = (stop - STEP_START) * 1e6
    plot = simulate(run, config, corner, body, (("ihigh", level),), "bright_step.raw")
    if plot is None:
        return run
    time_axis = plot["time"]
    difference = plot.voltage("outp") - plot.voltage("outn")
    found = attempt(run, "opening time", opening_time, time_axis, difference, STEP_START, time_axis[-1])
    if found is not None:
        run.figures.update(found)
    stress(run, plot)
    run.figures["iin_min_v"] = float(plot.voltage("iin").min())
    run.figures["out1_max_v"] = float(plot.voltage(OUT1).max())
    finish(run, "bright_step.raw", keep)
    return run


# Power-up and trim under light

def powerup_body(config):
    """chip_cal_light's deck with its photodiode's DC light set to POWERUP_LIGHT."""
    body = spicerun.deck_body(config.root / config.benches["chip_cal_light"]["deck"], config.root)
    pattern = re.compile(r"^(\s*ipd\s+pd\s+0\s+dc\s+)\S+(\s*)$", re.I)
    found = [index for index, line in enumerate(body) if pattern.match(line)]
    if len(found) != 1:
        raise RunError(f"chip_cal_light holds {len(found)} lines 'ipd pd 0 dc ...', not one, so its light cannot be set")
    body[found[0]] = pattern.sub(rf"\g<1>{POWERUP_LIGHT:g}\g<2>", body[found[0]])
    return body


def powerup_run(config, corner, out, keep):
    run = Run(f"chip_cal_light at {corner.name}, {POWERUP_LIGHT * 1e3:g} mA", out / f"powerup_{corner.name}")
    options = post_options(config, "chip_cal_light")
    try:
        body = powerup_body(config)
    except RunError as error:
        run.errors.append(str(error))
        return run
    plot = simulate(run, config, corner, body, (), "chip_cal_light.raw")
    if plot is None:
        return run
    time_axis = plot["time"]
    release, vhigh = float(options["release"]), float(options["vhigh"])
    finished = attempt(run, "trim", done_time, time_axis, plot.voltage(options["done"]), release, 0.5 * vhigh)
    run.figures["cal_done_end_v"] = float(plot.voltage(options["done"])[-1])
    if finished is not None:
        run.figures["cal_time_us"] = (finished - release) * 1e6
        run.figures["loop_running_us"] = (time_axis[-1] - finished) * 1e6
        final_start = time_axis[-1] - float(options["final-window"])
        bits = options["code"].split(",")
        code = attempt(run, "code", read_code, plot, bits, final_start, vhigh)
        if code is not None:
            run.figures["code"] = code
        difference = plot.voltage(options["outp"]) - plot.voltage(options["outn"])
        run.figures["offset_mv"] = window_mean(time_axis, difference, final_start, time_axis[-1]) * 1e3
    stress(run, plot)
    after = time_axis >= RAMP_END
    run.figures["iin_min_v"] = float(plot.voltage("iin")[after].min())
    run.figures["out1_max_v"] = float(plot.voltage(OUT1)[after].max())
    finish(run, "chip_cal_light.raw", keep)
    return run


# Pages

def value(run, name, digits=4):
    if name not in run.figures:
        return "failure" if run.errors else "not measured"
    return f"{run.figures[name]:.{digits}g}"


def verdict(run, name, limit, above=False):
    if name not in run.figures:
        return "failure"
    met = run.figures[name] >= limit if above else run.figures[name] <= limit
    return "met" if met else "missed"


def opening(title, target, config, started, runs):
    cpu = sum(run.cpu_seconds for run in runs) / 60
    return [
        f".. Generated by ``python3 {spicerun.command_line()}``, which ``make {target}`` runs. Edit the script, not this page.",
        "",
        title,
        "=" * len(title),
        "",
        f"This page was written by ``python3 {spicerun.command_line()}`` on commit {spicerun.git_describe(config.root)}, "
        f"{datetime.date.today().isoformat()}, in {(time.time() - started) / 60:.0f} minutes and "
        f"{cpu:.0f} CPU-minutes of ngspice on one thread a run. Every figure comes from the schematic with the "
        "extracted core: the drawn gain stage tia_core from its capacitance extraction, and every other block, "
        "the rejection loop dcr included, from its schematic with estimated wire loads. The runs use the "
        "sign-off corners and options through the project's own runner, and their folders are under "
        f"build/records.",
    ]


def stress_rows(runs, label):
    return [[label(run), value(run, "mos_vmax_v"), verdict(run, "mos_vmax_v", MOS_LIMIT),
             value(run, "npn_vce_max_v"), verdict(run, "npn_vce_max_v", NPN_LIMIT),
             value(run, "iin_min_v"), value(run, "out1_max_v"), f"{run.cpu_seconds / 60:.1f}"] for run in runs]


STRESS_HEADER = ["Run", f"MOS max (V, limit {MOS_LIMIT:g})", "MOS", f"npn Vce max (V, limit {NPN_LIMIT:g})", "npn",
                 "iin lowest (V)", "out1 highest (V)", "CPU-minutes"]


STRESS_CHECKS = [("mos_vmax_v", MOS_LIMIT, False, "the largest MOS voltage"),
                 ("npn_vce_max_v", NPN_LIMIT, False, "the largest npn collector-emitter voltage")]
CLAMP_CHECKS = [("iin_min_v", IIN_FLOOR, True, "iin's lowest voltage"), ("out1_max_v", OUT1_CEILING, False, "out1's highest voltage")]


def missed(runs, checks):
    """A sentence for each run that misses a limit, or one that says none does."""
    lines = []
    for run in runs:
        names = [f"{label} ({run.figures[name]:.4g} V)" for name, limit, above, label in checks
                 if verdict(run, name, limit, above) == "missed"]
        if names:
            lines.append(f"- {run.name} misses the limit on {' and '.join(names)}.")
    return lines or ["Every run that finished meets these limits."]


def failures(runs):
    return spicerun.failure_lines([f"{run.name}: {error}" for run in runs for error in run.errors])


def eye_page(config, runs, started):
    lines = opening("Eye under 1 mA of light", "bright-eye", config, started, runs) + [
        "",
        "Conditions",
        "----------",
        "",
        f"The chip_bright testbench runs with the '1' level at {EYE_HIGH * 1e3:g} mA, so its PRBS7 at 2.5 Gb/s "
        f"carries 0.5 mA of average light. The transient starts from the operating point with that average, so the "
        "rejection loop begins settled, and the logic is held by sources at mid-code with cal_done high. The eye is "
        "judged as in the sign-off, over the last two of three patterns. The eye about 0 V is the opening at a fixed "
        "threshold of 0 V differential, and the threshold-free eye is taken at the mid-level threshold.",
        "",
        "Eye",
        "---",
        "",
        table(["Corner", "Height about 0 V (mV)", "Width about 0 V (UI)", "Threshold-free height (mV)",
               "Threshold-free width (UI)", "Mean output (mV)", "Transimpedance (kOhm)"],
              [[run.name.split(" at ")[1].replace(f", 0 to {EYE_HIGH * 1e3:g} mA", ""), value(run, "eye_height_0v_mv"),
                value(run, "eye_width_0v_ui"),
                value(run, "eye_height_mv"), value(run, "eye_width_ui"), value(run, "centre_mv"),
                value(run, "zt_tran_kohm")] for run in runs]),
        "",
        "The mean output is the differential output averaged over the judged patterns, which places the eye's "
        "centre. A negative height about 0 V means that the eye is shut there. Where the operating point of the "
        "testbench as it stands fails, the run is listed as a failure and repeated with every node shunted to ground "
        f"by {STEP_SHUNT:g} ohm (ngspice's rshunt option, under 2 pA a node), as the step record does.",
        "",
        "Stress",
        "------",
        "",
        "The stress scan takes every pair of terminals of every MOS device and the collector-emitter voltage of every "
        "npn13G2 over the whole run, as the sign-off's post does.",
        "",
        table(STRESS_HEADER, stress_rows(runs, lambda run: run.name)),
        "",
        *missed(runs, STRESS_CHECKS),
    ]
    return lines + failures(runs)


def steps_page(config, timing, runs, started, lengths):
    every = list(timing.values()) + runs
    lines = opening("Light steps from the dark", "bright-steps", config, started, every) + [
        "",
        "Conditions",
        "----------",
        "",
        "The chip_bright testbench runs with its PRBS7 source replaced by one that stays dark until "
        f"t0 = {STEP_START * 1e9:g} ns and then sends PRBS7 at 2.5 Gb/s of 0 to the '1' level. The transient starts "
        "from the dark operating point, so the rejection loop is settled in the dark at t0, and the logic is held by "
        f"sources at mid-code with cal_done high. The time step is at most {STEP_TIME_STEP}s, and the output is "
        f"interpolated onto the same grid. Every node is shunted to ground by {STEP_SHUNT:g} ohm "
        "(ngspice's rshunt option, under 2 pA a node), because with KLU, as chip_bright factors, the dark operating "
        "point at ss_hot does not converge without it.",
        "",
        f"A run of {STEP_TIMING_LENGTH * 1e9:g} ns at 1 mA at each corner gives its cost first, and each long record "
        f"is then sized to {100 * STEP_SHARE:g} percent of {STEP_BUDGET_MINUTES:g} CPU-minutes at that cost, "
        f"in whole patterns and at most {STEP_LONGEST * 1e6:g} us.",
        "",
        table(["Corner", "Short run (CPU-minutes)", "Cost (CPU-seconds per ns)", "Record after t0 (us)"],
              [[corner, f"{run.cpu_seconds / 60:.2f}", value(run, "cost_s_per_ns", 3),
                f"{lengths[corner] * 1e6:.3g}" if corner in lengths else "not run"] for corner, run in timing.items()]),
        "",
        "Opening",
        "-------",
        "",
        "For each of 40 fixed sampling phases across the unit interval, the last bit after t0 that is sampled on the "
        "wrong side of 0 V differential is found (a '1' at or below 0 V, or a '0' at or above it). The eye counts as "
        "open from the end of that bit, at the phase where it comes earliest, if at least one whole pattern of 127 "
        "bits (50.8 ns) follows in which every '1' stays above 0 V and every '0' below it. The centre is the mean of "
        "the '1' and '0' levels over the record's last pattern at that phase, and the height about 0 V is twice the "
        "smaller of the least '1' and minus the greatest '0' there (negative when the eye is shut).",
        "",
        table(["Run", "Eye about 0 V open after t0 (us)", "Centre at the end (mV)", "Height about 0 V at the end (mV)",
               "Phase (UI)", "Record (us)"],
              [[run.name, opened(run), value(run, "end_centre_mv"), value(run, "end_height_0v_mv"),
                value(run, "phase_ui", 3), value(run, "record_us", 3)] for run in runs]),
        "",
        "Stress",
        "------",
        "",
        "The stress scan covers the whole record, dark start included.",
        "",
        table(STRESS_HEADER, stress_rows(runs, lambda run: run.name)),
        "",
        *missed(runs, STRESS_CHECKS),
    ]
    return lines + failures(every)


def opened(run):
    if "open_after_us" in run.figures:
        return f"{run.figures['open_after_us']:.4g}"
    if "end_centre_mv" in run.figures:
        return "not open by the end"
    return "failure"


def powerup_page(config, runs, started):
    options = post_options(config, "chip_cal_light")
    lines = opening("Power-up under 1 mA of light", "bright-powerup", config, started, runs) + [
        "",
        "Conditions",
        "----------",
        "",
        f"The chip_cal_light testbench runs with {POWERUP_LIGHT * 1e3:g} mA of DC photocurrent from the start of the "
        "supply ramp in place of its 0.5 mA. The supplies ramp from zero in 100 ns with no operating point, the reset "
        f"is released at {float(options['release']) * 1e6:g} us, and the trim logic runs through d_cosim, so the "
        "rejection loop is held until cal_done rises. iin's lowest and out1's highest voltage are taken after the "
        f"ramp ends at {RAMP_END * 1e9:g} ns, against {IIN_FLOOR:g} V and {OUT1_CEILING:g} V. The code and the offset "
        f"are read over the last {float(options['final-window']) * 1e9:g} ns.",
        "",
        "Trim",
        "----",
        "",
        table(["Corner", "Trim ended", "Time from release (us)", "Code", "Offset at the end (mV)",
               "Loop running before the end (us)", "cal_done at the end (V)"],
              [[run.name.split(" at ")[1].split(",")[0], "yes" if "cal_time_us" in run.figures else "no",
                value(run, "cal_time_us"), value(run, "code"), value(run, "offset_mv"), value(run, "loop_running_us"),
                value(run, "cal_done_end_v")] for run in runs]),
        "",
        "The DAC takes the light as offset, so a trim under light can end at either end of its range. The rejection "
        "loop starts when cal_done rises and has run only for the time shown when the record ends, which is short "
        "of its settling, so the offset at the end is not the loop's settled offset.",
        "",
        "Stress and clamps",
        "-----------------",
        "",
        table(STRESS_HEADER[:5] + [f"iin lowest after the ramp (V, at least {IIN_FLOOR:g})", "iin",
                                   f"out1 highest after the ramp (V, under {OUT1_CEILING:g})", "out1", "CPU-minutes"],
              [row[:5] + [value(run, "iin_min_v"), verdict(run, "iin_min_v", IIN_FLOOR, above=True),
                          value(run, "out1_max_v"), verdict(run, "out1_max_v", OUT1_CEILING), row[-1]]
               for row, run in zip(stress_rows(runs, lambda run: run.name), runs)]),
        "",
        *missed(runs, STRESS_CHECKS + CLAMP_CHECKS),
    ]
    return lines + failures(runs)


def write(config, page, lines, runs):
    Path(config.root / page).write_text("\n".join(lines) + "\n")
    count = sum(len(run.errors) for run in runs)
    progress(f"bright: wrote {page}, {count} failures")
    return 1 if count else 0


def corners_of(config, names):
    unknown = [name for name in names if name not in config.corners]
    if unknown:
        raise SystemExit(f"bright: no corner {unknown[0]} in the configuration")
    return [config.corners[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the bright-light records on the schematic with the extracted core.")
    parser.add_argument("record", choices=("eye", "steps", "powerup"))
    parser.add_argument("--corners", help="corners with commas between them, instead of the record's own")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--keep-raw", action="store_true", help="keep each run's raw file")
    args = parser.parse_args(argv)
    started = time.time()

    config = spicerun.Config()
    out = config.root / "build/records" / f"bright_{args.record}"
    page = f"doc/bright_{args.record}.rst"
    if args.record == "eye":
        corners = corners_of(config, args.corners.split(",") if args.corners else EYE_CORNERS)
        found = spicerun.parallel([lambda corner=corner: eye_runs(config, corner, out, args.keep_raw) for corner in corners],
                                  args.jobs)
        runs = [run for group in found for run in group]
        sys.exit(write(config, page, eye_page(config, runs, started), runs))

    if args.record == "powerup":
        if not (config.root / "build/rtl/sar_cal.vvp").exists():
            raise SystemExit("bright: build/rtl/sar_cal.vvp is missing; run make first")
        corners = corners_of(config, args.corners.split(",") if args.corners else POWERUP_CORNERS)
        runs = spicerun.parallel([lambda corner=corner: powerup_run(config, corner, out, args.keep_raw)
                                  for corner in corners], args.jobs)
        sys.exit(write(config, page, powerup_page(config, runs, started), runs))

    # Time a short run at each corner, then size the long records to the budget
    corners = corners_of(config, args.corners.split(",") if args.corners else STEP_CORNERS)
    short = spicerun.parallel([lambda corner=corner: step_run(config, corner, STEP_LEVELS[-1], STEP_START + STEP_TIMING_LENGTH,
                                                              out, False, f"timing_{corner.name}") for corner in corners],
                              args.jobs)
    timing, lengths, tasks = {}, {}, []
    for corner, run in zip(corners, short):
        timing[corner.name] = run
        if run.errors:
            continue
        cost = run.cpu_seconds / (STEP_TIMING_LENGTH * 1e9)
        run.figures = {"cost_s_per_ns": cost}
        patterns = int(STEP_SHARE * STEP_BUDGET_MINUTES * 60 / cost * 1e-9 // (PATTERN_LENGTH * UI))
        lengths[corner.name] = min(patterns * PATTERN_LENGTH * UI, STEP_LONGEST)
        progress(f"bright: {corner.name} costs {cost:.3f} CPU-seconds per ns, record {lengths[corner.name] * 1e6:.3g} us")
        for level in STEP_LEVELS:
            stop = STEP_START + lengths[corner.name] + 2 * UI
            tasks.append(lambda corner=corner, level=level, stop=stop: step_run(config, corner, level, stop, out, args.keep_raw))
    runs = spicerun.parallel(tasks, args.jobs)
    sys.exit(write(config, page, steps_page(config, timing, runs, started, lengths), list(timing.values()) + runs))


if __name__ == "__main__":
    main()
