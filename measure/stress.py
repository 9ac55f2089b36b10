# Device stress of a held state

import argparse

from measure import print_figures, progress, run
from measure.chip_cal import device_stress
from measure.rawfile import read_transient


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.stress", description="Largest MOS and npn stress over a transient run.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--label", default="stress")
    args = parser.parse_args(argv)

    # Read the run
    plot = read_transient(args.raw)
    time = plot["time"]
    progress(f"{args.label}: {len(time)} points of {len(plot.variables)} variables to {time[-1] * 1e9:.1f} ns")

    # Scan the devices for overstress
    mos_vmax, npn_vce_max = device_stress(plot, args.deck, label=args.label)
    print_figures({"mos_vmax_v": mos_vmax, "npn_vce_max_v": npn_vce_max})


if __name__ == "__main__":
    run(main)
