# Bit error ratio against input current

import argparse
import math
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ModelError  # noqa: E402
from model.chain import CPD  # noqa: E402
from model.link import bisect, eye, worst_quality  # noqa: E402
from model.response import log10_ber, quality_for_ber  # noqa: E402
from scripts.model_runs import LoopRuns, page_opening, progress, write_page  # noqa: E402
from scripts.prbs_record import EDGE, SAMPLES_PER_BIT, SKIP_BITS, UI, noiseless_record  # noqa: E402
from scripts.spicerun import table  # noqa: E402

CORNERS = ("ss_hot", "tt", "ss_cold", "ff_cold")
CURRENTS = numpy.arange(2, 41) * 1e-6
TARGET = 1e-12
REFERENCE = 20e-6
LOOP_LIGHT = 10e-6


def opening_per_amp(front_end, count, loop_corner_hz):
    """Vertical opening about 0 V of a noiseless PRBS31 record with the rejection loop's high-pass, per ampere
    peak-to-peak, which the linear model scales exactly, since the high-pass centres any level on 0 V."""
    bits, output = noiseless_record(front_end, count, 0.0, REFERENCE, loop_corner_hz)
    return eye(output, bits, SAMPLES_PER_BIT, SKIP_BITS)["height_0v"] / REFERENCE


def sensitivity(opening, noise_rms):
    """Peak-to-peak input current for the target ratio, by bisection on the logarithm of the ratio."""
    def excess(current):
        return log10_ber(worst_quality(opening * current, noise_rms)) - math.log10(TARGET)
    return bisect(excess, 0.1e-6, CURRENTS[-1])


def plot(path, curves):
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner, ratios in curves.items():
        axes.semilogy(CURRENTS * 1e6, numpy.where(ratios < 1e-30, numpy.nan, ratios), label=corner)
    axes.axhline(TARGET, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("Input current, peak-to-peak (uA)")
    axes.set_ylabel("Bit error ratio")
    axes.set_title(f"Model, PRBS31 at 2.5 Gb/s, {CPD * 1e15:.0f} fF, 0 V threshold with the loop")
    axes.grid(True, which="major", linewidth=0.5)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the bit error ratio against input current through the model.")
    parser.add_argument("--bits", type=int, default=1 << 20)
    parser.add_argument("--page", default="doc/sensitivity.rst")
    parser.add_argument("--plot", default="doc/plots/sensitivity.png")
    parser.add_argument("--out", default="build/records/sensitivity")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time in the model bench")
    args = parser.parse_args(argv)
    started = time.time()

    runs = LoopRuns(args.out, args.jobs)
    rows, curves, found = [], {}, {}
    for corner in CORNERS:
        folder = runs.model(corner)
        loaded = runs.record(folder, corner)
        loop_corner_hz = runs.loop_corner(corner, LOOP_LIGHT)
        if loaded is None or loop_corner_hz is None:
            rows.append([corner] + ["failure"] * 6)
            continue
        record, front_end = loaded
        try:
            noise_rms = record["noise"]["output_rms_v"]
            opening = opening_per_amp(front_end, args.bits, loop_corner_hz)
            ratios = numpy.array([10 ** log10_ber(worst_quality(opening * current, noise_rms)) for current in CURRENTS])
            current = sensitivity(opening, noise_rms)
        except (ModelError, KeyError) as error:
            runs.failures.append(f"the sweep at {corner} failed: {error}")
            rows.append([corner] + ["failure"] * 6)
            continue
        curves[corner], found[corner] = ratios, current
        progress(f"sensitivity: {corner} {current * 1e6:.3f} uA at {TARGET:g}")
        rows.append([corner, f"{opening * 1e-3:.4g}", f"{noise_rms * 1e3:.4g}", f"{current * 1e6:.4g}",
                     f"{log10_ber(worst_quality(opening * REFERENCE, noise_rms)):.1f}",
                     f"{record['figures']['bw_model_ghz']:.4g}", f"{loop_corner_hz / 1e3:.4g}"])

    lines = page_opening("Sensitivity", "sensitivity", runs, started) + runs.loop_lines() + [
        "",
        "Method",
        "------",
        "",
        f"A noiseless record of {args.bits} bits of PRBS31 at {1e-9 / UI:.1f} Gb/s with {EDGE * 1e12:.0f} ps edges passes "
        f"through the model's transimpedance with a {CPD * 1e15:.0f} fF photodiode at each corner, in cascade with the "
        "rejection loop's first-order high-pass s / (s + 2 pi f_low). The high-pass starts settled at the record's "
        "average light, so the output is centred on 0 V, where a DC-coupled limiting amplifier decides, and the loop's "
        "own offset is left out. The corner f_low is ac_bright's at the same corner with "
        f"{LOOP_LIGHT * 1e6:g} uA of average light. That is the average of the specification's 0 to 20 uA eye, and the "
        "corner falls with less light, so below 20 uA peak-to-peak the record droops more than the loop would. "
        "The vertical opening about 0 V, twice the smaller of the least '1' and minus the greatest '0' at the best phase, "
        "holds the worst ISI and baseline wander of the record and scales with the input current, since the model is "
        "linear. The bit error ratio at each current is 0.5 erfc(Q / sqrt 2), with Q half that opening over the output "
        f"noise rms from .noise over 1 MHz to 20 GHz. The current for a ratio of {TARGET:g} (Q = {quality_for_ber(TARGET):.3f}) "
        f"is found by bisection between 0.1 and {CURRENTS[-1] * 1e6:.0f} uA in 60 halvings.",
        "",
        "Results",
        "-------",
        "",
        table(["Corner", "Opening about 0 V (mV/uA)", "Noise rms (mV)", f"Current at {TARGET:g} (uA p-p)",
               "log10 ratio at 20 uA", "Model bandwidth (GHz)", f"Loop corner at {LOOP_LIGHT * 1e6:g} uA (kHz)"], rows),
        "",
        ".. image:: plots/sensitivity.png",
        "",
    ]
    if found:
        worst = max(found, key=found.get)
        lines += [f"The model needs the most current at {worst}, {found[worst] * 1e6:.3g} uA peak-to-peak for a bit error "
                  f"ratio of {TARGET:g}, against the 20 uA of the specification's eye row."]
        if worst == "ff_cold":
            lines[-1] += (" The input-referred noise is highest at ss_hot, but the output noise grows with the bandwidth, "
                          "so the fast corner integrates the most.")
    if curves:
        plot(Path(args.plot), curves)
        progress(f"sensitivity: wrote {args.plot}")
    else:
        runs.failures.append("no corner gave a curve, so the plot was not drawn")
    sys.exit(write_page(args.page, lines, runs))


if __name__ == "__main__":
    main()
