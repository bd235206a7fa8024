#!/usr/bin/env python3
"""Copy of a routed GDS for the kit's KLayout deck, with its pin shapes drawn as metal."""

import argparse
import sys

import klayout.db as db

# sky130 metals as (layer, drawing datatype); pins are datatype 16 on the same layer
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN = 20, 16


def pins_as_metal(layout, top):
    # The deck reads no pin shapes, and the flow draws the ports' pins with nothing under them.
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in the layout")
    copied = 0
    for number in METALS.values():
        pins = db.Region(cell.shapes(layout.layer(number, PIN)))
        cell.shapes(layout.layer(number, DRAWING)).insert(pins)
        copied += pins.count()
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--top", default="ldo_ctrl")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
        copied = pins_as_metal(layout, args.top)
    except (RuntimeError, ValueError) as error:
        print(f"flow_drc: {error}", file=sys.stderr)
        return 1
    if copied == 0:
        print(f"flow_drc: {args.gds} has no pin shapes on {args.top}", file=sys.stderr)
        return 1
    layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
