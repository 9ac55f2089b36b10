# Offset trim figures

import argparse

import numpy

from measure import MeasureError, print_figures, progress, run
from measure.netlist import Deck
from measure.rawfile import read_transient

MOS_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NPN_CELLS = {"npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t"}
PASSIVE_CELLS = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "ptap1", "ntap1"}
MOS_TERMINALS = ("d", "g", "s", "b")

# A reset edge this far from --release means the deck and the post disagree about the timing
RELEASE_TOLERANCE = 1e-9

# A run with uic stores its first point after the first step (0.1 ps for a 10 ps step), not at time 0
START_TOLERANCE = 1e-12


def window(time, values, start, end):
    """Grid and values from start to end, both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inside], [end]))
    return grid, numpy.interp(grid, time, values)


def window_mean(time, values, start, end):
    grid, level = window(time, values, start, end)
    return numpy.trapezoid(level, grid) / (end - start)


def window_peak(time, values, start, end):
    """Value of largest magnitude from start to end, so that ringing about a small mean is not averaged away."""
    level = window(time, values, start, end)[1]
    return float(level[numpy.argmax(numpy.abs(level))])


def reset_release(time, reset, expected, vhigh):
    """Time where the reset rises through half its final level, which must lie near the expected release."""
    high = reset[-1]
    if high < 0.7 * vhigh:
        raise MeasureError(f"the reset ends at {high:.3f} V, not released")
    half = 0.5 * high
    if reset[0] >= half:
        raise MeasureError(f"the reset is already high at the start of the run ({reset[0]:.3f} V)")
    rises = numpy.flatnonzero((reset[:-1] < half) & (reset[1:] >= half))
    if rises.size != 1:
        raise MeasureError(f"the reset rises through {half:.3f} V {rises.size} times")
    k = rises[0]
    share = (half - reset[k]) / (reset[k + 1] - reset[k])
    release = time[k] + share * (time[k + 1] - time[k])
    if abs(release - expected) > RELEASE_TOLERANCE:
        raise MeasureError(f"the reset rises at {release * 1e9:.3f} ns, not at {expected * 1e9:.3f} ns as --release gives")
    return release


def rising_edges(time, values, low, high):
    """Times of every rise from below low to above high, taken where it crosses their middle."""
    middle = 0.5 * (low + high)
    edges = []
    armed = values[0] < low
    for index in numpy.flatnonzero((values < low) | (values > high)):
        if values[index] < low:
            armed = True
        elif armed:
            armed = False
            cross = index
            while cross > 0 and values[cross - 1] > middle:
                cross -= 1
            before = max(cross - 1, 0)
            span = values[cross] - values[before]
            share = (middle - values[before]) / span if span > 0 else 1.0
            edges.append(time[before] + share * (time[cross] - time[before]))
    return edges


def done_time(time, done, release, threshold):
    if not time[0] < release < time[-1]:
        raise MeasureError(f"reset release at {release:.4g} s lies outside the run")
    if numpy.interp(release, time, done) >= threshold:
        raise MeasureError(f"the done flag is already high at reset release ({release:.4g} s)")
    after = numpy.flatnonzero((time > release) & (done >= threshold))
    if after.size == 0:
        raise MeasureError("the done flag never rose after reset release")
    first = after[0]
    fall = numpy.flatnonzero(done[first:] < threshold)
    if fall.size:
        raise MeasureError(f"the done flag fell again at {time[first + fall[0]]:.4g} s")
    share = (threshold - done[first - 1]) / (done[first] - done[first - 1])
    return time[first - 1] + share * (time[first] - time[first - 1])


def read_code(plot, bits, start, vhigh):
    time = plot["time"]
    window = time >= start
    code = 0
    for bit in bits:
        level = plot.voltage(bit)[window]
        if numpy.all(level > 0.7 * vhigh):
            value = 1
        elif numpy.all(level < 0.3 * vhigh):
            value = 0
        else:
            raise MeasureError(f"bit {bit} is not a steady logic level in the final window ({level.min():.3f} V to {level.max():.3f} V)")
        code = 2 * code + value
    return code


def device_stress(plot, deck_name, label="chip_cal"):
    instances = Deck(deck_name).flatten(MOS_CELLS | NPN_CELLS)

    # Sort the devices, and stop on a cell that the scan cannot rate
    mos, npn = [], []
    for instance in instances:
        name = instance.path.rsplit(".", 1)[-1]
        if instance.cell in MOS_CELLS or name[0] == "m":
            mos.append(instance)
        elif instance.cell in NPN_CELLS or name[0] == "q":
            npn.append(instance)
        elif instance.cell not in PASSIVE_CELLS:
            raise MeasureError(f"{instance.path}: cell {instance.cell} is neither a rated transistor nor a known passive")
    if not mos or not npn:
        raise MeasureError(f"the deck holds {len(mos)} MOS and {len(npn)} npn devices, so the scan has nothing to rate")
    progress(f"{label}: scanning {len(mos)} MOS and {len(npn)} npn devices")

    # Start at time 0, because a record that starts later would hide a peak in the supply ramp
    time = plot["time"]
    if not 0 <= time[0] <= START_TOLERANCE:
        raise MeasureError(f"the record starts at {time[0] * 1e9:.4g} ns, not at 0, so the scan would miss the supply ramp")

    cache = {}

    def voltage(node):
        if node not in cache:
            cache[node] = numpy.zeros(len(plot.values)) if node == "0" else plot.voltage(node)
        return cache[node]

    # Take every pair of MOS terminals, bulk included
    mos_worst = (-1.0, None, None, 0)
    for instance in mos:
        if len(instance.nodes) != 4:
            raise MeasureError(f"{instance.path} has {len(instance.nodes)} terminals, not 4")
        for first in range(4):
            for second in range(first + 1, 4):
                difference = numpy.abs(voltage(instance.nodes[first]) - voltage(instance.nodes[second]))
                index = int(numpy.argmax(difference))
                if difference[index] > mos_worst[0]:
                    pair = MOS_TERMINALS[first] + MOS_TERMINALS[second]
                    mos_worst = (float(difference[index]), instance.path, pair, index)

    # Take collector to emitter of every npn
    npn_worst = (-numpy.inf, None, None, 0)
    for instance in npn:
        if len(instance.nodes) < 3:
            raise MeasureError(f"{instance.path} has {len(instance.nodes)} terminals, fewer than 3")
        vce = voltage(instance.nodes[0]) - voltage(instance.nodes[2])
        index = int(numpy.argmax(vce))
        if vce[index] > npn_worst[0]:
            npn_worst = (float(vce[index]), instance.path, "ce", index)

    for kind, (value, path, pair, index) in (("MOS", mos_worst), ("npn", npn_worst)):
        progress(f"{label}: worst {kind} {path} v{pair} = {value:.4f} V at {time[index] * 1e9:.2f} ns")
    return mos_worst[0], npn_worst[0]


def parse_window(text):
    try:
        start, end = (float(part) for part in text.split(":"))
    except ValueError:
        raise MeasureError(f"window '{text}' is not START:END in seconds") from None
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.chip_cal", description="Offset, trim and device stress from the calibration run.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--release", type=float, required=True, help="planned reset release in seconds, checked against the reset node")
    parser.add_argument("--reset", default="rst_n", help="reset node, active low")
    parser.add_argument("--pretrim", required=True, help="START:END before the first latch firing, in seconds")
    parser.add_argument("--final-window", type=float, required=True)
    parser.add_argument("--outp", required=True)
    parser.add_argument("--outn", required=True)
    parser.add_argument("--done", required=True)
    parser.add_argument("--latch-clock", required=True)
    parser.add_argument("--code", required=True, help="DAC bit nodes, MSB first, with commas between them")
    parser.add_argument("--vhigh", type=float, required=True)
    args = parser.parse_args(argv)

    # Check the windows
    pretrim_start, pretrim_end = parse_window(args.pretrim)
    if not 0 <= pretrim_start < pretrim_end:
        raise MeasureError("the pre-trim window must start at 0 or later and end after it starts")
    if args.final_window <= 0 or args.vhigh <= 0:
        raise MeasureError("the final window and vhigh must be positive")

    plot = read_transient(args.raw)
    time = plot["time"]
    progress(f"chip_cal: {len(time)} points of {len(plot.variables)} variables to {time[-1] * 1e9:.1f} ns")

    # Find the reset release and the end of the trim
    release = reset_release(time, plot.voltage(args.reset), args.release, args.vhigh)
    progress(f"chip_cal: reset released at {release * 1e9:.3f} ns")
    threshold = 0.5 * args.vhigh
    finished = done_time(time, plot.voltage(args.done), release, threshold)
    final_start = time[-1] - args.final_window
    if final_start < finished:
        raise MeasureError(f"the trim ended at {finished * 1e9:.1f} ns, inside the final window from {final_start * 1e9:.1f} ns")
    progress(f"chip_cal: done flag at {finished * 1e9:.1f} ns")

    # Average the output before the trim and take its peak after
    difference = plot.voltage(args.outp) - plot.voltage(args.outn)
    pretrim = window_mean(time, difference, pretrim_start, pretrim_end)
    final_mean = window_mean(time, difference, final_start, time[-1])
    final = window_peak(time, difference, final_start, time[-1])
    progress(f"chip_cal: offset {pretrim * 1e3:+.3f} mV before trim, {final * 1e3:+.3f} mV at its peak after ({final_mean * 1e3:+.3f} mV mean)")

    # Read the code and count the latch firings of the trim
    code = read_code(plot, [bit.strip() for bit in args.code.split(",")], final_start, args.vhigh)
    edges = rising_edges(time, plot.voltage(args.latch_clock), 0.3 * args.vhigh, 0.7 * args.vhigh)
    fires = [edge for edge in edges if release < edge < finished]
    progress(f"chip_cal: code {code}, latch fired at " + (", ".join(f"{edge * 1e9:.1f}" for edge in fires) or "no time") + " ns")
    if len(fires) < len(edges):
        outside = ", ".join(f"{edge * 1e9:.1f}" for edge in edges if edge not in fires)
        progress(f"chip_cal: {len(edges) - len(fires)} firings outside reset release to done, at {outside} ns")

    # The code holds its reset value until the first decision, so the untrimmed offset is read before it
    if fires and pretrim_end > fires[0]:
        raise MeasureError(f"the pre-trim window ends at {pretrim_end * 1e9:.1f} ns, after the first decision at {fires[0] * 1e9:.1f} ns")

    mos_vmax, npn_vce_max = device_stress(plot, args.deck)

    print_figures({
        "offset_mv": abs(final) * 1e3,
        "offset_pretrim_mv": abs(pretrim) * 1e3,
        "cal_time_us": (finished - release) * 1e6,
        "mos_vmax_v": mos_vmax,
        "npn_vce_max_v": npn_vce_max,
        "code": code,
        "latch_fires": len(fires),
        "latch_fires_outside": len(edges) - len(fires),
    })


if __name__ == "__main__":
    run(main)
