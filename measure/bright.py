# Bright light eye and stress

import argparse

import numpy

from measure import MeasureError, print_figures, progress, run
from measure.chip_cal import device_stress
from measure.eye import eye_figures
from measure.rawfile import read_transient


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.bright", description="Eye and device stress of the bright light PRBS7 run.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--outp", required=True)
    parser.add_argument("--outn", required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--delay", type=float, required=True)
    parser.add_argument("--repeats", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    level = parser.add_mutually_exclusive_group(required=True)
    level.add_argument("--high", type=float)
    level.add_argument("--high-node", help="a node whose voltage gives the '1' level in amperes, for a deck that sweeps it")
    parser.add_argument("--low", type=float, required=True)
    args = parser.parse_args(argv)

    # Read the run
    plot = read_transient(args.raw)
    time = plot["time"]
    progress(f"bright: {len(time)} points of {len(plot.variables)} variables to {time[-1] * 1e9:.1f} ns")

    # Take the '1' level from the deck where it sweeps it
    high = args.high
    if args.high_node is not None:
        level = plot.voltage(args.high_node)
        if numpy.ptp(level) > 1e-3 * abs(level).max():
            raise MeasureError(f"node {args.high_node} moves during the run, so it gives no '1' level")
        high = float(level[0])
        progress(f"bright: '1' level {high * 1e6:.4g} uA from node {args.high_node}")

    # Judge the differential output
    difference = plot.voltage(args.outp) - plot.voltage(args.outn)
    eye = eye_figures(time, difference, args.ui, args.delay, args.repeats, args.skip, high, args.low)

    # Scan the devices for overstress
    mos_vmax, npn_vce_max = device_stress(plot, args.deck, label="bright")

    print_figures({
        "eye_height_mv": eye["eye_height_mv"],
        "eye_width_ui": eye["eye_width_ui"],
        "zt_tran_kohm": eye["zt_tran_kohm"],
        "eye_height_0v_mv": eye["eye_height_0v_mv"],
        "eye_width_0v_ui": eye["eye_width_0v_ui"],
        "mos_vmax_v": mos_vmax,
        "npn_vce_max_v": npn_vce_max,
    })


if __name__ == "__main__":
    run(main)
