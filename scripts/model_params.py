#!/usr/bin/env python3
"""Parameter file of the real-number model from the comparator, array and discharge block runs."""

import argparse
import math
import os
import re
import sys

# Board values of benches/board.inc
CAP_F = 100e-9
ESR_OHM = 0.02

# Controller output cells, gate driver and gate edge, estimated
CODE_DELAY_S = 2e-9

SUBSTEPS = 100

# The windows of benches/model/comparators.sp fall over clock edges 5 to 34
FIRST_EDGE = 5
LAST_EDGE = 34

TAPS = {"main": "dc_vref", "low": "dc_vref_l", "high": "dc_vtop", "upper": "dc_vref_u"}
COMPARATORS = ("main", "low", "high", "upper")

COMPARATOR_NAMES = (
    list(TAPS.values())
    + [f"{kind}_{which}" for kind in ("trip", "edge") for which in COMPARATORS]
    + [f"delay_{which}_{direction}" for which in COMPARATORS for direction in ("up", "down")]
)

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small", re.IGNORECASE)


class ParamsError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"not a number in {where}: {text!r}") from None
    if not math.isfinite(value):
        raise ParamsError(f"not a finite number in {where}: {text!r}")
    return value


def check_log(path):
    """Fail on any error that ngspice wrote to its log."""
    with open(path) as handle:
        for line in handle:
            if FAILURE.search(line):
                raise ParamsError(f"{path}: {line.strip()}")


def read_comparators(path):
    """Figures printed by the comparator deck, checked for a trip inside its window."""
    check_log(path)
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) in COMPARATOR_NAMES:
                values[match.group(1)] = number(match.group(2), path)
    missing = [name for name in COMPARATOR_NAMES if name not in values]
    if missing:
        raise ParamsError(f"{path} lacks " + ", ".join(missing))
    for which in COMPARATORS:
        edge = values[f"edge_{which}"]
        if not FIRST_EDGE <= edge <= LAST_EDGE:
            raise ParamsError(f"{which} comparator tripped at edge {edge:g}, outside its window")
        for direction in ("up", "down"):
            delay = values[f"delay_{which}_{direction}"]
            if not 0 < delay < 50e-9:
                raise ParamsError(f"{which} comparator delay {delay:g} s is not a decision")
    return values


def read_sweep(path, columns=2):
    """Rows of a wrdata file with a header line, as lists of floats."""
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ParamsError(f"{path} is empty")
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ParamsError(f"{path}: expected {columns} columns in {line!r}")
        rows.append([number(word, path) for word in words])
    if len(rows) < 2:
        raise ParamsError(f"{path} holds fewer than two points")
    return rows


def at(rows, x):
    """Linear interpolation in the first two columns."""
    for (x0, y0, *_), (x1, y1, *_) in zip(rows, rows[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ParamsError(f"{x:g} V lies outside the sweep")


def read_array(folder):
    check_log(os.path.join(folder, "array.log"))
    codes = read_sweep(os.path.join(folder, "array_codes.txt"))
    if len(codes) != 256:
        raise ParamsError(f"array_codes.txt holds {len(codes)} codes, not 256")
    for index, (code, _) in enumerate(codes):
        if round(code) != index:
            raise ParamsError(f"array_codes.txt: code {code:g} in row {index}")
    currents = [current for _, current in codes]
    if currents[255] <= currents[0]:
        raise ParamsError("full code carries no more current than code 0")

    zero = read_sweep(os.path.join(folder, "array_vout_0.txt"))
    full = read_sweep(os.path.join(folder, "array_vout_255.txt"))
    middle = read_sweep(os.path.join(folder, "array_vout_128.txt"))
    second = read_sweep(os.path.join(folder, "array_vin_255.txt"), columns=3)
    if [row[0] for row in zero] != [row[0] for row in full]:
        raise ParamsError("the VOUT sweeps at codes 0 and 255 differ in their points")
    return currents, zero, full, middle, second


def read_discharge(folder, points):
    """Sink current against VOUT with the sink on, at the points of the array's sweeps."""
    check_log(os.path.join(folder, "discharge.log"))
    rows = read_sweep(os.path.join(folder, "discharge_vout.txt"))
    if [row[0] for row in rows] != points:
        raise ParamsError("the discharge sweep's VOUT points differ from the array's")
    if at(rows, 0.9) <= 0:
        raise ParamsError("the discharge sink draws no current at 0.9 V")
    return [current for _, current in rows]


def build(comparators, currents, zero, full, middle, second, sink, vin, fclk):
    """Parameter lines, and the model's error at code 128 against its own sweep."""
    full_ref = at(full, 0.9)
    zero_ref = at(zero, 0.9)
    vin_second = second[0][2]
    if abs(vin_second - vin) < 1e-3:
        raise ParamsError("the second supply equals the first")
    vin_slope = (at(second, 0.9) - full_ref) / (full_ref * (vin_second - vin))

    # code 128 from the model's own scaling against the run at code 128
    worst = 0.0
    for v, measured in middle:
        shape = (at(full, v) - at(zero, v)) / (full_ref - zero_ref)
        modelled = at(zero, v) + (currents[128] - currents[0]) * shape
        worst = max(worst, abs(modelled - measured) / currents[128])

    lines = [
        f"vin {vin:.6g}",
        f"vin_ref {vin:.6g}",
        f"vin_slope {vin_slope:.6g}",
        f"cap {CAP_F:.6g}",
        f"esr {ESR_OHM:.6g}",
        f"clock_period {1.0 / fclk:.6g}",
        f"substeps {SUBSTEPS}",
        f"code_delay {CODE_DELAY_S:.6g}",
    ]
    for which in COMPARATORS:
        delay = max(comparators[f"delay_{which}_up"], comparators[f"delay_{which}_down"])
        tap = comparators[TAPS[which]]
        lines.append(f"tap_{which} {tap:.7g}")
        lines.append(f"offset_{which} {comparators['trip_' + which] - tap:.6g}")
        lines.append(f"delay_{which} {delay:.6g}")
    lines += [f"i_code.{code} {current:.7g}" for code, current in enumerate(currents)]
    for index, ((v, i_zero), (_, i_full), i_sink) in enumerate(zip(zero, full, sink)):
        lines.append(f"curve_vout.{index} {v:.6g}")
        lines.append(f"curve_zero.{index} {i_zero:.7g}")
        lines.append(f"curve_full.{index} {i_full:.7g}")
        lines.append(f"curve_sink.{index} {i_sink:.7g}")
    return "\n".join(lines) + "\n", worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with comparators.log and the array sweeps")
    parser.add_argument("output")
    parser.add_argument("--vin", type=float, required=True)
    parser.add_argument("--fclk", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        comparators = read_comparators(os.path.join(args.folder, "comparators.log"))
        array = read_array(args.folder)
        sink = read_discharge(args.folder, [row[0] for row in array[1]])
        text, worst = build(comparators, *array, sink, vin=args.vin, fclk=args.fclk)
    except (OSError, ParamsError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"model_params: code 128 against VOUT within {worst * 100:.2f} % of its current at 0.9 V",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
