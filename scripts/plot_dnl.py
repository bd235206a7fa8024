#!/usr/bin/env python3
"""Code currents and DNL of the switch array, from the dnl bench's array_current.txt, as a PNG."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dnl import linearity, read_currents  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("currents", nargs="+", metavar="LABEL=FILE",
                        help="array_current.txt of one run, with its legend label")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    runs = []
    try:
        for entry in args.currents:
            label, separator, path = entry.partition("=")
            if not separator or not label:
                raise ValueError(f"{entry}: expected LABEL=FILE")
            codes, currents = read_currents(path)
            lsb, lower, _, dnl = linearity(codes, currents)
            runs.append((label, codes, currents, lsb, lower + 1, dnl))
    except (OSError, ValueError) as error:
        print(f"plot_dnl: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    for label, codes, currents, lsb, upper, dnl in runs:
        top.plot(codes, currents * 1e3, linewidth=0.8, label=f"{label}, LSB {lsb * 1e6:.1f} uA")
        bottom.plot(upper, dnl, linewidth=0.6, label=label)
        print(f"{label}: lsb_ua = {lsb * 1e6:.3f}, dnl_max_lsb = {abs(dnl).max():.4f}")
    top.set_ylabel("array current (mA)")
    top.set_title(args.title, fontsize=9)
    top.legend(fontsize=7)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
