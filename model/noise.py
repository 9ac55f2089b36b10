# Input noise spectrum

import dataclasses
import math

import numpy
from scipy.optimize import least_squares

from model import ModelError


@dataclasses.dataclass
class NoiseSpectrum:
    """Input-referred current noise S_i(f) = S0 + S2 f^2 + Sr / (1 + (f / fr)^2), in A^2/Hz.

    The last term is the replica's noise, which reaches the post-amplifier through ref_lpf.
    """

    white: float
    rising: float
    replica: float = 0.0
    replica_corner_hz: float = 10e6

    def density(self, frequency):
        frequency = numpy.asarray(frequency)
        return self.white + self.rising * frequency ** 2 + self.replica / (1 + (frequency / self.replica_corner_hz) ** 2)

    def power(self, fmin, fmax):
        """Noise power over fmin to fmax, in A^2."""
        if not 0 <= fmin < fmax:
            raise ModelError(f"band {fmin:.4g} to {fmax:.4g} Hz is empty")
        corner = self.replica_corner_hz
        return (self.white * (fmax - fmin) + self.rising * (fmax ** 3 - fmin ** 3) / 3
                + self.replica * corner * (math.atan(fmax / corner) - math.atan(fmin / corner)))

    def rms(self, fmin, fmax):
        """Rms density over fmin to fmax, in A/rtHz."""
        return math.sqrt(self.power(fmin, fmax) / (fmax - fmin))

    def to_dict(self):
        return dataclasses.asdict(self)


def fit_noise(frequency, density, fmin, fmax):
    """The spectrum nearest an amplitude density in A/rtHz over fmin to fmax, compared in logarithm."""
    frequency = numpy.asarray(frequency)
    band = (frequency >= fmin) & (frequency <= fmax)
    if band.sum() < 8:
        raise ModelError(f"{band.sum()} noise points between {fmin:.4g} and {fmax:.4g} Hz")
    power = numpy.asarray(density)[band] ** 2
    if numpy.any(power <= 0):
        raise ModelError("the input noise density is zero at some frequency")

    # Start from the least point, the highest and the lowest
    white = power.min()
    rising = max(power[-1] - white, 1e-3 * white) / frequency[band][-1] ** 2
    replica = max(power[0] - white, 1e-3 * white)

    def residual(x):
        return numpy.log(NoiseSpectrum(*numpy.exp(x)).density(frequency[band]) / power)

    start = numpy.log([white, rising, replica, 10e6])
    solution = least_squares(residual, start, bounds=(start - math.log(1e3), start + math.log(1e3)), max_nfev=4000)
    if not solution.success:
        raise ModelError(f"the noise fit did not converge: {solution.message}")
    return NoiseSpectrum(*numpy.exp(solution.x)), float(numpy.abs(residual(solution.x)).max())


def band_power(frequency, density, fmin, fmax):
    """Power of an amplitude density over fmin to fmax, by the trapezoid rule on the simulated points."""
    frequency = numpy.asarray(frequency)
    if not frequency[0] <= fmin < fmax <= frequency[-1]:
        raise ModelError(f"band {fmin:.4g} to {fmax:.4g} Hz is not inside the sweep")
    points = numpy.unique(numpy.concatenate([[fmin, fmax], frequency[(frequency > fmin) & (frequency < fmax)]]))
    power = numpy.interp(numpy.log(points), numpy.log(frequency), numpy.asarray(density) ** 2)
    return float(numpy.trapezoid(power, points))
