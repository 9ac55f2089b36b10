# Resistive-load record

import argparse
import datetime
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure.netlist import instance_nodes  # noqa: E402
from scripts import spicerun  # noqa: E402
from scripts.spicerun import RunError, progress  # noqa: E402

# A plain rppd load gets a micron of width for each 0.5 mA it carries, rounded up.
LOAD_DENSITY = 0.5e-3
CAPACITANCES = (6e-13, 1.2e-12)
CORNERS = ("tt", "ss_hot")
ZT_TOLERANCE_DB = 0.05
VARIANTS = ("enhanced", "resistive", "coil_shorted")
COLUMNS = [("ac", "zt_dbohm"), ("ac", "bw_ghz"), ("ac", "peaking_db"), ("loop", "pm_deg"), ("noise", "in_pa")]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise RunError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


class Instance:
    def __init__(self, text):
        self.text = text
        words = text.split()
        self.name = words[0].lower()
        try:
            nodes, cell = instance_nodes(words)
        except MeasureError as error:
            raise RunError(str(error)) from None
        self.nodes = [node.lower() for node in nodes]
        self.cell = cell.lower() if self.name[0] == "x" else self.name[0]
        self.params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


class Subcircuit:
    """One .subckt of a project file, its comments kept."""

    def __init__(self, path, name):
        self.path = Path(path)
        lines = self.path.read_text().split("\n")
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
        starts = [k for k, line in enumerate(joined) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
        if len(starts) != 1:
            raise RunError(f"{path} defines .subckt {name} {len(starts)} times")
        ends = [k for k in range(starts[0], len(joined)) if joined[k].lower().startswith(".ends")]
        if not ends:
            raise RunError(f"{path}: .subckt {name} has no .ends")
        self.name = name
        self.ports = [word.lower() for word in joined[starts[0]].split()[2:] if "=" not in word]
        self.lines = joined[starts[0] + 1:ends[0]]

    def instances(self):
        return [Instance(line) for line in self.lines if line.strip() and line.strip()[0].lower() in "xrclmq"]

    def find(self, test, what):
        found = [instance for instance in self.instances() if test(instance)]
        if len(found) != 1:
            raise RunError(f"{self.path.name}: {len(found)} instances of {what} in {self.name}, expected one")
        return found[0]

    def remove(self, names):
        # Drop the comments right above a removed instance along with it
        kept, comments = [], []
        for line in self.lines:
            if line.strip().startswith("*"):
                comments.append(line)
                continue
            if not (line.strip() and line.split()[0].lower() in names):
                kept += comments + [line]
            comments = []
        self.lines = kept + comments

    def replace(self, name, text):
        self.lines = [text if line.strip() and line.split()[0].lower() == name else line for line in self.lines]

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"]) + "\n"

    def single_nodes(self, among=None):
        """Inner nodes that only one instance reaches, among the given ones if any."""
        count = {}
        for instance in self.instances():
            for node in set(instance.nodes):
                count[node] = count.get(node, 0) + 1
        return sorted(node for node, seen in count.items()
                      if seen == 1 and node not in self.ports and node != "0" and (among is None or node in among))


def require_ports(core, names):
    missing = [name for name in names if name not in core.ports]
    if missing:
        raise RunError(f"tia_core has no port {missing[0]}; its load stage has changed shape, so the record cannot size it")


def core_mapping(top, core):
    """The tia_core instance in tia_analog and the net on each of its ports."""
    instance = top.find(lambda item: item.cell == "tia_core", "tia_core")
    if len(instance.nodes) != len(core.ports):
        raise RunError(f"{instance.name} has {len(instance.nodes)} nodes for the {len(core.ports)} ports of tia_core")
    return instance, dict(zip(core.ports, instance.nodes))


def resistive_core(core, width, length, rf_length):
    """tia_core with each stage's load replaced by one rppd from vdda, and both feedback resistors at rf_length."""
    require_ports(core, ["out", "sp", "fb", "vdda", "vss", "outr", "spr", "fbr"])
    load = [item.name for item in core.instances() if {"sp", "spr"} & set(item.nodes)]
    touched = {node for item in core.instances() if item.name in load for node in item.nodes}
    core.remove(set(load))
    core.lines.append("* Plain loads of equal current, sized by scripts/load_record.py")
    for out, tail in (("out", ""), ("outr", "r")):
        core.lines.append(f"xrload{tail} {out} vdda vss rppd w={width:.4g}u l={length:.4g}u")
    set_feedback(core, rf_length)
    core.ports = [port for port in core.ports if any(port in item.nodes for item in core.instances())]
    floating = core.single_nodes(touched)
    if floating:
        raise RunError(f"tia_core without its load leaves node {floating[0]} on one instance")
    return load


def feedback(core):
    return [core.find(lambda item, pair=pair: item.cell == "rppd" and set(item.nodes[:2]) == pair, f"rppd between {' and '.join(sorted(pair))}")
            for pair in ({"fb", "out"}, {"fbr", "outr"})]


def set_feedback(core, length):
    for item in feedback(core):
        core.replace(item.name, re.sub(r"(?i)\bl=\S+", f"l={length:.5g}u", item.text))


def coil_free_top(top, core, kept_ports):
    """tia_analog without the coil and the replica's source resistor, for a tia_core that has lost its load ports."""
    instance, nets = core_mapping(top, core)
    gone = {nets["sp"], nets["spr"]}
    removed = [item.name for item in top.instances() if item.name != instance.name and gone & set(item.nodes)]
    touched = {node for item in top.instances() if item.name in removed for node in item.nodes}
    top.remove(set(removed))
    top.replace(instance.name, f"{instance.name} {' '.join(nets[port] for port in kept_ports)} tia_core")
    floating = top.single_nodes(touched | gone)
    if floating:
        raise RunError(f"tia_analog without the coil leaves net {floating[0]} on one instance")
    return removed


def replica_source(top, core):
    """The rppd that feeds the replica's load in place of the coil."""
    instance, nets = core_mapping(top, core)
    return top.find(lambda item: item.cell == "rppd" and nets["spr"] in item.nodes[:2], "rppd on the replica's source")


def shorted_top(top, core, width, length):
    """tia_analog with the coil replaced by an rppd of its series resistance, wired as the replica's source resistor."""
    instance, nets = core_mapping(top, core)
    coil = top.find(lambda item: item.cell == "ls_coil", "ls_coil")
    replica = replica_source(top, core)
    nodes = [nets["sp"] if node == nets["spr"] else node for node in replica.nodes]
    top.replace(coil.name, f"{coil.name}short {' '.join(nodes)} rppd w={width:.4g}u l={length:.4g}u")


def coil_resistance(path):
    coil = Subcircuit(path, "ls_coil")
    resistors = [item for item in coil.instances() if item.name[0] == "r"]
    if len(resistors) != 1:
        raise RunError(f"ls_coil holds {len(resistors)} resistors, expected its one series loss")
    return spice_number(resistors[0].text.split()[3])


class Record:
    def __init__(self, config, out, jobs):
        self.config = config
        self.out = out
        self.jobs = jobs
        self.typical = config.corners["tt"]
        self.files = config.cell_files(drawn=False)
        self.top_path = config.root / "circuits" / "tia_analog.spice"
        self.product_path = config.root / "circuits" / "saccade_rx.spice"
        self.steps = 0

    def variant(self, name, rf_length=None, load=None, short=None):
        """Write a variant's tia_core and tia_analog copies, and return the cells and includes that swap them in."""
        folder = self.out / "circuits" / name
        folder.mkdir(parents=True, exist_ok=True)
        core = Subcircuit(self.files["tia_core"], "tia_core")
        top = Subcircuit(self.top_path, "tia_analog")
        if name == "resistive":
            resistive_core(core, *load, rf_length)
            coil_free_top(top, Subcircuit(self.files["tia_core"], "tia_core"), core.ports)
        elif name == "coil_shorted":
            shorted_top(top, core, *short)
        if rf_length is not None and name != "resistive":
            set_feedback(core, rf_length)
        (folder / "tia_core.spice").write_text(f"* tia_core, {name} copy written by scripts/load_record.py\n" + core.text())
        (folder / "tia_analog.spice").write_text(f"* tia_analog, {name} copy written by scripts/load_record.py\n" + top.text())
        return {"cells": {"tia_core": folder / "tia_core.spice"}, "replace": {self.top_path: folder / "tia_analog.spice"}}

    def bench(self, swap, bench, corner, folder, cpd=6e-13, **options):
        result = spicerun.run_bench(self.config, bench, corner, self.out / folder, (("cpd", cpd),), **swap, **options)
        if result.failed:
            raise RunError(f"{bench} in {folder} failed: {'; '.join(result.errors[:2])}")
        return result.figures

    def operating_point(self, swap, folder):
        """out1, vdda and the main stage's collector current at tt."""
        core = Subcircuit(swap["cells"].get("tia_core", self.files["tia_core"]), "tia_core")
        top = Subcircuit(swap["replace"].get(self.top_path, self.top_path), "tia_analog")
        instance, nets = core_mapping(top, core)
        collectors = [item.name for item in core.instances() if item.cell == "npn13g2" and item.nodes[0] == "out"]
        if not collectors:
            raise RunError("tia_core has no npn13G2 with its collector on out")
        dut = self.dut()
        # The kit's npn13G2 is a subcircuit around one VBIC device, Qnpn13G2.
        currents = " + ".join(f"@q.{dut}.{instance.name}.{name}.qnpn13g2[ic]" for name in collectors)
        control = ["op", f"let stage_out_v = v({dut}.{nets['out']})", f"let supply_v = v({self.supply()})",
                   f"let collector_a = {currents}",
                   'echo "stage_out_v = $&stage_out_v"', 'echo "supply_v = $&supply_v"', 'echo "collector_a = $&collector_a"']
        figures = self.bench(swap, "ac", self.typical, folder, control=control, post=False)
        missing = [name for name in ("stage_out_v", "supply_v", "collector_a") if name not in figures]
        if missing:
            raise RunError(f"the operating point did not print {missing[0]}")
        return figures

    def deck_instances(self):
        # Skip the included subcircuits, whose lines the deck body holds in place
        body = spicerun.deck_body(self.config.root / self.config.benches["ac"]["deck"], self.config.root)
        found, depth = [], 0
        for line in body:
            keyword = line.strip().split()[0].lower() if line.strip() else ""
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            elif depth == 0 and keyword[:1] in ("x", "v"):
                found.append(Instance(line))
        return found

    def analog(self):
        """Path of the tia_analog instance held by the ac bench's saccade_rx, and the deck's net on each of its ports."""
        found = [item for item in self.deck_instances() if item.name[0] == "x" and item.cell == "saccade_rx"]
        if len(found) != 1:
            raise RunError(f"the ac bench has {len(found)} instances of saccade_rx, expected one")
        product = Subcircuit(self.product_path, "saccade_rx")
        inner = product.find(lambda item: item.cell == "tia_analog", "tia_analog")
        ports = Subcircuit(self.top_path, "tia_analog").ports
        if len(found[0].nodes) != len(product.ports) or len(inner.nodes) != len(ports):
            raise RunError("the ac bench, saccade_rx and tia_analog disagree on their port counts")
        outside = dict(zip(product.ports, found[0].nodes))
        nets = {port: outside.get(net, f"{found[0].name}.{net}") for port, net in zip(ports, inner.nodes)}
        return f"{found[0].name}.{inner.name}", nets

    def dut(self):
        return self.analog()[0]

    def supply(self):
        return self.analog()[1]["vdda"]

    def zt_10meg(self, swap, folder):
        extra = ["meas ac zt_10meg find zt at=10e6"]
        figures = self.bench(swap, "ac", self.typical, folder, extra=extra, post=False)
        if "zt_10meg" not in figures:
            raise RunError(f"the ac bench in {folder} did not print zt_10meg")
        return figures["zt_10meg"]

    def resistance(self, width, length, volts, folder):
        """An rppd's resistance at tt with a given voltage across it."""
        body = [f"vload top 0 {volts:.6g}", f"xload top 0 0 rppd w={width:.4g}u l={length:.6g}u", ".control", "op",
                "let load_ohm = -v(top)/i(vload)", 'echo "load_ohm = $&load_ohm"', ".endc"]
        result = spicerun.run_deck(self.out / folder, "rppd resistance", self.typical, self.config.options, [], body)
        if result.failed or "load_ohm" not in result.figures:
            raise RunError(f"rppd resistance in {folder} failed: {'; '.join(result.errors[:2]) or 'no load_ohm'}")
        return result.figures["load_ohm"]

    def size(self):
        """Size the plain load and the feedback resistors at tt."""
        enhanced = self.variant("enhanced")
        point = self.operating_point(enhanced, "sizing/op_enhanced")
        volts = point["supply_v"] - point["stage_out_v"]
        target = volts / point["collector_a"]
        width = max(1.0, math.ceil(point["collector_a"] / LOAD_DENSITY))
        progress(f"record: enhanced out1 {point['stage_out_v']:.4f} V, Ic {1e3 * point['collector_a']:.4f} mA, "
                 f"plain load {target:.2f} ohm at w={width:g}u")

        # Find the load length at that voltage
        counter = iter(range(1, 100))
        length = spicerun.bisect(lambda value: self.resistance(width, value, volts, f"sizing/load_{next(counter)}"),
                                 0.05 * width, 20 * width, target, 1e-3 * target)
        load_ohm = self.resistance(width, length, volts, "sizing/load_final")
        progress(f"record: plain load w={width:g}u l={length:.4g}u, {load_ohm:.2f} ohm")

        # Match the 10 MHz transimpedance through Rf and Rfr
        zt_enhanced = self.zt_10meg(enhanced, "sizing/zt_enhanced")
        design = feedback(Subcircuit(self.files["tia_core"], "tia_core"))[0]
        design_length = spice_number(design.params["l"]) * 1e6
        steps = iter(range(1, 100))

        def zt_resistive(value):
            step = next(steps)
            zt = self.zt_10meg(self.variant("resistive", value, (width, length)), f"sizing/zt_resistive_{step}")
            progress(f"record: Rf step {step}, l={value:.4g}u, {zt:.3f} dBOhm against {zt_enhanced:.3f}")
            return zt

        rf_length = spicerun.bisect(zt_resistive, 0.5 * design_length, 2 * design_length, zt_enhanced, ZT_TOLERANCE_DB)
        self.steps = next(steps) - 1
        resistive = self.variant("resistive", rf_length, (width, length))
        zt_final = self.zt_10meg(resistive, "sizing/zt_resistive_final")
        after = self.operating_point(resistive, "sizing/op_resistive")

        # Stand in for the coil with the replica's source resistor, which the design sizes to the coil loss
        replica = replica_source(Subcircuit(self.top_path, "tia_analog"), Subcircuit(self.files["tia_core"], "tia_core"))
        short = tuple(spice_number(replica.params[key]) * 1e6 for key in ("w", "l"))
        coil_ohm = coil_resistance(self.files["ls_coil"])
        replica_ohm = self.resistance(*short, point["collector_a"] * coil_ohm, "sizing/replica_source")
        progress(f"record: coil stand-in w={short[0]:.4g}u l={short[1]:.4g}u, {replica_ohm:.3f} ohm "
                 f"against the coil's {coil_ohm:.3f} ohm")
        shorted = self.variant("coil_shorted", short=short)
        shorted_point = self.operating_point(shorted, "sizing/op_coil_shorted")
        return {"point": point, "after": after, "shorted_point": shorted_point, "target": target, "width": width,
                "length": length, "load_ohm": load_ohm, "zt_enhanced": zt_enhanced, "zt_final": zt_final,
                "design": design, "rf_length": rf_length, "steps": self.steps, "replica": replica, "replica_ohm": replica_ohm,
                "short": short,
                "coil_ohm": coil_ohm,
                "swaps": {"enhanced": enhanced, "resistive": resistive, "coil_shorted": shorted}}

    def table_runs(self, swaps):
        tasks, keys = [], []
        for variant in VARIANTS:
            for corner in CORNERS:
                for cpd in CAPACITANCES:
                    for bench in dict.fromkeys(bench for bench, _ in COLUMNS):
                        folder = self.out / variant / corner / f"{bench}_cpd_{cpd:g}"
                        keys.append((variant, corner, cpd, bench))
                        tasks.append(self.task(swaps[variant], bench, self.config.corners[corner], folder, cpd, keys[-1]))
        return dict(zip(keys, spicerun.parallel(tasks, self.jobs)))

    def task(self, swap, bench, corner, folder, cpd, key):
        def go():
            result = spicerun.run_bench(self.config, bench, corner, folder, (("cpd", cpd),), **swap)
            state = "failed: " + "; ".join(result.errors[:2]) if result.failed else f"{len(result.figures)} figures"
            progress(f"record: {' '.join(map(str, key))} {state} ({result.seconds:.0f} s)")
            return result
        return go


def write_page(path, config, sizing, results, started):
    point, after, shorted = sizing["point"], sizing["after"], sizing["shorted_point"]
    design, replica = sizing["design"], sizing["replica"]
    lines = [
        f".. Generated by ``python3 {spicerun.command_line()}``, which ``make record`` runs. Edit the script, not this page.",
        "",
        "Resistive-load record",
        "=====================",
        "",
        f"This page was written by ``python3 {spicerun.command_line()}`` on commit {spicerun.git_describe(config.root)}, "
        f"{datetime.date.today().isoformat()}, in {(time.time() - started) / 60:.0f} minutes.",
        "It compares the gain stage's enhanced load (the PMOS with the coil in its source and Rd across it) with a plain "
        "rppd load sized for the same collector current and matched in low-frequency transimpedance, and with the "
        "enhanced load whose coil is shorted. Every run uses the kit's corner libraries and the leaf cells of the sign-off configuration, the gain stage as its schematic, with copies "
        "of tia_core and tia_analog in the run folder where a load differs. The files in circuits are not changed.",
        "",
        "Sizing at tt",
        "------------",
        "",
        f"The enhanced front end's operating point at tt puts out1 at {point['stage_out_v']:.4f} V with "
        f"{1e3 * point['collector_a']:.4f} mA in the main stage's collectors and {point['supply_v']:.4g} V on vdda. "
        f"The plain load from vdda to out1 in each stage is therefore {sizing['target']:.2f} ohm, an rppd of "
        f"w={sizing['width']:g}u and l={sizing['length']:.4g}u ({sizing['load_ohm']:.2f} ohm at that voltage). "
        "Q1, Rb and their replicas are kept.",
        "",
        f"Rf and Rfr keep the design's width ({design.params.get('w', '?')}) and were lengthened from "
        f"{design.params.get('l', '?')} to l={sizing['rf_length']:.4g}u in {sizing['steps']} bisection steps, so that the "
        f"differential transimpedance at 10 MHz is {sizing['zt_final']:.3f} dBOhm against the enhanced design's "
        f"{sizing['zt_enhanced']:.3f} dBOhm. With that Rf the resistive stage settles at {after['stage_out_v']:.4f} V and "
        f"{1e3 * after['collector_a']:.4f} mA, {100 * (1 - after['collector_a'] / point['collector_a']):.1f} % below the "
        "enhanced stage, because the plain load also carries the current of Rf and the longer Rf lifts out1. "
        "Both sizes stay fixed at ss_hot.",
        "",
        f"The coil-shorted variant replaces the coil by a copy of the replica's source resistor (rppd "
        f"w={replica.params.get('w', '?')} l={replica.params.get('l', '?')}), which the design sizes to the coil's "
        f"series resistance and which reads {sizing['replica_ohm']:.3g} ohm at tt against the coil's "
        f"{sizing['coil_ohm']:.3g} ohm. Rf keeps the design's size. "
        f"That stage settles at {shorted['stage_out_v']:.4f} V and {1e3 * shorted['collector_a']:.4f} mA.",
        "",
        "Results",
        "-------",
        "",
        "Figures come from the ac bench (zt_dbohm, bw_ghz, peaking_db), the loop bench (pm_deg) and the noise bench "
        "through its post script (in_pa).",
        "",
    ]
    rows, failures = [], []
    for variant in VARIANTS:
        for corner in CORNERS:
            for cpd in CAPACITANCES:
                row = [variant, corner, f"{cpd * 1e12:g} pF"]
                for bench, figure in COLUMNS:
                    result = results[(variant, corner, cpd, bench)]
                    if result.failed:
                        row.append("failure")
                        failures.append(f"{variant}, {corner}, {cpd * 1e12:g} pF, {bench}: {'; '.join(result.errors[:3])}")
                    elif figure not in result.figures:
                        row.append("not printed")
                        failures.append(f"{variant}, {corner}, {cpd * 1e12:g} pF, {bench}: {figure} was not printed")
                    else:
                        row.append(f"{result.figures[figure]:.4g}")
                rows.append(row)
    lines.append(spicerun.table(["Load", "Corner", "Cpd", *(figure for _, figure in COLUMNS)], rows))

    # Sum up the bandwidths at tt and 600 fF
    bandwidths = [results[(variant, "tt", CAPACITANCES[0], "ac")].figures.get("bw_ghz") for variant in VARIANTS]
    if all(value is not None for value in bandwidths):
        lines += ["", f"At tt and {CAPACITANCES[0] * 1e12:g} pF the bandwidth is {bandwidths[0]:.3g} GHz with the enhanced "
                  f"load, {bandwidths[1]:.3g} GHz with the plain load and {bandwidths[2]:.3g} GHz with the coil shorted."]
    lines += spicerun.failure_lines(failures)
    Path(path).write_text("\n".join(lines) + "\n")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the enhanced load with a plain resistive load.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--page", default="doc/load_record.rst")
    parser.add_argument("--out", default="build/load_record")
    args = parser.parse_args(argv)
    started = time.time()

    config = spicerun.Config()
    record = Record(config, config.root / args.out, args.jobs)
    try:
        sizing = record.size()
    except (RunError, MeasureError) as error:
        raise SystemExit(f"record: sizing failed: {error}")
    results = record.table_runs(sizing["swaps"])
    failures = write_page(config.root / args.page, config, sizing, results, started)
    progress(f"record: wrote {args.page}, {len(failures)} failures, {(time.time() - started) / 60:.1f} minutes")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
