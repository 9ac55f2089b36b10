# Offset trim over many mismatch draws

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

from model.dac import BITS, MID_CODE, code_offset, sar_search  # noqa: E402
from scripts.model_runs import Runs, page_opening, progress, write_page  # noqa: E402
from scripts.spicerun import table  # noqa: E402

LIMIT_MV = 5.0
UNITS = [1 << k for k in range(BITS)]


def spreads(records):
    """Mean and standard deviation of the untrimmed and comparator offsets, and the unit mismatch, over the samples."""
    pretrim = numpy.array([record["figures"]["offset_pretrim_mv"] for record in records]) * 1e-3
    comparator = numpy.array([record["comparator"]["offset_v"] for record in records])

    # Pool each group's error over its 2^k units, whose own spreads add in power
    errors = numpy.array([record["dac"]["errors_lsb"] for record in records])
    unit_sigma = math.sqrt(float(numpy.mean(errors ** 2 / numpy.array(UNITS))))
    return {"pretrim_mean": float(pretrim.mean()), "pretrim_sigma": float(pretrim.std(ddof=1)),
            "comparator_mean": float(comparator.mean()), "comparator_sigma": float(comparator.std(ddof=1)),
            "unit_sigma": unit_sigma}


def trim(draws, spread, nominal, noise_rms, seed):
    """Final codes and offsets of the trim search over draws of offsets and unit currents."""
    generator = numpy.random.default_rng(seed)
    unit = nominal["dac"]["unit_a"]
    transimpedance = nominal["dac"]["dc_transimpedance_ohm"]
    codes = numpy.zeros(draws, dtype=int)
    finals = numpy.zeros(draws)
    for draw in range(draws):
        offset = generator.normal(spread["pretrim_mean"], spread["pretrim_sigma"])
        comparator = generator.normal(spread["comparator_mean"], spread["comparator_sigma"])
        units = unit * (1 + spread["unit_sigma"] * generator.standard_normal(sum(UNITS)))
        weights = numpy.array([group.sum() for group in numpy.split(units, numpy.cumsum(UNITS)[:-1])])

        # Read the comparator once a bit, with the output noise added to each decision
        def reads_positive(code):
            return code_offset(code, weights, transimpedance, offset) + generator.normal(0.0, noise_rms) > comparator

        codes[draw] = sar_search(reads_positive)
        finals[draw] = code_offset(codes[draw], weights, transimpedance, offset)
    return codes, finals


def plot(path, finals, codes, corner):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    left.hist(finals * 1e3, bins=60, color="tab:blue")
    for edge in (-LIMIT_MV, LIMIT_MV):
        left.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("Output offset after trim (mV)")
    left.set_ylabel("Draws")
    right.hist(codes, bins=numpy.arange(-0.5, 64.5, 1), color="tab:orange")
    right.set_xlim(-0.5, 63.5)
    right.set_xlabel("Final code")
    figure.suptitle(f"Model at {corner}, trim over mismatch draws")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the offset trim over many mismatch draws through the model.")
    parser.add_argument("--corner", default="ss_hot", help="where the npn spread is widest and the LSB smallest")
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples of the model bench")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--page", default="doc/calibration_record.rst")
    parser.add_argument("--plot", default="doc/plots/calibration.png")
    parser.add_argument("--out", default="build/records/calibration")
    args = parser.parse_args(argv)
    started = time.time()

    runs = Runs(args.out, args.jobs)
    folder = runs.model(args.corner, args.samples)
    nominal = runs.record(folder, args.corner)
    records = [loaded[0] for loaded in (runs.record(folder, f"{args.corner}_sample_{k}") for k in range(1, args.samples + 1))
               if loaded is not None]
    lines = page_opening("Calibration record", "calibration-record", runs, started)
    if nominal is None or len(records) < 3:
        runs.failures.append(f"{len(records)} of {args.samples} samples and {'no' if nominal is None else 'the'} nominal run "
                             "gave a model, too few to draw from")
        sys.exit(write_page(args.page, lines + ["", "The record did not run."], runs))

    nominal = nominal[0]
    spread = spreads(records)
    noise_rms = nominal["comparator"]["decision_noise_v"]
    step = nominal["figures"]["dac_step_mv"] * 1e-3
    progress(f"calibration: {len(records)} samples, untrimmed {spread['pretrim_mean'] * 1e3:.3f} +- "
             f"{spread['pretrim_sigma'] * 1e3:.3f} mV, comparator {spread['comparator_sigma'] * 1e3:.3f} mV, "
             f"unit {100 * spread['unit_sigma']:.2f} %")
    codes, finals = trim(args.draws, spread, nominal, noise_rms, args.seed)
    progress(f"calibration: {args.draws} draws trimmed in {time.time() - started:.0f} s so far")
    plot(Path(args.plot), finals, codes, args.corner)

    # Judge the spread of the final offset against the specification's 5 mV
    mean, sigma = float(finals.mean()), float(finals.std(ddof=1))
    worst = float(numpy.abs(finals).max())
    pinned = int(numpy.sum(codes == 0) + numpy.sum(codes == (1 << BITS) - 1))
    over = int(numpy.sum(numpy.abs(finals) > LIMIT_MV * 1e-3))
    counts = numpy.bincount(codes, minlength=1 << BITS)
    used = numpy.nonzero(counts)[0]

    lines += [
        "",
        "Method",
        "------",
        "",
        f"The model bench ran at {args.corner} on the nominal sample and on {args.samples} fixed-seed mismatch samples, "
        f"of which {len(records)} gave a model. Each sample prints its untrimmed output offset, carried from the gain "
        "stage's operating point through the post-amplifier's and the output stage's own decks at mid-code, and the "
        "comparator preamplifier's input offset from its dc sweep. The unit current's spread is pooled from the "
        "samples' group weight errors, each group's error over its 2^k units. The latch's own offset and the "
        "reference's settling error are not in the draws.",
        "",
        f"{args.draws} draws with seed {args.seed} take an untrimmed offset and a comparator offset from normal "
        "distributions of those means and spreads, and 63 unit currents of that spread about the nominal unit. "
        "The search is that of the trim logic: it starts from mid-code (100000), walks from the MSB down, sets each "
        "trial bit and keeps it when the comparator reads a negative offset, in six decisions. Each code moves the "
        "output by twice its units' current through the nominal model's dc transimpedance. The output noise from .noise, "
        "band-limited by the preamplifier's own ac response, is added to the output at each decision as a normal draw. "
        "The preamplifier's and the latch's own noise is not.",
        "",
        table(["Input", "Value"], [
            ["Untrimmed offset, mean (mV)", f"{spread['pretrim_mean'] * 1e3:.4g}"],
            ["Untrimmed offset, sigma (mV)", f"{spread['pretrim_sigma'] * 1e3:.4g}"],
            ["Comparator offset, mean (mV)", f"{spread['comparator_mean'] * 1e3:.4g}"],
            ["Comparator offset, sigma (mV)", f"{spread['comparator_sigma'] * 1e3:.4g}"],
            ["Unit current, nominal (uA)", f"{nominal['dac']['unit_a'] * 1e6:.4g}"],
            ["Unit current, sigma (%)", f"{100 * spread['unit_sigma']:.3g}"],
            ["DAC step at the output, nominal (mV)", f"{step * 1e3:.4g}"],
            ["DAC range at the output, from mid-code (mV)", f"{-MID_CODE * step * 1e3:.4g} to {(MID_CODE - 1) * step * 1e3:+.4g}"],
            ["Output noise rms through the preamplifier's response (mV)", f"{noise_rms * 1e3:.4g}"],
        ]),
        "",
        "Results",
        "-------",
        "",
        table(["Figure", "Value"], [
            ["Final offset, mean (mV)", f"{mean * 1e3:.4g}"],
            ["Final offset, sigma (mV)", f"{sigma * 1e3:.4g}"],
            ["Final offset, 3 sigma about the mean (mV)", f"{3 * sigma * 1e3:.4g}"],
            ["Final offset, mean plus 3 sigma (mV)", f"{(abs(mean) + 3 * sigma) * 1e3:.4g}"],
            ["Final offset, worst of the draws (mV)", f"{worst * 1e3:.4g}"],
            [f"Draws beyond {LIMIT_MV:g} mV", f"{over}"],
            ["Draws pinned at code 0 or 63", f"{pinned}"],
            ["Codes reached", f"{used.min()} to {used.max()}"],
        ]),
        "",
        ".. image:: plots/calibration.png",
        "",
        f"Against the specification's {LIMIT_MV:g} mV, the worst draw ends at {worst * 1e3:.3g} mV and the mean plus "
        f"three sigma at {(abs(mean) + 3 * sigma) * 1e3:.3g} mV.",
    ]
    if over or pinned:
        runs.failures.append(f"{over} draws end beyond {LIMIT_MV:g} mV and {pinned} pin at an end of the code range")
    sys.exit(write_page(args.page, lines, runs))


if __name__ == "__main__":
    main()
