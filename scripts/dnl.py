#!/usr/bin/env python3
"""DNL, monotonicity, LSB and leakage of the switch array from its 256 code currents."""
import os
import sys
from pathlib import Path

import numpy as np

CODES = 256
INPUT = "array_current.txt"
LIMIT = 0.1


def read_currents(path):
    """The last column of each non-empty line, one line per code, in amperes."""
    values = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            values.append(float(line.split()[-1]))
    currents = np.array(values)
    if currents.size != CODES or not np.all(np.isfinite(currents)):
        raise ValueError(f"{path}: expected {CODES} finite currents, found {currents.size}")

    # A vector the bench never filled holds its indices, 0 A to 255 A
    if np.any(np.abs(currents) > LIMIT):
        raise ValueError(f"{path}: a code current is above {LIMIT} A")
    return currents


def linearity(currents):
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("full scale is not above code 0")
    dnl = np.diff(currents) / lsb - 1
    return lsb, dnl


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / INPUT
    try:
        currents = read_currents(path)
        lsb, dnl = linearity(currents)
    except (OSError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    worst = int(np.argmax(np.abs(dnl)))
    print(f"dnl_max_lsb = {abs(dnl[worst]):.4f}")
    print(f"dnl_worst_code = {worst + 1}")
    print(f"monotonic = {int(np.all(np.diff(currents) > 0))}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"leakage_ua = {currents[0] * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
