# Shunt-feedback gain stage

import dataclasses
import math

import numpy
from numpy.polynomial import Polynomial
from scipy.optimize import least_squares

from model import ModelError

BOND_RESISTANCE = 10.0

# Starting values near the design's own sizes
START = {"gm": 0.09, "load_resistance": 400.0, "load_inductance": 12e-9, "output_capacitance": 200e-15,
         "feedback_resistance": 1800.0, "feedback_capacitance": 10e-15, "input_capacitance": 150e-15,
         "input_resistance": 5000.0}


def roots(polynomial, scale=1e10):
    # Find the roots in s / scale, since the coefficients in s span some fifty decades
    coefficients = polynomial.coef * scale ** numpy.arange(len(polynomial.coef))
    return Polynomial(coefficients).roots() * scale


@dataclasses.dataclass
class Stage:
    """Q1 with the enhanced load and the feedback resistor, fed by the photodiode through its bond.

    The load presents R in series with Leff = Ls (1 + gmp R), where R is Mp's ro with Rd across it
    and gmp is Mp's own transconductance. Cout holds every capacitance at the output, Cf the one
    across Rf (Cbc of Q1 among it), and Rin the base's rpi with Rb.
    """

    gm: float
    load_resistance: float
    load_inductance: float
    output_capacitance: float
    feedback_resistance: float
    feedback_capacitance: float
    input_capacitance: float
    input_resistance: float
    bond_resistance: float = BOND_RESISTANCE

    @property
    def open_loop_gain(self):
        return self.gm * self.load_resistance

    @property
    def output_pole_hz(self):
        return 1 / (2 * math.pi * self.load_resistance * self.output_capacitance)

    @property
    def coil_zero_hz(self):
        return self.load_resistance / (2 * math.pi * self.load_inductance)

    def admittances(self, s, cpd):
        feedback = 1 / self.feedback_resistance + s * self.feedback_capacitance
        photodiode = s * cpd / (1 + s * self.bond_resistance * cpd)
        base = 1 / self.input_resistance + s * self.input_capacitance + photodiode
        output = 1 / (self.load_resistance + s * self.load_inductance) + s * self.output_capacitance
        return feedback, base, output

    def transimpedance(self, frequency, cpd):
        """Output voltage per photocurrent drawn from the input, as the benches' ipd draws it."""
        s = 2j * numpy.pi * numpy.asarray(frequency)
        feedback, base, output = self.admittances(s, cpd)
        determinant = base * output + feedback * (base + output + self.gm)
        return (self.gm - feedback) / determinant / (1 + s * self.bond_resistance * cpd)

    def output_impedance(self, frequency, cpd):
        s = 2j * numpy.pi * numpy.asarray(frequency)
        feedback, base, output = self.admittances(s, cpd)
        determinant = base * output + feedback * (base + output + self.gm)
        return (base + feedback) / determinant

    def polynomials(self, cpd):
        """Numerator and denominator of the transimpedance in s, from the nodal equations cleared of fractions."""
        load = Polynomial([self.load_resistance, self.load_inductance])
        bond = Polynomial([1, self.bond_resistance * cpd])
        feedback = Polynomial([1 / self.feedback_resistance, self.feedback_capacitance])
        base = Polynomial([1 / self.input_resistance, self.input_capacitance]) * bond + Polynomial([0, cpd])
        output = 1 + Polynomial([0, self.output_capacitance]) * load
        determinant = base * output + feedback * (base * load + output * bond + self.gm * load * bond)
        return (self.gm - feedback) * load, determinant

    def zeros_poles_gain(self, cpd):
        """Zeros and poles in rad/s, and the gain, of the transimpedance."""
        numerator, denominator = self.polynomials(cpd)
        return roots(numerator), roots(denominator), numerator.coef[-1] / denominator.coef[-1]

    def poles(self, cpd):
        return roots(self.polynomials(cpd)[1])

    def dominant_pair(self, cpd):
        """The complex pole pair nearest the origin, or the two lowest real poles."""
        poles = sorted(self.poles(cpd), key=abs)
        complex_poles = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
        return complex_poles[0] if complex_poles else poles[0]

    def to_dict(self):
        return dataclasses.asdict(self)


def fit_stage(frequency, responses, output_impedance=None, fmax=10e9):
    """Stage parameters that match its transimpedance at each photodiode capacitance, and its output impedance.

    responses maps Cpd to a complex transimpedance, and output_impedance is (Cpd, impedance).
    """
    frequency = numpy.asarray(frequency)
    band = frequency <= fmax
    names = list(START)

    def stage(x):
        return Stage(**dict(zip(names, numpy.exp(x))))

    # Compare logarithms, so that magnitude and phase weigh alike at every level
    def residual(x):
        model = stage(x)
        errors = [numpy.log(model.transimpedance(frequency[band], cpd) / measured[band]) for cpd, measured in responses.items()]
        if output_impedance is not None:
            cpd, measured = output_impedance
            errors.append(numpy.log(model.output_impedance(frequency[band], cpd) / measured[band]))
        error = numpy.concatenate(errors)
        return numpy.concatenate([error.real, error.imag])

    start = numpy.log([START[name] for name in names])
    solution = least_squares(residual, start, bounds=(start - math.log(50), start + math.log(50)), max_nfev=4000)
    if not solution.success:
        raise ModelError(f"the stage fit did not converge: {solution.message}")
    worst = float(numpy.abs(residual(solution.x)).max())
    return stage(solution.x), worst
