# Long PRBS records through the model

import math

import numpy
from scipy import signal

from model import ModelError

PRBS31 = (31, 28)
PRBS7 = (7, 6)


def prbs(order, tap, count):
    """count bits of b[n] = b[n - tap] xor b[n - order] from an all-ones seed (x^order + x^tap + 1)."""
    if not 0 < tap < order:
        raise ModelError(f"tap {tap} must lie between 0 and the order {order}")
    bits = numpy.ones(max(count, order), dtype=numpy.uint8)

    # Fill tap bits at a time, since no bit of a block depends on another bit of it
    for start in range(order, count, tap):
        stop = min(start + tap, count)
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - order:stop - order]
    return bits[:count]


def run_lengths(bits):
    """Lengths of the runs of equal bits, the first and last runs left out as they may be cut."""
    edges = numpy.nonzero(numpy.diff(bits.astype(numpy.int8)))[0]
    return numpy.diff(edges)


def nrz(bits, low, high, samples_per_bit, edge_samples):
    """A sampled NRZ waveform whose edges ramp over edge_samples samples."""
    wave = numpy.repeat(numpy.where(bits.astype(bool), high, low), samples_per_bit).astype(float)
    if edge_samples > 1:
        wave = numpy.convolve(wave, numpy.full(edge_samples, 1 / edge_samples))[:len(wave)]
    return wave


def filter_through(zeros, poles, gain, wave, sample_rate, initial=None):
    """A waveform through an s-domain transfer function, by its bilinear transform.

    The input is taken to hold initial (the waveform's first value if None) for ever before the record, so the
    filter starts settled there.
    """
    digital = signal.bilinear_zpk(zeros, poles, gain, sample_rate)
    sections = signal.zpk2sos(*digital)
    state = signal.sosfilt_zi(sections) * (wave[0] if initial is None else initial)
    output, _ = signal.sosfilt(sections, wave, zi=state)
    if not numpy.all(numpy.isfinite(output)):
        raise ModelError("the filtered record is not finite")
    return output


def with_high_pass(zeros, poles, gain, corner_hz):
    """Zeros, poles and gain in cascade with the rejection loop's high-pass, s / (s + 2 pi f_low)."""
    if not corner_hz > 0:
        raise ModelError(f"the high-pass corner must be above 0 Hz, not {corner_hz:g}")
    return numpy.append(zeros, 0.0), numpy.append(poles, -2 * math.pi * corner_hz), gain


def eye_levels(wave, bits, samples_per_bit, phase, skip, count):
    """Record values at one phase after the start of bits skip to count, ones and zeros apart."""
    used = numpy.arange(skip, count)
    values = wave[used * samples_per_bit + phase]
    chosen = bits[used].astype(bool)
    return values[chosen], values[~chosen]


def eye(wave, bits, samples_per_bit, skip, span_bits=2):
    """Vertical opening at the best phase, horizontal opening at the mid-level threshold, and ISI, of a noiseless record."""
    phases = numpy.arange(span_bits * samples_per_bit)
    count = min(len(bits), (len(wave) - phases[-1] - 1) // samples_per_bit + 1)
    if count - skip < 1000:
        raise ModelError(f"{count - skip} bits left to judge after skipping {skip}")

    # Scan the phases over span_bits unit intervals after each bit's start
    lowest_one, highest_zero, mean_one, mean_zero = [], [], [], []
    for phase in phases:
        ones, zeros = eye_levels(wave, bits, samples_per_bit, phase, skip, count)
        if len(ones) == 0 or len(zeros) == 0:
            raise ModelError("the record holds only one level")
        lowest_one.append(ones.min())
        highest_zero.append(zeros.max())
        mean_one.append(ones.mean())
        mean_zero.append(zeros.mean())
    lowest_one, highest_zero = numpy.array(lowest_one), numpy.array(highest_zero)
    height = lowest_one - highest_zero
    best = int(numpy.argmax(height))

    # Measure the width where both levels stay apart at the mid-level threshold
    threshold = 0.5 * (mean_one[best] + mean_zero[best])
    margin = numpy.minimum(lowest_one - threshold, threshold - highest_zero)
    width = open_width(margin, best, samples_per_bit, f"the eye is open at the end of the {span_bits} UI phase scan")

    # Measure the eye about 0 V, where a DC-coupled limiter decides
    margin_0v = numpy.minimum(lowest_one, -highest_zero)
    best_0v = int(numpy.argmax(margin_0v))
    width_0v = open_width(margin_0v, best_0v, samples_per_bit,
                          f"the eye about 0 V is open at the end of the {span_bits} UI phase scan")
    swing = mean_one[best] - mean_zero[best]
    return {"height": float(height[best]), "width_ui": float(width), "phase": best, "count": count, "threshold": float(threshold),
            "swing": float(swing), "isi": float(swing - height[best]), "height_0v": float(2 * margin_0v[best_0v]),
            "width_0v_ui": float(width_0v), "phase_0v": best_0v, "margin_0v": float(margin_0v[best_0v])}


def open_width(margin, best, samples_per_bit, message):
    """Span of positive margin around the best phase, in unit intervals, both edges interpolated."""
    if margin[best] <= 0:
        return 0.0
    left, right = best, best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(margin) - 1:
        raise ModelError(message)
    opens = left - margin[left] / (margin[left] - margin[left - 1])
    closes = right + margin[right] / (margin[right] - margin[right + 1])
    return (closes - opens) / samples_per_bit


def quality(ones, zeros):
    """Q factor of two sampled levels, (mean1 - mean0) / (sigma1 + sigma0)."""
    spread = numpy.std(ones) + numpy.std(zeros)
    if not spread > 0:
        raise ModelError("the levels do not spread, so Q is not defined")
    return float((numpy.mean(ones) - numpy.mean(zeros)) / spread)


def worst_quality(height, noise_rms):
    """Q factor at the eye's inner edges, half the opening over the noise rms."""
    if not noise_rms > 0:
        raise ModelError("the noise rms must be positive")
    return 0.5 * height / noise_rms


def bisect(function, low, high, steps=60):
    """The x in [low, high] where a monotonic function crosses zero, from steps halvings."""
    below, above = function(low), function(high)
    if below * above > 0:
        raise ModelError(f"no crossing between {low:g} and {high:g}: {below:+g} and {above:+g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value < 0) == (below < 0):
            low, below = middle, value
        else:
            high = middle
    return 0.5 * (low + high)
