# Measurement post scripts

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


def check_figures(figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")


def print_figures(figures):
    # Check every figure before printing any, so that a failed run prints none
    check_figures(figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def data_path(name):
    # Resolve a bench's file in its run folder, which signoff gives in SIGNOFF_DIR
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read_columns(name, count):
    """Rows of exactly count numbers from a wrdata file, as a 2-D array."""
    path = data_path(name)
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not numbers: {line.strip()[:60]}") from None
        if len(values) != count:
            raise MeasureError(f"{path} line {number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows of data")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run(main, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
