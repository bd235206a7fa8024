#!/usr/bin/env python3
"""DNL, monotonicity, LSB and leakage of the switch array from its 256 code currents."""
import os
import sys
from pathlib import Path

import numpy as np

CODES = 256
BITS = 8
INPUT = "array_current.txt"
GATES = "gate_sample.txt"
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


def read_gates(path):
    """vin_ctrl and gate0 to gate7 at each code's sample instant, in volts.

    wrdata writes every vector beside the plot's scale, which is the code column
    itself, so a line holds code, code, code, vin_ctrl, code, gate0 and so on.
    """
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(field) for field in line.split()])
    table = np.array(rows) if rows else np.empty((0, 0))
    if table.shape != (CODES, 2 * (BITS + 2)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {CODES} lines of {2 * (BITS + 2)} finite values")
    if not np.array_equal(table[:, 0::2], np.repeat(table[:, [0]], BITS + 2, axis=1)) \
            or not np.array_equal(table[:, 1], np.arange(CODES)):
        raise ValueError(f"{path}: the code column is not 0 to {CODES - 1}")
    return table[:, 3], table[:, 5::2]


def gate_residue(supply, gates):
    """Largest distance of a gate from its rail: vss for a group that is on, vin_ctrl when off."""
    codes = np.arange(CODES)
    on = (codes[:, None] >> np.arange(BITS)) & 1 == 1
    residue = np.where(on, np.abs(gates), np.abs(supply[:, None] - gates))
    code, gate = np.unravel_index(int(np.argmax(residue)), residue.shape)
    return residue[code, gate], int(code), int(gate)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        currents = read_currents(folder / INPUT)
        lsb, dnl = linearity(currents)
        residue, residue_code, residue_gate = gate_residue(*read_gates(folder / GATES))
    except (OSError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    worst = int(np.argmax(np.abs(dnl)))
    print(f"dnl_max_lsb = {abs(dnl[worst]):.4f}")
    print(f"dnl_worst_code = {worst + 1}")
    print(f"monotonic = {int(np.all(np.diff(currents) > 0))}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"leakage_ua = {currents[0] * 1e6:.5f}")
    print(f"gate_residue_mv = {residue * 1e3:.4f}")
    print(f"gate_residue_code = {residue_code}")
    print(f"gate_residue_gate = {residue_gate}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
