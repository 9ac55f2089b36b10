# Eye and trim plots

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from measure import read_columns
from measure.prbs import PATTERN_LENGTH
from measure.rawfile import read_transient

UI = 400e-12
DELAY = 5e-9


def plot_eye(folder, out, title="PRBS7 eye, 20 uA, 2.5 Gb/s, tt, schematic"):
    table = read_columns(os.path.join(folder, "eye.txt"), 2)
    time, vdiff = table[:, 0], table[:, 1] * 1e3

    # Fold the settled patterns over two unit intervals
    keep = time >= DELAY + PATTERN_LENGTH * UI
    phase = numpy.mod(time[keep] - DELAY, 2 * UI) / UI
    trace = vdiff[keep]
    breaks = numpy.flatnonzero(numpy.diff(phase) < 0) + 1

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for piece_phase, piece_trace in zip(numpy.split(phase, breaks), numpy.split(trace, breaks)):
        axes.plot(piece_phase, piece_trace, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plot_main: wrote {out}")


def plot_trim(folder, out, title="Power-up offset trim, tt, schematic"):
    plot = read_transient(os.path.join(folder, "trim.raw"))
    time = plot["time"] * 1e6
    offset = (plot.voltage("outp") - plot.voltage("outn")) * 1e3

    # Read the code inside the product top
    code = numpy.zeros_like(time)
    for bit in range(6):
        level = plot.voltage(f"xdut.d{bit}")
        code += (level > 0.5 * level.max()) * 2 ** bit

    # Show the offset and the code on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    window = time >= 0.1
    top.plot(time[window], offset[window], color="tab:blue", linewidth=0.8)
    top.set_ylabel("outp - outn (mV)")
    top.set_ylim(-40, 40)
    top.grid(alpha=0.3)
    top.set_title(title)
    bottom.step(time[window], code[window], where="post", color="tab:red", linewidth=0.8)
    bottom.plot(time[window], plot.voltage("cal_done")[window] * 40, color="tab:green", linewidth=0.8, label="cal_done")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2, 66)
    bottom.legend(loc="lower right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"plot_main: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Plot the typical eye and trim runs.")
    parser.add_argument("--eye", required=True, help="run folder of chip_eye")
    parser.add_argument("--cal", required=True, help="run folder of chip_cal")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    plot_eye(args.eye, os.path.join(args.out, "eye_tt.png"))
    plot_trim(args.cal, os.path.join(args.out, "trim_tt.png"))


if __name__ == "__main__":
    main()
