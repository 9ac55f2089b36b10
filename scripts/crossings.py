# Corner crossings outside CI

import argparse
import dataclasses
import datetime
import math
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import spicerun  # noqa: E402
from scripts.spicerun import RunError, progress  # noqa: E402

PLAN = [
    ("front end", "ac", (("cpd", 6e-13),)),
    ("front end", "ac", (("cpd", 1.2e-12),)),
    ("front end", "loop", (("cpd", 6e-13),)),
    ("front end", "loop", (("cpd", 1.2e-12),)),
    ("front end", "noise", (("cpd", 6e-13),)),
    ("comparator", "cmp_offset", None),
    ("DAC, clock gate, input buffers and logic", "chip_cal", None),
    ("rejection loop", "dcr_range", None),
    ("rejection loop", "dcr_loop", (("idc", 1e-5),)),
    ("rejection loop", "dcr_loop", (("idc", 5e-4),)),
    ("load, tails and sinks", "headroom", None),
]
AGREEMENT = 0.01

# Figures that no row of the specification names, listed as printed
PRINTED = {"headroom": ["headroom_mv"]}
UNITS = {"cpd": (1e-12, "pF"), "idc": (1e-6, "uA")}


@dataclasses.dataclass
class Crossing:
    corner: spicerun.Corner
    reference: str
    through_signoff: bool = False


def crossings(config):
    """The crossings that the corner ranges allow and no sign-off corner holds."""
    fast, slow_hot, slow_cold = (config.corners[name] for name in ("ff_cold", "ss_hot", "ss_cold"))
    slow_passives = {"res": slow_hot.res, "cap": slow_hot.cap}
    fast_passives = {"res": fast.res, "cap": fast.cap}
    return [
        Crossing(fast.but("fast_hot_low", temp=slow_hot.temp, vdd=slow_hot.vdd, params=slow_hot.params), "ff_cold", True),
        Crossing(fast.but("fast_wcs_cold", **slow_passives), "ff_cold"),
        Crossing(fast.but("fast_wcs_hot", temp=slow_hot.temp, **slow_passives), "ff_cold"),
        Crossing(slow_hot.but("slow_bcs_hot", **fast_passives), "ss_hot"),
        Crossing(slow_hot.but("slow_bcs_cold", temp=slow_cold.temp, **fast_passives), "ss_cold"),
    ]


def tag(bench, condition):
    return bench + "".join(f"_{name}_{value:g}" for name, value in condition or ())


def condition_text(condition):
    if not condition:
        return "nominal"
    return ", ".join(f"{name} {value / UNITS[name][0]:g} {UNITS[name][1]}" if name in UNITS else f"{name} {value:g}"
                     for name, value in condition)


def signoff_figures(text, bench, corner):
    """Figures of the one run that a 'signoff sim' printed for a bench."""
    lines = [line for line in text.split("\n") if line.startswith(f"{bench} {corner} ") and ": " in line]
    if len(lines) != 1:
        raise RunError(f"signoff sim printed {len(lines)} result lines for {bench}")
    figures = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        # Take a figure printed twice with one value, as a meas and an echo of the same name are
        name, equals, value = pair.partition("=")
        try:
            values = {float(part) for part in value.split("..")}
        except ValueError:
            raise RunError(f"signoff sim printed '{pair[:80]}' for {bench}") from None
        if len(values) != 1:
            raise RunError(f"signoff sim printed two values '{pair[:80]}' for {bench}")
        figures[name.strip().lower()] = values.pop()
    return figures


def through_signoff(config, bench, base, corner, folder, condition):
    """One bench at a corner moved by --at, through the sign-off command on one core."""
    started = time.time()
    command = ["signoff", "sim", str(config.path.relative_to(config.root)), bench, "--corner", base.name,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    changes = [("temp", corner.temp), ("vdd", corner.vdd), *corner.params, *(condition or ())]
    for name, value in changes:
        command += ["--at", f"{name}={value:g}"]
    minutes = 2 * float(config.benches[bench].get("minutes", 30))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        finished = subprocess.run(command, cwd=config.root, capture_output=True, text=True, timeout=60 * minutes)
        (folder.parent / f"{folder.name}.log").write_text(" ".join(command) + "\n" + finished.stdout + finished.stderr)
        # Read the figures whatever the exit status, which is 1 whenever a row misses
        try:
            figures = signoff_figures(finished.stdout, bench, base.name)
        except RunError as error:
            tail = (finished.stdout + finished.stderr).strip().split("\n")[-1][:160]
            raise RunError(f"{error} (exit {finished.returncode}, last line: {tail})") from None
        return spicerun.Result(figures, [], time.time() - started, folder)
    except subprocess.TimeoutExpired:
        return spicerun.Result({}, [f"signoff sim ran past {minutes:g} minutes"], time.time() - started, folder)
    except RunError as error:
        return spicerun.Result({}, [str(error)], time.time() - started, folder)


def task(config, corner, bench, condition, folder, signoff_base=None):
    def go():
        progress(f"crossings: start {corner.name} {tag(bench, condition)}")
        if bench not in config.benches:
            result = spicerun.Result({}, [f"{config.path.name} has no bench {bench}"], 0.0, folder)
        elif signoff_base is not None:
            result = through_signoff(config, bench, signoff_base, corner, folder, condition)
        else:
            result = spicerun.run_bench(config, bench, corner, folder, tuple(condition or ()))
        state = "failed: " + "; ".join(result.errors[:2]) if result.failed else f"{len(result.figures)} figures"
        progress(f"crossings: {corner.name} {tag(bench, condition)} {state} ({result.seconds:.0f} s)")
        return result
    return go


def row_figures(config, bench):
    """Figures that the specification's rows name for a bench, in row order, then those listed as printed."""
    names = []
    for row in config.rows:
        owner, _, figure = row.get("figure", "").partition(".")
        if owner == bench and figure not in names:
            names.append(figure)
    return names + [name for name in PRINTED.get(bench, []) if name not in names]


def at_matches(row, params):
    for name, wanted in row.get("at", {}).items():
        if name in ("vdd", "temp"):
            continue
        values = wanted if isinstance(wanted, list) else [wanted]
        if name not in params or not any(math.isclose(float(value), params[name], rel_tol=1e-6) for value in values):
            return False
    return True


def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def judge(config, bench, figure, params, value):
    """The limits of every row on a figure at a run's conditions, and the verdict on a value."""
    every_corner = set(config.corners)
    limits, verdicts = [], []
    for row in config.rows:
        if row.get("figure") != f"{bench}.{figure}" or not ("min" in row or "max" in row) or not at_matches(row, params):
            continue
        corners = set(row.get("corners", every_corner))
        if row.get("statistic"):
            limits.append(f"{row['statistic']} {bound(row)}, not judged on one sample")
            continue
        if corners != every_corner:
            limits.append(f"{bound(row)} at {', '.join(sorted(corners))} only, not judged")
            continue
        stretch = " (stretch)" if row.get("stretch") else ""
        limits.append(bound(row) + stretch)
        if value is not None:
            met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
            verdicts.append(("pass" if met else "miss") + stretch)
    return "; ".join(limits) or "none", verdicts


def compare_with_signoff(config, ours, theirs):
    """Largest relative difference between this runner and signoff sim at tt, over the row figures."""
    worst = 0.0
    for (bench, condition), result in ours.items():
        reference = theirs[(bench, condition)]
        if result.failed or reference.failed:
            raise RunError(f"the tt comparison of {tag(bench, condition)} did not run")
        for figure in row_figures(config, bench):
            if figure not in result.figures or figure not in reference.figures:
                raise RunError(f"the tt comparison of {tag(bench, condition)} lacks {figure}")
            scale = max(abs(reference.figures[figure]), 1e-12)
            worst = max(worst, abs(result.figures[figure] - reference.figures[figure]) / scale)
    return worst


def cell(value):
    return "" if value is None else f"{value:.4g}"


def drawn_sentence(config):
    """Which cells the runs take from their extraction, as the sign-off command does."""
    drawn = [entry["name"] for entry in config.data.get("cell", []) if entry.get("layout")]
    if not drawn:
        return "Every cell is simulated from its schematic."
    return (f"The drawn {', '.join(drawn)} is simulated from its extraction (capacitance only), "
            "and every other cell from its schematic.")


def write_page(path, config, plan, results, references, agreement, started, jobs):
    minutes = (time.time() - started) / 60
    lines = [
        f".. Generated by ``{spicerun.command_line()}``, which ``make crossings`` runs. Edit the script, not this page.",
        "",
        "Corner crossings",
        "================",
        "",
        f"This page was written by ``python3 {spicerun.command_line()}`` on commit "
        f"{spicerun.git_describe(config.root)}, {datetime.date.today().isoformat()}, in {minutes:.0f} minutes "
        + ("with one simulation at a time." if jobs == 1 else f"with {jobs} simulations at a time."),
        "Each block's shortest bench runs once at every crossing of the corner ranges that no sign-off corner holds, "
        "on the nominal sample, and again at the neighbouring sign-off corner as a reference.",
        "Crossing fast_hot_low runs through ``signoff sim`` at ff_cold with temp, vdd and vddd moved by ``--at``. "
        "The other crossings and every reference run through the project's own runner, which writes the kit's corner "
        "libraries, the sign-off options and every leaf cell of the configuration ahead of the bench deck. "
        + drawn_sentence(config),
        "",
    ]
    if agreement is None:
        lines.append("The runner was not compared with ``signoff sim`` at tt in this run, because the comparison failed.")
    else:
        verdict = "within" if agreement <= AGREEMENT else "outside"
        lines.append(f"At tt the runner's ac and loop figures at 600 fF and 1.2 pF differ from ``signoff sim`` by at most "
                     f"{100 * agreement:.3g} %, {verdict} the {100 * AGREEMENT:g} % allowed.")
    lines += ["", "Crossings", "---------", ""]
    lines.append(spicerun.table(["Crossing", "Corner", "Reference"],
                       [[crossing.corner.name, crossing.corner.describe(), crossing.reference] for crossing in plan]))
    lines += ["", "Figures", "-------", "",
              "A limit is the specification's row on that figure at that condition. "
              "Pass and miss compare the crossing's value with it, and a run that stopped is marked as a failure.", ""]
    rows, failures = [], []
    for crossing in plan:
        for block, bench, condition in PLAN:
            result = results[(crossing.corner.name, bench, condition)]
            reference = references[(crossing.reference, bench, condition)]
            params = dict(condition or ())
            for label, failed in ((crossing.corner.name, result), (f"{crossing.reference} (reference)", reference)):
                if failed.failed:
                    failures.append(f"{label}, {tag(bench, condition)}: {'; '.join(failed.errors[:3])}")
            for figure in row_figures(config, bench):
                value = None if result.failed else result.figures.get(figure)
                limit, verdicts = judge(config, bench, figure, params, value)
                if result.failed:
                    verdict = "failure"
                elif value is None:
                    verdict = "failure (not printed)"
                    failures.append(f"{crossing.corner.name}, {tag(bench, condition)}: {figure} was not printed")
                else:
                    verdict = ", ".join(sorted(set(verdicts))) or "printed"
                reference_value = "failure" if reference.failed else cell(reference.figures.get(figure))
                rows.append([crossing.corner.name, bench, condition_text(condition), figure,
                             "failure" if result.failed else cell(value) or "not printed", reference_value or "not printed",
                             limit, verdict])
    lines.append(spicerun.table(["Crossing", "Bench", "Condition", "Figure", "Value", "Reference", "Limit", "Verdict"], rows))
    lines += spicerun.failure_lines(failures)
    lines += ["", "Blocks and benches", "------------------", ""]
    blocks = {}
    for block, bench, condition in PLAN:
        blocks.setdefault(block, []).append(tag(bench, condition))
    lines += [f"- The {block}: {', '.join(benches)}." for block, benches in blocks.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--page", default="doc/crossings.rst")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--benches", help="only these benches, with commas between them (the page then lists only them)")
    parser.add_argument("--list", action="store_true", help="print the runs of the plan and run nothing")
    args = parser.parse_args(argv)
    started = time.time()

    config = spicerun.Config()
    out = config.root / args.out
    plan = crossings(config)
    if args.benches:
        wanted = args.benches.split(",")
        unknown = [bench for bench in wanted if bench not in {item[1] for item in PLAN}]
        if unknown:
            raise SystemExit(f"crossings: no bench {unknown[0]} in the plan")
        PLAN[:] = [item for item in PLAN if item[1] in wanted]
    reference_names = list(dict.fromkeys(crossing.reference for crossing in plan))

    # List the plan without running it
    if args.list:
        missing = sorted({bench for _, bench, _ in PLAN if bench not in config.benches})
        for block, bench, condition in PLAN:
            where = [crossing.corner.name + (" (signoff sim)" if crossing.through_signoff else "") for crossing in plan]
            print(f"{block}: {bench}, {condition_text(condition)}, figures {', '.join(row_figures(config, bench)) or 'none'}, "
                  f"at {', '.join(where)}, references {', '.join(reference_names)}")
        for bench in missing:
            print(f"crossings: {config.path.name} has no bench {bench}, so its runs would fail")
        return

    rtl = config.root / "build/rtl/sar_cal.vvp"
    if not rtl.exists():
        raise SystemExit(f"crossings: {rtl} is missing; run make first")

    # List the runs, the whole-circuit ones first
    jobs = {}
    for block, bench, condition in sorted(PLAN, key=lambda item: item[1] != "chip_cal"):
        for crossing in plan:
            base = config.corners[crossing.reference] if crossing.through_signoff else None
            folder = out / crossing.corner.name / tag(bench, condition)
            jobs[("crossing", crossing.corner.name, bench, condition)] = task(config, crossing.corner, bench, condition, folder, base)
        for name in reference_names:
            folder = out / name / tag(bench, condition)
            jobs[("reference", name, bench, condition)] = task(config, config.corners[name], bench, condition, folder)

    # Add the runner against signoff sim at tt
    typical = config.corners["tt"]
    for block, bench, condition in PLAN:
        if bench in ("ac", "loop"):
            jobs[("ours", "tt", bench, condition)] = task(config, typical, bench, condition, out / "tt" / tag(bench, condition))
            jobs[("theirs", "tt", bench, condition)] = task(config, typical, bench, condition, out / "tt_signoff" / tag(bench, condition), typical)

    progress(f"crossings: {len(jobs)} runs, {args.jobs} at a time")
    done = dict(zip(jobs, spicerun.parallel(list(jobs.values()), args.jobs)))

    # Gather and write the page
    results = {(name, bench, condition): result for (kind, name, bench, condition), result in done.items() if kind == "crossing"}
    references = {(name, bench, condition): result for (kind, name, bench, condition), result in done.items() if kind == "reference"}
    ours = {(bench, condition): result for (kind, name, bench, condition), result in done.items() if kind == "ours"}
    theirs = {(bench, condition): result for (kind, name, bench, condition), result in done.items() if kind == "theirs"}
    try:
        agreement = compare_with_signoff(config, ours, theirs)
    except RunError as error:
        progress(f"crossings: {error}")
        agreement = None
    failures = write_page(config.root / args.page, config, plan, results, references, agreement, started, args.jobs)
    progress(f"crossings: wrote {args.page}, {len(failures)} failures, {(time.time() - started) / 60:.1f} minutes")
    if failures or agreement is None or agreement > AGREEMENT:
        sys.exit(1)


if __name__ == "__main__":
    main()
