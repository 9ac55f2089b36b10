# Simulator output files

import math
import re
from pathlib import Path

import numpy

from measure import MeasureError, read_columns
from model import ModelError

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_table(path, columns):
    """Rows of exactly columns numbers from a wrdata file, as a 2-D array."""
    try:
        return read_columns(str(path), columns)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def check_sweep(path, scale, start, stop, per_decade):
    # Every point of a logarithmic sweep from start to stop, none missing at either end
    if len(scale) < 2 or abs(scale[0] / start - 1) > 1e-6:
        raise ModelError(f"{path}: the sweep does not start at {start:.6g}")
    if not stop * 10 ** (-1.5 / per_decade) < scale[-1] <= stop * (1 + 1e-6):
        raise ModelError(f"{path}: the sweep ends at {scale[-1]:.6g}, not at {stop:.6g}")
    step = (scale[-1] / scale[0]) ** (1 / (len(scale) - 1))
    if abs(per_decade * math.log10(step) - 1) > 0.05 or numpy.any(numpy.abs(scale[1:] / scale[:-1] / step - 1) > 1e-6):
        raise ModelError(f"{path}: the points are not a sweep of {per_decade} a decade")


def read_response(path, start, stop, per_decade):
    """Frequencies and complex values of one ac vector, written by wrdata."""
    table = read_table(path, 3)
    check_sweep(path, table[:, 0], start, stop, per_decade)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_spectrum(path, start, stop, per_decade):
    """Frequencies and values of one real noise vector, written by wrdata."""
    table = read_table(path, 2)
    check_sweep(path, table[:, 0], start, stop, per_decade)
    if numpy.any(table[:, 1] < 0):
        raise ModelError(f"{path}: a noise density is negative")
    return table[:, 0], table[:, 1]


def read_sweep(path, start, stop, step):
    """A dc sweep of one vector, written by wrdata, with every step present."""
    table = read_table(path, 2)
    count = int(round((stop - start) / step)) + 1
    expected = start + step * numpy.arange(count)
    if len(table) != count or numpy.any(numpy.abs(table[:, 0] - expected) > 0.01 * step):
        raise ModelError(f"{path}: {len(table)} points, not the {count} of the sweep from {start:.6g} to {stop:.6g}")
    return table[:, 0], table[:, 1]


def read_values(path, names):
    """The values that ngspice's print wrote as 'name = number', each of names required."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise ModelError(f"{path}: {match[1]} is not a number: {match[2][:40]}") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"{path} gives no {missing[0]}")
    result = {name: values[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise ModelError(f"{path} holds a value that is not finite")
    return result
