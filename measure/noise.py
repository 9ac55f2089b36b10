# Input-referred noise figure

import argparse
import math

import numpy

from measure import MeasureError, data_path, print_figures, progress, read_columns, run
from measure.netlist import Deck

PREFIX = "onoise_total"


def segment_power(f1, f2, s1, s2):
    # Integrate a power law between the points, which is exact for white, 1/f and f^2 parts
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def power_law_at(frequency, density, point):
    k = int(numpy.searchsorted(frequency, point, side="right")) - 1
    k = min(max(k, 0), len(frequency) - 2)
    f1, f2 = frequency[k], frequency[k + 1]
    s1, s2 = density[k], density[k + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (point - f1) / (f2 - f1)
    return s1 * (point / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))


def band_rms(frequency, spectrum, fmin, fmax):
    """Rms of an amplitude spectrum density over fmin to fmax."""
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if not frequency[0] <= fmin < fmax <= frequency[-1]:
        raise MeasureError(f"band {fmin:.4g} to {fmax:.4g} Hz is not inside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if numpy.any(spectrum < 0):
        raise MeasureError("the noise spectrum has a negative value")

    # Cut the sweep at the band edges, then integrate the squared density
    density = spectrum ** 2
    inside = (frequency > fmin) & (frequency < fmax)
    grid = numpy.concatenate(([fmin], frequency[inside], [fmax]))
    values = numpy.concatenate(([power_law_at(frequency, density, fmin)], density[inside], [power_law_at(frequency, density, fmax)]))
    power = sum(segment_power(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(len(grid) - 1))
    return math.sqrt(power / (fmax - fmin))


def read_parts(name):
    path = data_path(name)
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    parts = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, equals, value = line.rpartition(" = ")
        try:
            if not equals or not key.strip():
                raise ValueError
            parts[key.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: not 'name = number': {line.strip()[:60]}") from None
    total = parts.get(PREFIX)
    if total is None or not total > 0:
        raise MeasureError(f"{path} has no positive {PREFIX}")
    return parts


def group_by_instance(parts, instances):
    """Output noise entries of each leaf instance, by the rest of their names."""
    paths = {instance.path for instance in instances}
    groups = {}
    for key, value in parts.items():
        if not key.startswith(PREFIX + "_") or "." not in key:
            continue
        rest = key.split(".", 1)[1]
        parent, _, element = rest.rpartition(".")
        if parent in paths:
            groups.setdefault(parent, {})[element] = value
    return groups


def instance_power(entries):
    # Count each element's own total, whose name starts every one of its parts
    totals = [name for name in entries if not any(other != name and name.startswith(other) for other in entries)]
    return sum(entries[name] ** 2 for name in totals)


def check_parts(parts, deck_name, required):
    instances = Deck(deck_name).flatten()
    groups = group_by_instance(parts, instances)

    # Require noise from every instance of each named cell
    for cell in required:
        every = [instance for instance in instances if instance.cell == cell.lower()]
        if not every:
            raise MeasureError(f"the deck holds no instance of {cell}")

        # Leave out shorted dummies, whose two ends are one node and carry no current
        chosen = [instance.path for instance in every if len(set(instance.nodes[:2])) == 2]
        if len(chosen) < len(every):
            progress(f"noise: {len(every) - len(chosen)} {cell} instances with both ends on one node left out as dummies")
        if not chosen:
            raise MeasureError(f"every {cell} instance of the deck has both ends on one node")
        silent = [path for path in chosen if not any(value > 0 for value in groups.get(path, {}).values())]
        if silent:
            raise MeasureError(f"{len(silent)} of {len(chosen)} {cell} instances make no noise, first {silent[0]}")
        least = min(chosen, key=lambda path: instance_power(groups[path]))
        progress(f"noise: all {len(chosen)} {cell} instances make noise, least {least}")

    # Log the largest contributors over the whole sweep
    total = parts[PREFIX] ** 2
    ranked = sorted(groups, key=lambda path: instance_power(groups[path]), reverse=True)
    for path in ranked[:8]:
        progress(f"noise: {path} {100 * instance_power(groups[path]) / total:.1f}% of the output noise power over the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise", description="Rms input-referred noise current over a band.")
    parser.add_argument("--file", required=True)
    parser.add_argument("--parts", required=True)
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--require", action="append", default=[], help="a cell whose every instance must make noise")
    parser.add_argument("--fmin", type=float, default=10e6)
    parser.add_argument("--fmax", type=float, default=1.4e9)
    args = parser.parse_args(argv)

    table = read_columns(args.file, 2)
    in_rms = band_rms(table[:, 0], table[:, 1], args.fmin, args.fmax)
    progress(f"noise: {len(table)} points, {in_rms * 1e12:.3f} pA/rtHz rms over {args.fmin:.4g} to {args.fmax:.4g} Hz")

    check_parts(read_parts(args.parts), args.deck, args.require)
    print_figures({"in_pa": in_rms * 1e12})


if __name__ == "__main__":
    run(main)
