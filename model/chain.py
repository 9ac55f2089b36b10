# Front end from its fitted blocks

import dataclasses
import json
from pathlib import Path

import numpy

from model import ModelError
from model.amplifier import Amplifier
from model.noise import NoiseSpectrum
from model.stage import Stage

CPD = 600e-15


@dataclasses.dataclass
class FrontEnd:
    """Stage, post-amplifier and output stage in cascade, each fitted on its own."""

    stage: Stage
    postamp: Amplifier
    outbuf: Amplifier
    noise: NoiseSpectrum = None

    def transimpedance(self, frequency, cpd=CPD):
        """Differential output voltage per photocurrent, in ohm."""
        return self.stage.transimpedance(frequency, cpd) * self.postamp.response(frequency) * self.outbuf.response(frequency)

    def zeros_poles_gain(self, cpd=CPD):
        """Zeros and poles in rad/s, and the gain, of the whole transimpedance."""
        parts = [self.stage.zeros_poles_gain(cpd), self.postamp.zeros_poles_gain(), self.outbuf.zeros_poles_gain()]
        zeros = numpy.concatenate([part[0] for part in parts])
        poles = numpy.concatenate([part[1] for part in parts])
        return zeros, poles, float(numpy.real(numpy.prod([part[2] for part in parts])))

    def dc_transimpedance(self, cpd=CPD):
        return float(abs(self.transimpedance([0.0], cpd)[0]))


def load(path):
    """The record that the model bench wrote, and the front end that it describes."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    try:
        front_end = FrontEnd(Stage(**record["stage"]), Amplifier(**record["postamp"]), Amplifier(**record["outbuf"]),
                             NoiseSpectrum(**record["noise"]["spectrum"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path} lacks a part of the model: {error}") from None
    return record, front_end


def jsonable(value):
    if isinstance(value, dict):
        return {key: jsonable(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, numpy.ndarray)):
        return [jsonable(item) for item in value]
    if isinstance(value, (numpy.floating, numpy.integer)):
        return value.item()
    return value
