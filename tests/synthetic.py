# Synthetic simulator outputs

import os
import subprocess
import sys

import numpy

from measure.prbs import sent_bits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_raw(path, columns, points=None):
    """A binary ngspice raw file with one transient plot; columns maps names to arrays, time first."""
    names = list(columns)
    data = numpy.column_stack([numpy.asarray(columns[name], dtype="<f8") for name in names])
    declared = len(data) if points is None else points
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {declared}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as file:
        file.write(("\n".join(lines) + "\n").encode())
        file.write(data.tobytes())


def write_table(path, rows):
    with open(path, "w") as file:
        for row in rows:
            file.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run_module(module, arguments, folder):
    """Run a post script as signoff does, from the project's root with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module] + arguments, cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def prbs7_levels(time, delay, ui, repeats, latency, edge, rise_delay=0.0):
    """The sent PRBS7 pattern as 0 and 1 with linear edges that start a latency after each change, rising ones later by rise_delay."""
    starts, bits = sent_bits(delay, ui, repeats)
    points = [(0.0, 0.0)]
    previous = 0
    for start, bit in zip(starts, bits):
        if bit != previous:
            begin = start + latency + (rise_delay if bit else 0.0)
            points += [(begin, previous), (begin + edge, bit)]
            previous = bit
    times, levels = zip(*points)
    return numpy.interp(time, times, levels)


def add_scan_nodes(record, time, supply):
    """The node voltages of the stress scan's test deck, tests/cases/stress_deck.sp."""
    record["v(vdd)"] = supply
    record["v(in)"] = numpy.full_like(time, 0.5)
    record["v(xdut.mid)"] = numpy.full_like(time, 0.7)
    record["v(vdd_global)"] = numpy.full_like(time, 1.4)
    record["v(out)"] = numpy.full_like(time, 0.2)
    return record


def add_well_scan_nodes(record, time, supply):
    """The node voltages of tests/cases/stress_well_deck.sp, its pmos well ending 0.15 V above the supply."""
    record["v(vdd)"] = supply
    record["v(well)"] = 1.125 * supply
    record["v(in)"] = numpy.full_like(time, 0.5)
    record["v(xdut.mid)"] = numpy.full_like(time, 0.7)
    record["v(vdd_global)"] = numpy.full_like(time, 1.4)
    record["v(out)"] = numpy.full_like(time, 0.2)
    record["v(xdut.tap)"] = numpy.full_like(time, 0.3)
    return record
