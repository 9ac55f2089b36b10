# Output return loss

import argparse

import numpy
import skrf

from measure import MeasureError, print_figures, progress, read_columns, run


def return_loss(frequency, impedance, fmax, z0):
    """Least return loss in dB from the first frequency up to fmax."""
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if not frequency[0] < fmax <= frequency[-1]:
        raise MeasureError(f"fmax {fmax:.4g} Hz is not inside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # Convert to S22 against the load as reference
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=impedance.reshape(-1, 1, 1), z0=z0)
    loss = -network.s_db[:, 0, 0]

    # Take the points in the band and the value at its edge
    inside = frequency <= fmax
    edge = numpy.interp(numpy.log(fmax), numpy.log(frequency), loss)
    candidates = numpy.append(loss[inside], edge)
    worst = int(numpy.argmin(candidates))
    where = frequency[inside][worst] if worst < inside.sum() else fmax
    progress(f"return_loss: least {candidates[worst]:.3f} dB at {where / 1e9:.4g} GHz, {inside.sum()} points up to {fmax / 1e9:.4g} GHz")
    return float(candidates[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.return_loss", description="Output return loss from a differential output impedance.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--fmax", type=float, required=True)
    parser.add_argument("--z0", type=float, default=100.0, help="port reference, the differential load")
    args = parser.parse_args(argv)
    if args.z0 <= 0:
        raise MeasureError("the port reference must be positive")

    table = read_columns(args.file, 3)
    impedance = table[:, 1] + 1j * table[:, 2]
    print_figures({"rl_db": return_loss(table[:, 0], impedance, args.fmax, args.z0)})


if __name__ == "__main__":
    run(main)
