# PRBS31 record through the model

import argparse
import math
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ModelError  # noqa: E402
from model.chain import CPD  # noqa: E402
from model.link import (PRBS31, eye, eye_levels, filter_through, nrz, prbs, quality, with_high_pass,  # noqa: E402
                        worst_quality)
from model.response import ber, log10_ber  # noqa: E402
from scripts.model_runs import LoopRuns, page_opening, progress, write_page  # noqa: E402
from scripts.spicerun import table  # noqa: E402

UI = 400e-12
SAMPLES_PER_BIT = 20
EDGE = 40e-12
HIGH = 20e-6
LOW = 0.0
SKIP_BITS = 64
AVERAGE = 0.5 * (LOW + HIGH)
LONGEST_RUN = 31


def noiseless_record(front_end, count, low, high, loop_corner_hz=None):
    """The bits of a PRBS31 record and the model's output for them, sampled SAMPLES_PER_BIT times a bit.

    With loop_corner_hz the rejection loop's high-pass is in place, settled at the record's average light.
    """
    bits = prbs(*PRBS31, count)
    wave = nrz(bits, low, high, SAMPLES_PER_BIT, round(EDGE / UI * SAMPLES_PER_BIT))
    zeros_poles_gain = front_end.zeros_poles_gain(CPD)
    if loop_corner_hz is None:
        return bits, filter_through(*zeros_poles_gain, wave, SAMPLES_PER_BIT / UI)
    looped = with_high_pass(*zeros_poles_gain, loop_corner_hz)
    return bits, filter_through(*looped, wave, SAMPLES_PER_BIT / UI, initial=0.5 * (low + high))


def run_droop(corner_hz, bits=LONGEST_RUN):
    """Share of a level lost over a run of equal bits through the first-order high-pass."""
    return 1 - math.exp(-2 * math.pi * corner_hz * bits * UI)


def prbs_record(front_end, noise_rms, count, seed, loop_corner_hz=None):
    """Eye of a PRBS31 record through the model, without noise and with Gaussian noise of noise_rms.

    Without the loop the bits are decided at the mid-level threshold of the noiseless eye, and with it at 0 V.
    """
    started = time.time()
    bits, output = noiseless_record(front_end, count, LOW, HIGH, loop_corner_hz)
    clean = eye(output, bits, SAMPLES_PER_BIT, SKIP_BITS)
    progress(f"prbs: {count} bits filtered and judged in {time.time() - started:.1f} s, "
             f"height {clean['height'] * 1e3:.3f} mV, width {clean['width_ui']:.3f} UI, "
             f"about 0 V {clean['height_0v'] * 1e3:.3f} mV" + ("" if loop_corner_hz is None else
                                                            f", loop corner {loop_corner_hz / 1e3:.4g} kHz"))
    looped = loop_corner_hz is not None
    phase = clean["phase_0v"] if looped else clean["phase"]
    threshold = 0.0 if looped else clean["threshold"]

    # Add the noise at the best phase and decide every bit at the threshold
    ones, zeros = eye_levels(output, bits, SAMPLES_PER_BIT, phase, SKIP_BITS, clean["count"])
    generator = numpy.random.default_rng(seed)
    ones = ones + generator.normal(0.0, noise_rms, len(ones))
    zeros = zeros + generator.normal(0.0, noise_rms, len(zeros))
    errors = int(numpy.sum(ones <= threshold) + numpy.sum(zeros >= threshold))
    centre = quality(ones, zeros)
    edge = worst_quality(clean["height_0v"] if looped else clean["height"], noise_rms)
    result = {"clean": clean, "judged": len(ones) + len(zeros), "errors": errors, "quality": centre, "ber": ber(centre),
              "log10_ber": log10_ber(centre), "worst_quality": edge, "worst_log10_ber": log10_ber(edge),
              "threshold": threshold}

    # Take the wander as what the loop removes, sampled at the decision phase
    if looped:
        _, plain = noiseless_record(front_end, count, LOW, HIGH)
        used = numpy.arange(SKIP_BITS, clean["count"]) * SAMPLES_PER_BIT + phase
        wander = plain[used] - output[used]
        result["wander_ptp"] = float(numpy.ptp(wander))
        result["wander_away"] = float(numpy.max(numpy.abs(wander - wander.mean())))
    return result


def ratio_text(logarithm):
    if logarithm < -300:
        return f"10^{logarithm:.0f}"
    return f"{10 ** logarithm:.3g}"


def page(runs, corner, record, plain, looped, count, seed, started, loop_corner_hz):
    figures = record["figures"]
    model_rows = [
        ["Bandwidth, model (GHz)", f"{figures['bw_model_ghz']:.4g}"],
        ["Bandwidth of the analog top on transistors, extracted core (GHz)", f"{figures['bw_tran_ghz']:.4g}"],
        ["Transimpedance at 100 MHz (dBOhm)", f"{figures['zt_model_dbohm']:.4g}"],
        ["Input noise, rms over 10 MHz to 1.4 GHz (pA/rtHz)", f"{figures['in_pa']:.4g}"],
        ["Output noise, rms over 1 MHz to 20 GHz (mV)", f"{record['noise']['output_rms_v'] * 1e3:.4g}"],
        [f"Rejection loop corner at {AVERAGE * 1e6:g} uA of light, ac_bright on the schematic with the extracted core (kHz)",
         "failure" if loop_corner_hz is None else f"{loop_corner_hz / 1e3:.4g}"],
        [f"Droop of the high-pass over a run of {LONGEST_RUN} equal bits (percent)",
         "failure" if loop_corner_hz is None else f"{100 * run_droop(loop_corner_hz):.3g}"],
    ]

    def column(result, name, scale=1e3, digits=4):
        if result is None:
            return "failure"
        found = result.get(name, result["clean"].get(name))
        return "" if found is None else f"{found * scale:.{digits}g}"

    def both(name, scale=1e3, digits=4):
        return [column(plain, name, scale, digits), column(looped, name, scale, digits)]

    def ratios(name):
        return [ratio_text(result[name]) if result is not None else "failure" for result in (plain, looped)]

    rows = [
        ["Vertical opening without noise (mV)", *both("height")],
        ["Horizontal opening without noise (UI)", *both("width_ui", 1)],
        ["Vertical opening about 0 V without noise (mV)", *both("height_0v")],
        ["Horizontal opening about 0 V without noise (UI)", *both("width_0v_ui", 1)],
        ["Mean swing (mV)", *both("swing")],
        ["ISI (mV)", *both("isi")],
        ["Baseline wander at the decision phase, peak to peak (mV)", "", column(looped, "wander_ptp")],
        ["Largest baseline excursion from its mean (mV)", "", column(looped, "wander_away")],
        ["Decision threshold (mV)", *both("threshold")],
        ["Noise rms (mV)", *[f"{record['noise']['output_rms_v'] * 1e3:.4g}"] * 2],
        ["Q at the eye centre", *both("quality", 1)],
        ["Estimated bit error ratio at the eye centre", *ratios("log10_ber")],
        ["Q at the inner edges of the noiseless eye, at the threshold", *both("worst_quality", 1)],
        ["Estimated bit error ratio at those edges", *ratios("worst_log10_ber")],
        ["Bits judged", *both("judged", 1, 12)],
        ["Bit errors in the noisy record", *both("errors", 1, 12)],
    ]
    lines = page_opening("PRBS record", "prbs-record", runs, started) + runs.loop_lines() + [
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
        "The record runs twice. Without the rejection loop the front end is DC-coupled, and the bits are decided at the "
        "mid-level threshold of the noiseless eye. With the loop the transimpedance is in cascade with its first-order "
        "high-pass s / (s + 2 pi f_low), whose corner is ac_bright's f_low at the record's average light of "
        f"{AVERAGE * 1e6:g} uA. The high-pass starts settled at that average, as chip_bright's operating point leaves "
        "the loop, so the output is centred on 0 V and the bits are decided there. The loop's own offset is left out. "
        "Long runs of equal bits then droop toward 0 V, and the baseline wanders with the pattern's running disparity.",
        "",
        table(["Model at " + corner, "Value"], model_rows),
        "",
        "Results",
        "-------",
        "",
        "The vertical opening is the least '1' less the greatest '0' at the best phase of the noiseless record, and the "
        "horizontal opening the share of the unit interval over which they stay apart at the mid-level threshold. "
        "The opening about 0 V is twice the smaller of the least '1' and minus the greatest '0' at its best phase, and "
        "the share of the unit interval over which every '1' stays above 0 V and every '0' below it (negative or zero "
        "when shut). The ISI is the mean swing less the vertical opening. The baseline wander is the part of the output "
        "that the high-pass removes, sampled at the decision phase. Q at the eye centre is the mean swing over the sum "
        "of the two levels' standard deviations with the noise added, and the bit error ratio is 0.5 erfc(Q / sqrt 2). "
        "The edge Q takes half the noiseless opening at the decision threshold, which holds the worst ISI, over the "
        "noise rms.",
        "",
        table(["Figure", "Without the loop", "With the loop"], rows),
    ]
    if plain is not None and looped is not None:
        penalty = plain["clean"]["height"] - looped["clean"]["height_0v"]
        lines += ["", f"Deciding at 0 V with the loop in place costs {penalty * 1e3:.3g} mV of the {plain['clean']['height'] * 1e3:.4g} mV "
                  "vertical opening that the DC-coupled record gives at its mid-level threshold."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a long PRBS31 record through the model, without and with the rejection loop.")
    parser.add_argument("--corner", default="ss_hot", help="the slowest and noisiest corner")
    parser.add_argument("--bits", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--page", default="doc/prbs_record.rst")
    parser.add_argument("--out", default="build/records/prbs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time in the model bench")
    args = parser.parse_args(argv)
    started = time.time()

    runs = LoopRuns(args.out, args.jobs)
    folder = runs.model(args.corner)
    loaded = runs.record(folder, args.corner)
    loop_corner_hz = runs.loop_corner(args.corner, AVERAGE)
    lines = []
    if loaded is not None:
        record, front_end = loaded
        noise_rms = record["noise"]["output_rms_v"] if "noise" in record else None
        plain = looped = None
        try:
            plain = prbs_record(front_end, noise_rms, args.bits, args.seed)
        except (ModelError, KeyError, TypeError) as error:
            runs.failures.append(f"the record without the loop at {args.corner} failed: {error}")
        if loop_corner_hz is not None:
            try:
                looped = prbs_record(front_end, noise_rms, args.bits, args.seed, loop_corner_hz)
            except (ModelError, KeyError, TypeError) as error:
                runs.failures.append(f"the record with the loop at {args.corner} failed: {error}")
        try:
            lines = page(runs, args.corner, record, plain, looped, args.bits, args.seed, started, loop_corner_hz)
        except KeyError as error:
            runs.failures.append(f"the model record at {args.corner} lacks {error}")
    if not lines:
        lines = page_opening("PRBS record", "prbs-record", runs, started) + runs.loop_lines() + ["", "The record did not run."]
    sys.exit(write_page(args.page, lines, runs))


if __name__ == "__main__":
    main()
