# Datasheet tables and plots

import argparse
import csv
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, progress, read_columns, run  # noqa: E402
from plot_main import plot_eye, plot_trim  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Where each bench's figures come from
SOURCE = {
    "ac": "extracted blocks",
    "loop": "extracted blocks",
    "noise": "extracted blocks",
    "sparam": "extracted blocks",
    "chip_eye": "extracted blocks",
    "chip_cal": "extracted blocks",
    "ac_bright": "extracted blocks",
    "dcr_loop": "extracted blocks",
    "noise_bright": "extracted blocks",
    "dcr_range": "extracted blocks",
    "rssi": "extracted blocks",
    "chip_bright": "extracted blocks",
    "chip_cal_light": "extracted blocks",
    "headroom": "extracted blocks",
    "reset_light": "extracted blocks",
    "chip_cal_ramp": "extracted blocks",
    "cmp_offset": "extracted blocks",
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
    "core": "extracted layout",
}

CONFIGS = [
    ("tia", ["signoff/tia.limits.toml", "signoff/tia.toml"]),
    ("core", ["signoff/core.limits.toml"]),
]


def load_rows(files):
    rows = []
    for name in files:
        with open(name, "rb") as file:
            rows += tomllib.load(file).get("spec", [])
    return rows


def load_values(path):
    """Values of each row, by corner, from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasureError(f"{path} is not a table of row, where, value, unit and netlist")
    for record in records:
        corner = record["where"].split()[0].rstrip(",")
        if corner not in CORNERS:
            raise MeasureError(f"{path}: row {record['row']} has no known corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasureError(f"{path}: row {record['row']} value '{record['value']}' is not a number") from None
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, values):
    """The value that decides a row at one corner, or the range where both ends bind."""
    if "min" in row and "max" in row:
        return min(values), max(values)
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


def met(row, values):
    low = row.get("min", -numpy.inf)
    high = row.get("max", numpy.inf)
    return all(low <= value <= high for value in values)


def number(value):
    if isinstance(value, tuple):
        return f"{number(value[0])} to {number(value[1])}"
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "printed only"


def results_table(runs):
    """A list-table of every row with its figure at each corner."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Unit", "     - Source", "     - Status"]
    for config, files in CONFIGS:
        values = load_values(os.path.join(runs, config, "spec", "values.csv"))
        for row in load_rows(files):
            bench = row["figure"].split(".")[0]
            found = values.get(row["name"], {})
            cells = []
            for corner in CORNERS:
                cells.append(number(worst(row, found[corner])) if corner in found else "")
            if not found:
                status = "not measured"
            else:
                status = "met" if all(met(row, found[corner]) for corner in found) else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            lines += [f"   * - {row['about']}", f"     - {limit(row)}"]
            lines += [f"     - {cell}" for cell in cells]
            lines += [f"     - {row.get('unit', '')}", f"     - {SOURCE[bench]}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def corner_folder(runs, bench, corner, suffix=""):
    path = os.path.join(runs, "tia", "spec", bench, corner + suffix)
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}")
    return path


def plot_corners(runs, bench, name, scale, ylabel, title, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_columns(os.path.join(corner_folder(runs, bench, corner, "_cpd_6e-13"), name), 2)
        axes.plot(table[:, 0], table[:, 1] * scale, label=corner, linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"datasheet: wrote {out}")


def cpu_table(runs):
    """Each bench's CPU minutes, from the times of its run folders' command and log files."""
    spec = os.path.join(runs, "tia", "spec")
    rows = []
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder) or SOURCE.get(bench) not in ("extracted blocks", "schematic"):
            continue
        seconds, count = 0.0, 0
        for run_name in sorted(os.listdir(folder)):
            command = os.path.join(folder, run_name, "run.log.cmd")
            if not os.path.isfile(command):
                continue
            logs = [os.path.join(folder, run_name, name) for name in ("run.log", "post.log")]
            ends = [os.path.getmtime(log) for log in logs if os.path.isfile(log)]
            if not ends:
                raise MeasureError(f"{os.path.join(folder, run_name)} has no log")
            seconds += max(ends) - os.path.getmtime(command)
            count += 1
        rows.append((bench, count, seconds / 60))
    if not rows:
        raise MeasureError(f"{spec} holds no bench runs")
    rows.sort(key=lambda row: -row[2])
    lines = ["| Bench | Runs | CPU minutes |", "|---|---|---|"]
    lines += [f"| {bench} | {count} | {minutes:.1f} |" for bench, count, minutes in rows]
    lines.append(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} |")
    return "\n".join(lines) + "\n"


def replace_block(path, start, end, text):
    with open(path) as file:
        content = file.read()
    pattern = re.compile(re.escape(start) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(content)) != 1:
        raise MeasureError(f"{path} has no single block between '{start}' and '{end}'")
    content = pattern.sub(lambda match: start + "\n" + text + end, content)
    with open(path, "w") as file:
        file.write(content)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's results and plots from a sign-off run.")
    parser.add_argument("--runs", required=True, help="signoff's run folder, holding tia/ and core/")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--table", default="doc/datasheet_results.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    # Write the table of every row
    header = (f".. Generated by scripts/datasheet.py from the {args.name}. Do not edit.\n\n"
              f"These figures come from the {args.name}.\n\n")
    with open(args.table, "w") as file:
        file.write(header + results_table(args.runs))
    progress(f"datasheet: wrote {args.table}")

    # Copy signoff's own tables into the README
    for config in ("tia", "core"):
        with open(os.path.join(args.runs, config, "spec", "table.md")) as file:
            table = file.read()
        replace_block(args.readme, f"<!-- {config} table, generated by scripts/datasheet.py -->",
                      f"<!-- end of {config} table -->", table)
    replace_block(args.readme, "<!-- cpu table, generated by scripts/datasheet.py -->", "<!-- end of cpu table -->",
                  f"Each bench's simulation time in the {args.name}, summed over its runs (corners, capacitances, light "
                  "levels and mismatch samples) from the times of its run folders' command and log files. The planted "
                  "faults' reruns, the model, the logic and the flow are not counted.\n\n" + cpu_table(args.runs))
    progress(f"datasheet: wrote the tables of {args.readme}")

    # Plot transimpedance and noise at every corner
    os.makedirs(args.plots, exist_ok=True)
    plot_corners(args.runs, "ac", "zt.txt", 1, "Zt (dBOhm)", "Transimpedance, 600 fF, extracted blocks",
                 os.path.join(args.plots, "zt_corners.png"))
    plot_corners(args.runs, "noise", "inoise.txt", 1e12, "input noise (pA/rtHz)",
                 "Input noise from .noise, 600 fF, extracted blocks",
                 os.path.join(args.plots, "noise_spectrum.png"))

    # Plot the eye at the corner with the least opening
    values = load_values(os.path.join(args.runs, "tia", "spec", "values.csv"))
    heights = {corner: min(found) for corner, found in values["eye_height"].items()}
    corner = min(heights, key=heights.get)
    plot_eye(corner_folder(args.runs, "chip_eye", corner), os.path.join(args.plots, "eye_worst.png"),
             f"PRBS7 eye, 20 uA, 2.5 Gb/s, {corner}, extracted blocks")

    # Plot the trim of the first typical sample
    plot_trim(corner_folder(args.runs, "chip_cal", "tt_sample_1"), os.path.join(args.plots, "trim_tt.png"),
              "Power-up offset trim, tt sample 1, extracted blocks")


if __name__ == "__main__":
    run(main, sys.argv[1:])
