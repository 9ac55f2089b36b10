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
from scripts.model_runs import Runs, page_opening, progress, write_page  # noqa: E402
from scripts.prbs_record import EDGE, SAMPLES_PER_BIT, SKIP_BITS, UI, noiseless_record  # noqa: E402
from scripts.spicerun import table  # noqa: E402

CORNERS = ("ss_hot", "tt", "ss_cold", "ff_cold")
CURRENTS = numpy.arange(2, 41) * 1e-6
TARGET = 1e-12
REFERENCE = 20e-6


def opening_per_amp(front_end, count):
    """Vertical opening of a noiseless PRBS31 record, per ampere peak-to-peak, which the linear model scales exactly."""
    bits, output = noiseless_record(front_end, count, 0.0, REFERENCE)
    return eye(output, bits, SAMPLES_PER_BIT, SKIP_BITS)["height"] / REFERENCE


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
    axes.set_title(f"Model, PRBS31 at 2.5 Gb/s, {CPD * 1e15:.0f} fF, noise from .noise")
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
    args = parser.parse_args(argv)
    started = time.time()

    runs = Runs(args.out)
    rows, curves, found = [], {}, {}
    for corner in CORNERS:
        folder = runs.model(corner)
        loaded = runs.record(folder, corner)
        if loaded is None:
            rows.append([corner] + ["failure"] * 5)
            continue
        record, front_end = loaded
        try:
            noise_rms = record["noise"]["output_rms_v"]
            opening = opening_per_amp(front_end, args.bits)
            ratios = numpy.array([10 ** log10_ber(worst_quality(opening * current, noise_rms)) for current in CURRENTS])
            current = sensitivity(opening, noise_rms)
        except (ModelError, KeyError) as error:
            runs.failures.append(f"the sweep at {corner} failed: {error}")
            rows.append([corner] + ["failure"] * 5)
            continue
        curves[corner], found[corner] = ratios, current
        progress(f"sensitivity: {corner} {current * 1e6:.3f} uA at {TARGET:g}")
        rows.append([corner, f"{opening * 1e-3:.4g}", f"{noise_rms * 1e3:.4g}", f"{current * 1e6:.4g}",
                     f"{log10_ber(worst_quality(opening * REFERENCE, noise_rms)):.1f}",
                     f"{record['figures']['bw_model_ghz']:.4g}"])

    lines = page_opening("Sensitivity", "sensitivity", runs, started) + [
        "",
        "Method",
        "------",
        "",
        f"A noiseless record of {args.bits} bits of PRBS31 at {1e-9 / UI:.1f} Gb/s with {EDGE * 1e12:.0f} ps edges passes "
        f"through the model's transimpedance with a {CPD * 1e15:.0f} fF photodiode at each corner. Its vertical opening "
        "at the best phase, which holds the worst ISI of the record, scales with the input current, since the model is "
        "linear. The bit error ratio at each current is 0.5 erfc(Q / sqrt 2), with Q half that opening over the output "
        f"noise rms from .noise over 1 MHz to 20 GHz. The current for a ratio of {TARGET:g} (Q = {quality_for_ber(TARGET):.3f}) "
        f"is found by bisection between 0.1 and {CURRENTS[-1] * 1e6:.0f} uA in 60 halvings.",
        "",
        "Results",
        "-------",
        "",
        table(["Corner", "Opening (mV/uA)", "Noise rms (mV)", f"Current at {TARGET:g} (uA p-p)",
               "log10 ratio at 20 uA", "Model bandwidth (GHz)"], rows),
        "",
        ".. image:: plots/sensitivity.png",
        "",
    ]
    if found:
        worst = max(found, key=found.get)
        lines += [f"The model needs the most current at {worst}, {found[worst] * 1e6:.3g} uA peak-to-peak for a bit error "
                  f"ratio of {TARGET:g}, against the 20 uA of the specification's eye row. The input-referred noise is "
                  "highest at ss_hot, but the output noise grows with the bandwidth, so the fast corner integrates the most."]
    if curves:
        plot(Path(args.plot), curves)
        progress(f"sensitivity: wrote {args.plot}")
    else:
        runs.failures.append("no corner gave a curve, so the plot was not drawn")
    sys.exit(write_page(args.page, lines, runs))


if __name__ == "__main__":
    main()
