# Post-amplifier and output stage

import dataclasses
import math

import numpy
from scipy.optimize import least_squares

from model import ModelError

# The npn's self-heating (VBIC thermal node, about 5 ns) moves the gain by a few percent near 30 MHz.
THERMAL_START = (25e6, 26e6)


@dataclasses.dataclass
class Amplifier:
    """Gain with a slow thermal doublet and real poles."""

    gain: float
    thermal_zero_hz: float
    thermal_pole_hz: float
    poles_hz: list

    def response(self, frequency):
        s = 2j * numpy.pi * numpy.asarray(frequency)
        result = self.gain * (1 + s / (2 * math.pi * self.thermal_zero_hz)) / (1 + s / (2 * math.pi * self.thermal_pole_hz))
        for pole in self.poles_hz:
            result = result / (1 + s / (2 * math.pi * pole))
        return result

    def zeros_poles_gain(self):
        """Zeros and poles in rad/s, and the gain, of the response."""
        zero = 2 * math.pi * self.thermal_zero_hz
        poles = [2 * math.pi * self.thermal_pole_hz] + [2 * math.pi * pole for pole in self.poles_hz]
        return numpy.array([-zero]), -numpy.array(poles), self.gain / zero * numpy.prod(poles)

    @property
    def fast_gain(self):
        """Gain above the thermal doublet."""
        return self.gain * self.thermal_pole_hz / self.thermal_zero_hz

    def to_dict(self):
        return dataclasses.asdict(self)


def fit_amplifier(frequency, measured, poles_hz):
    """Amplifier with as many poles as poles_hz gives starting values for, nearest the measured response."""
    frequency = numpy.asarray(frequency)
    start = numpy.log([abs(measured[0]), *THERMAL_START, *poles_hz])

    def amplifier(x):
        values = numpy.exp(x)
        return Amplifier(values[0], values[1], values[2], sorted(values[3:]))

    def residual(x):
        error = numpy.log(amplifier(x).response(frequency) / measured)
        return numpy.concatenate([error.real, error.imag])

    solution = least_squares(residual, start, bounds=(start - math.log(100), start + math.log(100)), max_nfev=4000)
    if not solution.success:
        raise ModelError(f"the amplifier fit did not converge: {solution.message}")
    return amplifier(solution.x), float(numpy.abs(residual(solution.x)).max())
