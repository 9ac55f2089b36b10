# Measurement post scripts

import math
import sys


class MeasureError(Exception):
    pass


def print_figures(figures):
    # Check every figure before printing any, so that a failed run prints none
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run(main, argv=None):
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
