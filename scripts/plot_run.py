#!/usr/bin/env python3
"""VOUT and the switch code of one loop run, from the bench's wrdata file, as a PNG."""
import argparse
import sys
from pathlib import Path

import numpy as np

BITS = 8


def read_run(path):
    """Time, VOUT and the eight code bit voltages, as wrdata writes them in pairs of columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (BITS + 1) or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * (BITS + 1)} columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    time = data[:, 0]
    vout = data[:, 1]
    bits = data[:, 3::2]
    return time, vout, bits


def decode(bits, threshold):
    """Code as an integer: bit k is high when its voltage is above the threshold."""
    weights = 2 ** np.arange(BITS)
    return (bits > threshold).astype(int) @ weights


def codes_per_cycle(time, code, start, stop, period=100e-9, phase=95e-9):
    """The code late in each clock cycle between start and stop, after the controller has moved it."""
    samples = np.arange(np.floor(start / period) * period + phase, stop, period)
    indices = np.searchsorted(time, samples, side="right") - 1
    keep = indices >= 0
    return samples[keep], code[indices[keep]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--threshold", type=float, default=0.6, help="code bit threshold in V")
    parser.add_argument("--zoom", type=float, nargs=2, metavar=("START", "STOP"),
                        help="also plot and print the code cycle by cycle in this window (s)")
    parser.add_argument("--window", type=float, nargs=2, metavar=("START", "STOP"),
                        help="plot only this part of the run (s)")
    args = parser.parse_args()

    try:
        time, vout, bits = read_run(args.data)
    except (OSError, ValueError) as error:
        print(f"plot_run: {error}", file=sys.stderr)
        return 1
    code = decode(bits, args.threshold)
    if args.window:
        keep = (time >= args.window[0]) & (time <= args.window[1])
        if np.count_nonzero(keep) < 2:
            print(f"plot_run: the window {args.window[0]:g} s to {args.window[1]:g} s holds no run", file=sys.stderr)
            return 1
        time, vout, code = time[keep], vout[keep], code[keep]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = 3 if args.zoom else 2
    figure, axes = plt.subplots(rows, 1, figsize=(7, 2.2 * rows + 0.5), dpi=100)
    top, bottom = axes[0], axes[1]
    top.plot(time * 1e6, vout * 1e3, linewidth=0.8)
    for level, label in ((907.5, "VREF_U"), (900.0, "VREF"), (877.5, "VREF_L")):
        top.axhline(level, color="grey", linewidth=0.5, linestyle="--")
        top.text(time[0] * 1e6, level, label, fontsize=7, va="bottom")
    top.set_ylabel("VOUT (mV)")
    top.set_title(args.title, fontsize=9)
    cycle_time, cycle_code = codes_per_cycle(time, code, time[0], time[-1])
    bottom.step(cycle_time * 1e6, cycle_code, where="post", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")

    if args.zoom:
        cycle_time, cycle_code = codes_per_cycle(time, code, *args.zoom)
        zoom = axes[2]
        zoom.plot(cycle_time * 1e6, cycle_code, marker=".", markersize=3, linewidth=0.6, color="tab:red")
        zoom.set_ylabel("code")
        zoom.set_xlabel("time (us)")
        print("time_us code")
        for moment, value in zip(cycle_time, cycle_code):
            print(f"{moment * 1e6:.3f} {value}")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
