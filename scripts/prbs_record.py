# PRBS31 record through the model

import argparse
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ModelError  # noqa: E402
from model.chain import CPD  # noqa: E402
from model.link import PRBS31, eye, eye_levels, filter_through, nrz, prbs, quality, worst_quality  # noqa: E402
from model.response import ber, log10_ber  # noqa: E402
from scripts.model_runs import Runs, page_opening, progress, write_page  # noqa: E402
from scripts.spicerun import table  # noqa: E402

UI = 400e-12
SAMPLES_PER_BIT = 20
EDGE = 40e-12
HIGH = 20e-6
LOW = 0.0
SKIP_BITS = 64


def noiseless_record(front_end, count, low, high):
    """The bits of a PRBS31 record and the model's output for them, sampled SAMPLES_PER_BIT times a bit."""
    bits = prbs(*PRBS31, count)
    wave = nrz(bits, low, high, SAMPLES_PER_BIT, round(EDGE / UI * SAMPLES_PER_BIT))
    return bits, filter_through(*front_end.zeros_poles_gain(CPD), wave, SAMPLES_PER_BIT / UI)


def prbs_record(front_end, noise_rms, count, seed):
    """Eye of a PRBS31 record through the model, without noise and with Gaussian noise of noise_rms."""
    started = time.time()
    bits, output = noiseless_record(front_end, count, LOW, HIGH)
    clean = eye(output, bits, SAMPLES_PER_BIT, SKIP_BITS)
    progress(f"prbs: {count} bits filtered and judged in {time.time() - started:.1f} s, "
             f"height {clean['height'] * 1e3:.3f} mV, width {clean['width_ui']:.3f} UI")

    # Add the noise at the best phase and decide every bit at the threshold
    ones, zeros = eye_levels(output, bits, SAMPLES_PER_BIT, clean["phase"], SKIP_BITS, clean["count"])
    generator = numpy.random.default_rng(seed)
    ones = ones + generator.normal(0.0, noise_rms, len(ones))
    zeros = zeros + generator.normal(0.0, noise_rms, len(zeros))
    errors = int(numpy.sum(ones <= clean["threshold"]) + numpy.sum(zeros >= clean["threshold"]))
    centre = quality(ones, zeros)
    edge = worst_quality(clean["height"], noise_rms)
    return {"clean": clean, "judged": len(ones) + len(zeros), "errors": errors, "quality": centre, "ber": ber(centre),
            "log10_ber": log10_ber(centre), "worst_quality": edge, "worst_log10_ber": log10_ber(edge)}


def ratio_text(logarithm):
    if logarithm < -300:
        return f"10^{logarithm:.0f}"
    return f"{10 ** logarithm:.3g}"


def page(runs, corner, record, result, count, seed, started):
    clean = result["clean"]
    figures = record["figures"]
    lines = page_opening("PRBS record", "prbs-record", runs, started) + [
        "",
        "Record",
        "------",
        "",
        f"The record is {count} bits of PRBS31 (x^31 + x^28 + 1, all-ones seed) at {1e-9 / UI:.1f} Gb/s, "
        f"{(HIGH - LOW) * 1e6:.0f} uA peak-to-peak from {LOW * 1e6:.0f} uA, with {EDGE * 1e12:.0f} ps edges as in the "
        f"chip_eye bench. It passes through the model's transimpedance at {corner} with a {CPD * 1e15:.0f} fF photodiode, "
        f"sampled {SAMPLES_PER_BIT} times a bit and filtered by the bilinear transform of the fitted poles and zeros "
        f"(scipy.signal). The first {SKIP_BITS} bits are not judged. Gaussian noise of the output rms that .noise gives "
        f"over 1 MHz to 20 GHz is added at the best sampling phase, drawn with seed {seed}.",
        "",
        table(["Model at " + corner, "Value"], [
            ["Bandwidth, model (GHz)", f"{figures['bw_model_ghz']:.4g}"],
            ["Bandwidth of the analog top on transistors, extracted core (GHz)", f"{figures['bw_tran_ghz']:.4g}"],
            ["Transimpedance at 100 MHz (dBOhm)", f"{figures['zt_model_dbohm']:.4g}"],
            ["Input noise, rms over 10 MHz to 1.4 GHz (pA/rtHz)", f"{figures['in_pa']:.4g}"],
            ["Output noise, rms over 1 MHz to 20 GHz (mV)", f"{record['noise']['output_rms_v'] * 1e3:.4g}"],
        ]),
        "",
        "Results",
        "-------",
        "",
        "The vertical opening is the least '1' less the greatest '0' at the best phase of the noiseless record, and the "
        "horizontal opening the share of the unit interval over which they stay apart at the mid-level threshold. "
        "The ISI is the mean swing less the vertical opening. Q at the eye centre is the mean swing over the sum of "
        "the two levels' standard deviations with the noise added, and the bit error ratio is 0.5 erfc(Q / sqrt 2). "
        "The edge Q takes half the noiseless opening, which holds the worst ISI, over the noise rms.",
        "",
        table(["Figure", "Value"], [
            ["Vertical opening without noise (mV)", f"{clean['height'] * 1e3:.4g}"],
            ["Horizontal opening without noise (UI)", f"{clean['width_ui']:.4g}"],
            ["Mean swing (mV)", f"{clean['swing'] * 1e3:.4g}"],
            ["ISI (mV)", f"{clean['isi'] * 1e3:.4g}"],
            ["Noise rms (mV)", f"{record['noise']['output_rms_v'] * 1e3:.4g}"],
            ["Q at the eye centre", f"{result['quality']:.4g}"],
            ["Estimated bit error ratio at the eye centre", ratio_text(result["log10_ber"])],
            ["Q at the inner edges of the noiseless eye", f"{result['worst_quality']:.4g}"],
            ["Estimated bit error ratio at those edges", ratio_text(result["worst_log10_ber"])],
            ["Bits judged", f"{result['judged']}"],
            ["Bit errors in the noisy record", f"{result['errors']}"],
        ]),
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a long PRBS31 record through the model.")
    parser.add_argument("--corner", default="ss_hot", help="the slowest and noisiest corner")
    parser.add_argument("--bits", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--page", default="doc/prbs_record.rst")
    parser.add_argument("--out", default="build/records/prbs")
    args = parser.parse_args(argv)
    started = time.time()

    runs = Runs(args.out)
    folder = runs.model(args.corner)
    loaded = runs.record(folder, args.corner)
    lines = []
    if loaded is not None:
        record, front_end = loaded
        try:
            result = prbs_record(front_end, record["noise"]["output_rms_v"], args.bits, args.seed)
            lines = page(runs, args.corner, record, result, args.bits, args.seed, started)
        except (ModelError, KeyError) as error:
            runs.failures.append(f"the record at {args.corner} failed: {error}")
    if not lines:
        lines = page_opening("PRBS record", "prbs-record", runs, started) + ["", "The record did not run."]
    sys.exit(write_page(args.page, lines, runs))


if __name__ == "__main__":
    main()
