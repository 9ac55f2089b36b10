# Wiring resistance record

import argparse
import datetime
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import spicerun  # noqa: E402
from scripts.spicerun import RunError, progress  # noqa: E402

CORNERS = ("ss_hot", "ss_cold")
CAPACITANCES = (6e-13, 1.2e-12)
FIGURES = [("ac", "bw_ghz"), ("loop", "loop_gain"), ("loop", "pm_deg")]
JUDGED = {"bw_ghz", "loop_gain"}
LIMIT_PCT = 5.0
VARIANTS = ("capacitance", "resistance", "resistance and npn wiring")

# Kit figures for the hand count, typical, from the kit's Magic extraction rules
VIA_OHM = 9.0
SHEET_OHM = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088}
CELL = {"emitter": (-0.925, -0.785, 2.775, 0.77), "collector": (-0.925, 1.02, 2.775, 1.46)}
LAYER = {"via1": 19, "via2": 29, "via3": 49, "via4": 66}


def git_files(root):
    listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout
    return [line for line in listed.split("\n") if line]


def copy_project(root, copy):
    """A copy of the tracked files and the drawings, whose drawn cells extract with resistance."""
    if copy.exists():
        shutil.rmtree(copy)
    for name in git_files(root):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)
    for folder in ("build/gds", "build/rtl"):
        shutil.copytree(root / folder, copy / folder)
    config = copy / "signoff" / "tia.toml"
    text = config.read_text()
    drawn = [entry["name"] for entry in tomllib.loads(text).get("cell", []) if entry.get("layout")]
    text, count = re.subn(r'(\[\[cell\]\]\nname = "[^"]+"\nlayout = "[^"]+"\n)', r'\1parasitics = "rc"\n', text)
    if count != len(drawn):
        raise RunError(f"set resistance on {count} of the {len(drawn)} drawn cells of signoff/tia.toml")
    config.write_text(text)
    return drawn


def extract(root, cells):
    command = ["signoff", "extract", "signoff/tia.toml", *cells]
    finished = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if finished.returncode:
        raise RunError(f"{' '.join(command)} in {root} failed: {(finished.stdout + finished.stderr).strip()[-300:]}")
    return {cell: root / spicerun.EXTRACTED.format(cell=cell) for cell in cells}


class Drawing:
    """Cut counts and distances of the drawn gain stage, read from its GDS."""

    def __init__(self, path):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.units = sorted((inst.dcplx_trans.disp for inst in self.top.each_inst() if inst.cell.name.startswith("npn13G2")),
                            key=lambda point: point.x)
        self.labels = {}
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            for shape in shapes.each():
                if shape.is_text():
                    self.labels[shape.text_string] = db.DPoint(shape.dtext.x, shape.dtext.y)
        self.regions = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(number, 0))).merged()
                        for name, number in LAYER.items()}

    def cuts(self, layer, x0, y0, x1, y1):
        window = self.db.Region(self.db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        return (self.regions[layer] & window).count()


def track_ohm_per_um(width, layers):
    return SHEET_OHM["m3"] / (width * layers)


def hand_count(drawing, nets):
    """Emitter, base and collector wiring of each stage from its npn terminals to its port label, in ohm."""
    pitch = drawing.units[1].x - drawing.units[0].x
    rows = []
    stages = {}
    for index, point in enumerate(drawing.units[1:-1], start=1):
        x, y = point.x, point.y
        stage = nets[index - 1]

        # Count the emitter's cuts down to the M5 plane
        emitter_cuts = [drawing.cuts("via1", x - 0.925, y - 0.785, x + 2.775, y + 0.77),
                        drawing.cuts("via2", x - 0.925, y - 0.785, x + 2.775, y + 0.77),
                        drawing.cuts("via3", x - 3.35, y - 0.8, x - 3.35 + pitch, y + 0.8),
                        drawing.cuts("via4", x - 3.35, y - 0.8, x - 3.35 + pitch, y + 0.8)]
        emitter = sum(VIA_OHM / count for count in emitter_cuts)
        plane = drawing.labels["vss"]
        emitter += abs(x + 0.925 - plane.x) * track_ohm_per_um(6.0 + 2 * 1.555, 1)

        # Count the base's cuts and its wide M1 below the ring
        label = drawing.labels["in" if stage == "main" else "inr"]
        base_cuts = [drawing.cuts("via1", x + 0.2, y - 5.1, x + 1.7, y - 3.4),
                     drawing.cuts("via2", x + 0.2, label.y - 1.0, x + 1.7, y - 5.1)]
        base = sum(VIA_OHM / count for count in base_cuts) + (4.25 - 1.02) / 1.4 * SHEET_OHM["m1"]
        base += abs(y - 4.25 - label.y) / 1.4 * SHEET_OHM["m2"]
        base += abs(x + 0.925 - label.x) * track_ohm_per_um(1.4, 2)

        # Count the collector's cuts and its M2 stub
        label = drawing.labels["out" if stage == "main" else "outr"]
        collector_cuts = [drawing.cuts("via1", x - 0.925, y + 1.02, x + 2.775, y + 1.46),
                          drawing.cuts("via2", x - 0.1, y + 1.6, x + 1.95, label.y + 1.0)]
        collector = sum(VIA_OHM / count for count in collector_cuts)
        collector += abs(label.y - y - 1.24) / 2.0 * SHEET_OHM["m2"]
        collector += abs(x + 0.925 - label.x) * track_ohm_per_um(1.6, 2)

        rows.append((index, stage, emitter_cuts, base_cuts, collector_cuts, emitter, base, collector))
        for part, value in (("emitter", emitter), ("base", base), ("collector", collector)):
            stages.setdefault((stage, part), []).append(value)
    parallel = {key: 1.0 / sum(1.0 / value for value in values) for key, values in stages.items()}
    return rows, parallel


def with_npn_wiring(source, target, parallel):
    """The extracted stage with each stage's npn terminals moved behind one resistor per terminal."""
    nodes = {"main": ("out", "in", "vss"), "replica": ("outr", "inr", "vss")}
    lines, moved = [], {"main": 0, "replica": 0}
    for line in source.read_text().split("\n"):
        words = line.split()
        if words and words[0].upper().startswith("X") and "npn13g2" in [word.lower() for word in words]:
            stage = next((name for name, (c, b, e) in nodes.items() if words[1:4] == [c, b, e]), None)
            if stage is not None:
                words[1:4] = [f"wire_c_{stage}", f"wire_b_{stage}", f"wire_e_{stage}"]
                moved[stage] += 1
                line = " ".join(words)
        if line.strip().lower().startswith(".ends"):
            for stage, (c, b, e) in nodes.items():
                lines.append(f"Rwire_c_{stage} wire_c_{stage} {c} {parallel[(stage, 'collector')]:.4f}")
                lines.append(f"Rwire_b_{stage} wire_b_{stage} {b} {parallel[(stage, 'base')]:.4f}")
                lines.append(f"Rwire_e_{stage} wire_e_{stage} {e} {parallel[(stage, 'emitter')]:.4f}")
        lines.append(line)
    if moved != {"main": 4, "replica": 4}:
        raise RunError(f"found {moved['main']} main and {moved['replica']} replica npn13G2 units in {source}, expected 4 each")
    target.write_text(f"* tia_core with resistance and the npn wiring counted by hand, written by scripts/resistance_record.py\n"
                      + "\n".join(lines))
    return target


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def write_page(path, drawn, rows, parallel, results, failures, started, jobs, name):
    lines = [".. Generated by ``python3 scripts/resistance_record.py``, which ``make resistance-record`` runs. "
             "Edit the script, not this page.", "", "Wiring resistance record", "========================", ""]
    minutes = (time.time() - started) / 60
    lines += [f"This page was written by ``python3 scripts/resistance_record.py -j {jobs}`` on commit {name}, "
              f"{datetime.date.today().isoformat()}, in {minutes:.0f} minutes. "
              "The sign-off extracts the drawn blocks with capacitance only. "
              f"Here the drawn blocks ({', '.join(drawn)}) are extracted a second time with wire resistance too, in a copy of "
              "the project whose cell entries set parasitics to rc, and the ac and loop benches run at ss_hot and ss_cold "
              "with each extraction, every other block from its schematic. "
              "The extraction gives the npn13G2 terminals no wire resistance, so a third run adds the gain stage's npn "
              "wiring counted by hand from the drawing (below). "
              f"The resistance may cost at most {LIMIT_PCT:g} percent of bandwidth and of loop gain.", ""]

    lines += ["Results", "-------", ""]
    header = ["Corner", "Cpd", "Figure", *VARIANTS, "Change"]
    table = []
    for corner in CORNERS:
        for cpd in CAPACITANCES:
            for bench, figure in FIGURES:
                values = [results.get((variant, corner, cpd, bench), {}).get(figure) for variant in VARIANTS]
                if values[0] is not None and values[-1] is not None:
                    change = percent(values[-1], values[0]) if figure != "pm_deg" else values[-1] - values[0]
                    text = f"{change:+.2f} %" if figure != "pm_deg" else f"{change:+.2f} deg"
                    if figure in JUDGED and -change > LIMIT_PCT:
                        failures.append(f"{figure} at {corner} and {cpd * 1e15:g} fF falls {-change:.2f} percent, "
                                        f"more than {LIMIT_PCT:g}")
                else:
                    text = "no value"
                table.append([corner, f"{cpd * 1e12:g} pF", figure,
                              *["no value" if value is None else f"{value:.4g}" for value in values], text])
    lines += [spicerun.table(header, table), ""]
    lines += ["The change is from the capacitance-only extraction to the one with resistance and the npn wiring, in "
              "percent, and in degrees for the phase margin.", ""]

    lines += ["NPN wiring counted by hand", "--------------------------", ""]
    lines += [f"Each unit's path from its terminal to its port label is counted from the GDS: every cut at {VIA_OHM:g} ohm "
              "and every square of metal at the kit's typical sheet resistance (Metal1 0.110 ohm, Metal2 to Metal5 "
              "0.088 ohm). The emitter runs through the cell's via1 to its Metal2 strap, the via2 array onto the Metal3 "
              "rail, the rail's via3 and via4 over one unit pitch, and along the Metal5 plane with the rail beside it to "
              "the vss label. The base runs down its widened Metal1, through the via1 and via2 arrays, along its Metal2 "
              "stub and along the Metal3 and Metal4 track to its label. The collector runs through the via1 row on its bar, "
              "up its Metal2 stub and through the via2 array, then along its track to its label. Current crowding in a "
              "strap and the spreading between cuts are left out, so the count reads a little low.", ""]
    unit_rows = [[str(index), stage, "/".join(map(str, emitter_cuts)), "/".join(map(str, base_cuts)),
                  "/".join(map(str, collector_cuts)), f"{emitter:.3f}", f"{base:.3f}", f"{collector:.3f}"]
                 for index, stage, emitter_cuts, base_cuts, collector_cuts, emitter, base, collector in rows]
    lines += [spicerun.table(["Unit", "Stage", "Emitter cuts", "Base cuts", "Collector cuts", "Emitter ohm", "Base ohm",
                              "Collector ohm"], unit_rows), ""]
    lines += ["Cut counts are via1/via2/via3/via4 for the emitter and via1/via2 for the base and the collector. Units are "
              "numbered from the left, the dummies at both ends left out. The four units of a stage in parallel give:", ""]
    lines += [spicerun.table(["Stage", "Emitter ohm", "Base ohm", "Collector ohm"],
                             [[stage, *[f"{parallel[(stage, part)]:.3f}" for part in ("emitter", "base", "collector")]]
                              for stage in ("main", "replica")]), ""]
    lines += spicerun.failure_lines(failures)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the drawn blocks extracted with and without wire resistance.")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/resistance")
    parser.add_argument("--page", default="doc/resistance_record.rst")
    args = parser.parse_args(argv)
    started = time.time()
    root = spicerun.ROOT
    out = (root / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    config = spicerun.Config()
    failures = []

    # Extract with capacitance only, then with resistance in a copy
    drawn = [entry["name"] for entry in config.data.get("cell", []) if entry.get("layout")]
    progress(f"resistance: extracting {', '.join(drawn)} with capacitance only")
    capacitance = extract(root, drawn)
    progress("resistance: extracting the copy with resistance")
    copy = out / "project"
    copy_project(root, copy)
    resistance = extract(copy, drawn)

    # Count the stage's npn wiring on its drawing
    units = ["main" if letter == "a" else "replica" for letter in "abbaabba"]
    drawing = Drawing(root / "build/gds/tia_core.gds")
    if len(drawing.units) != len(units) + 2:
        raise RunError(f"the drawing holds {len(drawing.units)} npn13G2 cells, expected {len(units) + 2} with its dummies")
    rows, parallel = hand_count(drawing, units)
    wired = dict(resistance, tia_core=with_npn_wiring(resistance["tia_core"], out / "tia_core_wired.spice", parallel))
    for (stage, part), value in sorted(parallel.items()):
        progress(f"resistance: {stage} {part} wiring {value:.3f} ohm")

    # Run every bench, corner and photodiode capacitance with each extraction
    variants = dict(zip(VARIANTS, (capacitance, resistance, wired)))
    plan = [(variant, corner, cpd, bench) for variant in VARIANTS for corner in CORNERS for cpd in CAPACITANCES
            for bench in sorted({bench for bench, _ in FIGURES})]

    def task(item):
        variant, corner, cpd, bench = item

        def go():
            folder = out / "runs" / f"{variant.replace(' ', '_')}_{corner}_{cpd * 1e15:g}f_{bench}"
            result = spicerun.run_bench(config, bench, config.corners[corner], folder, (("cpd", cpd),), cells=variants[variant])
            state = "failed: " + "; ".join(result.errors[:2]) if result.failed else f"{len(result.figures)} figures"
            progress(f"resistance: {variant}, {corner}, {cpd * 1e15:g} fF, {bench}: {state} ({result.seconds:.0f} s)")
            return result
        return go

    outcomes = spicerun.parallel([task(item) for item in plan], args.jobs)
    results = {}
    for item, result in zip(plan, outcomes):
        if result.failed:
            failures.append(f"{item[3]} at {item[1]}, {item[2] * 1e15:g} fF, {item[0]}: {'; '.join(result.errors[:2])}")
        else:
            results[item] = result.figures

    write_page(root / args.page, drawn, rows, parallel, results, failures, started, args.jobs, spicerun.git_describe(root))
    progress(f"resistance: wrote {args.page}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"resistance: {error}", file=sys.stderr)
        sys.exit(1)
