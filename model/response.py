# Frequency and step responses

import math

import numpy
import skrf
from scipy.optimize import least_squares
from scipy.special import erfc, erfcinv, log_ndtr

from model import ModelError

REFERENCE_HZ = 100e6


def grid(start=1e6, stop=20e9, points=1601):
    """Logarithmic frequency grid for evaluating the model."""
    return skrf.Frequency(start, stop, points, unit="hz", sweep_type="log")


def decibels(response):
    return 20 * numpy.log10(numpy.abs(response))


def reference_level(frequency, response, reference=REFERENCE_HZ):
    if not frequency[0] <= reference <= frequency[-1]:
        raise ModelError(f"the reference {reference:.4g} Hz lies outside {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(numpy.interp(math.log(reference), numpy.log(frequency), decibels(response)))


def bandwidth(frequency, response, reference=REFERENCE_HZ):
    """Frequency of the first fall through 3 dB below the level at the reference frequency, above that frequency."""
    frequency = numpy.asarray(frequency)
    level = decibels(response) - reference_level(frequency, response, reference) + 3

    # Take the first point at or below -3 dB from the reference on, and the point before it
    start = int(numpy.searchsorted(frequency, reference))
    below = numpy.nonzero(level[start:] <= 0)[0]
    if len(below) == 0:
        raise ModelError(f"the response does not fall 3 dB below its {reference:.4g} Hz level within the sweep")
    k = start + below[0] - 1
    share = level[k] / (level[k] - level[k + 1])
    return float(math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])))


def peaking(frequency, response, reference=REFERENCE_HZ):
    """Highest level above the level at the reference frequency, in dB."""
    return float(decibels(response).max() - reference_level(frequency, response, reference))


def rise_time(time, waveform):
    """10 to 90 percent rise of a step, from its first to its last value."""
    start, end = waveform[0], waveform[-1]
    if end == start:
        raise ModelError("the waveform does not move")
    share = (waveform - start) / (end - start)

    # Interpolate the first crossing of each level
    def crossing(level):
        above = numpy.nonzero(share >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise ModelError(f"the step does not cross {100 * level:.0f} percent inside the record")
        k = above[0]
        return time[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (time[k] - time[k - 1])

    return crossing(0.9) - crossing(0.1)


def high_pass(frequency, corner_hz):
    """The rejection loop's first-order high-pass, s / (s + 2 pi f_low)."""
    if not corner_hz > 0:
        raise ModelError(f"the high-pass corner must be above 0 Hz, not {corner_hz:g}")
    s = 1j * numpy.asarray(frequency, dtype=float)
    return s / (s + corner_hz)


def second_order(frequency, gain, natural_hz, quality):
    s = 1j * numpy.asarray(frequency) / natural_hz
    return gain / (1 + s / quality + s ** 2)


def fit_second_order(frequency, response):
    """Gain, natural frequency and Q of the two-pole low-pass nearest a response."""
    frequency = numpy.asarray(frequency)
    start = [abs(response[0]), bandwidth(frequency, response, frequency[0]), 0.7]

    def residual(x):
        error = numpy.log(second_order(frequency, *numpy.exp(x)) / response)
        return numpy.concatenate([error.real, error.imag])

    solution = least_squares(residual, numpy.log(start), max_nfev=2000)
    if not solution.success:
        raise ModelError(f"the two-pole fit did not converge: {solution.message}")
    return tuple(float(value) for value in numpy.exp(solution.x))


def pole_quality(pole):
    """Q of a complex pole pair from one of its poles."""
    return float(abs(pole) / (-2 * pole.real))


def ber(quality):
    """Bit error ratio of a Gaussian eye with Q factor quality."""
    return 0.5 * erfc(quality / math.sqrt(2))


def log10_ber(quality):
    """Decimal logarithm of ber(quality), which stays finite where the ratio itself underflows."""
    return float(log_ndtr(-quality) / math.log(10))


def quality_for_ber(ratio):
    return math.sqrt(2) * float(erfcinv(2 * ratio))
