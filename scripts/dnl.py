#!/usr/bin/env python3
"""DNL, monotonicity, LSB and leakage of the switch array from its code currents.

The bench writes each code beside its current, either all 256 codes or the codes at
the carries of the binary groups. With VOUT held, the step from code c to c + 1 of a
binary array depends only on the lowest zero bit of c, so a sweep needs one step of
each of those eight classes, and codes 0 and 255 for the LSB.
"""
import os
import sys
from pathlib import Path

import numpy as np

CODES = 256
BITS = 8
INPUT = "array_current.txt"
GATES = "gate_sample.txt"
LIMIT = 0.1


def read_table(path, columns):
    """Lines of numbers, every one of the given width."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            rows.append([float(field) for field in line.split()])
    table = np.array(rows) if rows else np.empty((0, columns))
    if table.ndim != 2 or table.shape[1] != columns or not table.shape[0] \
            or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected lines of {columns} finite values")
    return table


def check_codes(path, table):
    """The code column, which wrdata also writes as the scale beside each vector."""
    scale = table[:, 0::2]
    if not np.array_equal(scale, np.repeat(table[:, [0]], scale.shape[1], axis=1)) \
            or not np.array_equal(table[:, 0], table[:, 1]):
        raise ValueError(f"{path}: the code columns differ")
    codes = table[:, 0]
    if not np.array_equal(codes, np.round(codes)) or codes[0] != 0 or codes[-1] != CODES - 1 \
            or np.any(np.diff(codes) <= 0):
        raise ValueError(f"{path}: the codes do not rise from 0 to {CODES - 1}")
    return codes.astype(int)


def read_currents(path):
    """Codes and their currents in amperes, from lines of code, code, code and current."""
    table = read_table(path, 4)
    codes = check_codes(path, table)
    currents = table[:, 3]

    # A vector the bench never filled holds its indices, 0 A, 1 A and up
    if np.any(np.abs(currents) > LIMIT):
        raise ValueError(f"{path}: a code current is above {LIMIT} A")
    return codes, currents


def step_class(code):
    """Position of the lowest zero bit, which sets the step from code to code + 1."""
    return (~code & (code + 1)).bit_length() - 1


def unit_steps(codes):
    """Indices of the codes whose next code is one higher, every step class present."""
    steps = np.flatnonzero(np.diff(codes) == 1)
    missing = set(range(BITS)) - {step_class(int(codes[index])) for index in steps}
    if missing:
        raise ValueError(f"no step from c to c + 1 with the lowest zero bit of c at "
                         f"{', '.join(str(bit) for bit in sorted(missing))}")
    return steps


def linearity(codes, currents):
    """LSB from the ends of the range, and the lower code, current and DNL of every unit step."""
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("full scale is not above code 0")
    steps = unit_steps(codes)
    rise = currents[steps + 1] - currents[steps]
    return lsb, codes[steps], rise, rise / lsb - 1


def read_gates(path, codes):
    """vin_ctrl and gate0 to gate7 at each code's sample instant, in volts.

    wrdata writes every vector beside the plot's scale, which is the code column
    itself, so a line holds code, code, code, vin_ctrl, code, gate0 and so on.
    """
    table = read_table(path, 2 * (BITS + 2))
    if not np.array_equal(check_codes(path, table), codes):
        raise ValueError(f"{path}: the codes differ from those of the currents")
    return table[:, 3], table[:, 5::2]


def gate_residue(codes, supply, gates):
    """Largest distance of a gate from its rail: vss for a group that is on, vin_ctrl when off."""
    on = (codes[:, None] >> np.arange(BITS)) & 1 == 1
    residue = np.where(on, np.abs(gates), np.abs(supply[:, None] - gates))
    row, gate = np.unravel_index(int(np.argmax(residue)), residue.shape)
    return residue[row, gate], int(codes[row]), int(gate)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes, currents = read_currents(folder / INPUT)
        lsb, lower, rise, dnl = linearity(codes, currents)
        residue, residue_code, residue_gate = gate_residue(codes, *read_gates(folder / GATES, codes))
    except (OSError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    worst = int(np.argmax(np.abs(dnl)))
    print(f"dnl_max_lsb = {abs(dnl[worst]):.4f}")
    print(f"dnl_worst_code = {lower[worst] + 1}")
    print(f"monotonic = {int(np.all(rise > 0))}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    print(f"leakage_ua = {currents[0] * 1e6:.5f}")
    print(f"gate_residue_mv = {residue * 1e3:.4f}")
    print(f"gate_residue_code = {residue_code}")
    print(f"gate_residue_gate = {residue_gate}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
