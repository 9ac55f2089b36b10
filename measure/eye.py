# PRBS7 eye figures

import argparse

import numpy

from measure import MeasureError, print_figures, progress, read_columns, run
from measure.prbs import PATTERN_LENGTH, sent_bits

PHASE_STEPS = 200
SCAN_UI = 3

# The record may stop this far short of its last bit's end, in unit intervals, for the simulator's rounding
END_TOLERANCE_UI = 1e-3


def sample(time, values, starts, phases):
    """Waveform at every bit start plus every phase, one row a phase."""
    return numpy.interp(starts[None, :] + phases[:, None], time, values)


def open_width(margin, best, phases, ui, name):
    """Span of positive margin around the best phase, in unit intervals, with both edges interpolated."""
    if margin[best] <= 0:
        return 0.0
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < len(phases) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(phases) - 1:
        raise MeasureError(f"the {name} is open at the end of the {SCAN_UI} UI phase scan")
    step = ui / PHASE_STEPS
    opens = phases[left] - step * margin[left] / (margin[left] - margin[left - 1])
    closes = phases[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return (closes - opens) / ui


def eye_figures(time, values, ui, delay, repeats, skip, high, low):
    if ui <= 0 or high <= low:
        raise MeasureError("the unit interval must be positive and high above low")
    if not 0 <= skip < repeats:
        raise MeasureError(f"skip {skip} must leave at least one of {repeats} patterns")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards in the eye record")
    starts, bits = sent_bits(delay, ui, repeats)
    starts = numpy.array(starts)
    bits = numpy.array(bits)

    # Keep the bits after the skipped patterns whose whole phase scan lies in the record
    scan = SCAN_UI * ui
    first = skip * PATTERN_LENGTH
    used = numpy.arange(first, len(bits))
    used = used[(starts[used] >= time[0]) & (starts[used] + scan <= time[-1])]
    if used.size < PATTERN_LENGTH // 2 or used[0] != first:
        raise MeasureError(f"the record from {time[0] * 1e9:.2f} ns to {time[-1] * 1e9:.2f} ns holds {used.size} of the {len(bits) - first} bits to judge")

    # Stop on a record that ends before its last bit, because a cut record still gives an eye
    planned_end = delay + len(bits) * ui
    if time[-1] < planned_end - END_TOLERANCE_UI * ui:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.4f} ns, before the end of its last bit at {planned_end * 1e9:.4f} ns")

    ones = used[bits[used] == 1]
    zeros = used[bits[used] == 0]
    progress(f"eye: {used.size} bits judged, {len(bits) - first - used.size} cut by the end of the record")

    # Find the best sampling phase
    phases = numpy.arange(SCAN_UI * PHASE_STEPS + 1) * ui / PHASE_STEPS
    one_levels = sample(time, values, starts[ones], phases)
    zero_levels = sample(time, values, starts[zeros], phases)
    lowest_one = one_levels.min(axis=1)
    highest_zero = zero_levels.max(axis=1)
    height = lowest_one - highest_zero
    best = int(numpy.argmax(height))

    # Measure the width at the mid-level threshold
    threshold = 0.5 * (one_levels[best].mean() + zero_levels[best].mean())
    margin = numpy.minimum(lowest_one - threshold, threshold - highest_zero)
    width = open_width(margin, best, phases, ui, "eye")

    # Measure the eye about 0 V, where a DC-coupled limiter decides
    margin_0v = numpy.minimum(lowest_one, -highest_zero)
    best_0v = int(numpy.argmax(margin_0v))
    width_0v = open_width(margin_0v, best_0v, phases, ui, "eye about 0 V")

    # Take the transimpedance from bits that end a run of three
    index = used[used >= 2]
    settled = index[(bits[index - 1] == bits[index]) & (bits[index - 2] == bits[index])]
    levels = sample(time, values, starts[settled], phases[best:best + 1])[0]
    settled_bits = bits[settled]
    if not (numpy.any(settled_bits == 1) and numpy.any(settled_bits == 0)):
        raise MeasureError("no settled '1' and '0' to take the transimpedance from")
    swing = levels[settled_bits == 1].mean() - levels[settled_bits == 0].mean()
    transimpedance = swing / (high - low)

    progress(f"eye: best phase {phases[best] / ui:.3f} UI after the sent edge, threshold {threshold * 1e3:.3f} mV")
    progress(f"eye: best phase about 0 V {phases[best_0v] / ui:.3f} UI, margin {margin_0v[best_0v] * 1e3:+.3f} mV")
    return {
        "zt_tran_kohm": transimpedance / 1e3,
        "eye_height_mv": height[best] * 1e3,
        "eye_width_ui": width,
        "eye_height_0v_mv": 2 * margin_0v[best_0v] * 1e3,
        "eye_width_0v_ui": width_0v,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.eye", description="Eye opening and transimpedance of a PRBS7 record.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--repeats", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--low", type=float, required=True)
    args = parser.parse_args(argv)

    table = read_columns(args.file, 2)
    progress(f"eye: {len(table)} points from {args.file}")
    print_figures(eye_figures(table[:, 0], table[:, 1], args.ui, args.delay, args.repeats, args.skip, args.high, args.low))


if __name__ == "__main__":
    run(main)
