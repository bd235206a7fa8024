#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                current = None
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [word for word in words[2:] if "=" not in word]
            elif words[0] == "+" and current is not None:
                pins[current] += [word for word in words[1:] if "=" not in word]
            else:
                current = None
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_nets(module):
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            net = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            names[bit] = net
            order.append(net)
    return names, order


def internal_nets(module, taken):
    names = {}
    used = set(taken.values())
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in taken or bit in names:
                continue
            if info.get("hide_name", 0):
                net = f"n{bit}"
            elif len(info["bits"]) == 1:
                net = spice_name(name)
            else:
                net = f"{spice_name(name)}_{index}"
            if net in used or net in ("vdd", "vss"):
                net = f"n{bit}"
            names[bit] = net
            used.add(net)
    return names


def convert(netlist, subckts, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    nets, order = port_nets(module)
    nets.update(internal_nets(module, nets))

    lines = [f"* {top} gate netlist on sky130_fd_sc_hd", ""]
    lines.append(f".subckt {top} {' '.join(order)} vdd vss")
    for cell_name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type not in subckts:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which has no SPICE subcircuit")
        connections = cell["connections"]
        pins = []
        for pin in subckts[cell_type]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                if cell.get("port_directions", {}).get(pin) == "input":
                    raise NetlistError(f"input {pin} of {cell_name} is not connected")
                pins.append(f"{spice_name(cell_name)}_{pin}_open")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    raise NetlistError(f"pin {pin} of {cell_name} is tied to {bit}")
                pins.append(CONSTANTS[bit])
            else:
                pins.append(nets[bit])
        extra = set(connections) - set(subckts[cell_type])
        if extra:
            raise NetlistError(f"{cell_name} connects pins {sorted(extra)} that {cell_type} does not have")
        lines.append(f"x{spice_name(cell_name)} {' '.join(pins)} {cell_type}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="kit SPICE file with the cell subcircuits")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="ldo_ctrl")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        text = convert(netlist, read_subckt_pins(args.cells), args.top)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"yosys_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
