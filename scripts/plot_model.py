#!/usr/bin/env python3
"""VOUT and the code of a model run, from model_tb's trace (time in ns, VOUT in V, code), as a PNG."""
import argparse
import sys

import numpy as np

VTOP = 0.945


def read_trace(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected three columns and at least two rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: values that are not numbers, or time that does not increase")
    codes = data[:, 2]
    if np.any(codes < 0) or np.any(codes > 255) or np.any(codes != np.round(codes)):
        raise ValueError(f"{path}: a code outside 0 to 255")
    return data[:, 0] * 1e-9, data[:, 1], codes.astype(int)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--stop", type=float, help="last time plotted, in us")
    args = parser.parse_args()
    try:
        time, vout, code = read_trace(args.trace)
    except (OSError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    if args.stop is not None:
        keep = time <= args.stop * 1e-6
        time, vout, code = time[keep], vout[keep], code[keep]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    top.plot(time * 1e6, vout * 1e3, linewidth=0.8)
    for level, label in ((VTOP * 1e3, "VREF_H"), (VTOP * 20 / 21 * 1e3, "VREF"), (VTOP * 13 / 14 * 1e3, "VREF_L")):
        top.axhline(level, color="grey", linewidth=0.5, linestyle="--")
        top.text(time[-1] * 1e6, level, label, fontsize=7, va="bottom", ha="right")
    top.set_ylabel("VOUT (mV)")
    top.set_title(args.title, fontsize=9)
    bottom.step(time * 1e6, code, where="post", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"peak_vout_mv = {vout.max() * 1e3:.2f}, peak_code = {code.max()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
