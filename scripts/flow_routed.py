#!/usr/bin/env python3
"""The routed ldo_ctrl as transistors at slow_cold, compared cycle by cycle with its RTL."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

PERIOD_NS = 100.0
FIRST_EDGE_NS = 50.0
CHIP_DELAY_NS = 10.0
SAMPLE_AHEAD_NS = 1.0
EDGE_NS = 1.0
VDD = 1.1

INPUTS = ["rst_n", "below", "under", "over", "upper", "test_en", "test_code"]
COMPARATORS = ("below", "under", "over", "upper")
OUTPUTS = [f"code{bit}" for bit in range(8)] + ["sink", "test_cmp"]
PORT_ORDER = (["clk", "rst_n", "below", "under", "over", "upper", "test_en"]
              + [f"test_code{bit}" for bit in range(8)] + OUTPUTS)
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}

# Drain and source of a kit device where its netlist gives none: one unshared strip
# 0.29 um long, as the kit's own schematic symbols assume for a single finger
DIFFUSION_UM = 0.29


class RoutedError(Exception):
    pass


# Stimulus

def stimulus():
    """One row of inputs per cycle, through the longest paths of the next-code logic."""
    rows = []
    state = {"rst_n": 0, "below": 0, "under": 0, "over": 0, "upper": 0, "test_en": 0, "test_code": 0}

    def hold(cycles, **changes):
        state.update(changes)
        rows.extend(dict(state) for _ in range(cycles))

    # reset with VOUT at 0 V
    hold(2, below=1, under=1)
    hold(2, rst_n=1)

    # +8 from 0, then one edge of test mode loading 243 while test_code already moves on
    hold(1, test_en=1, test_code=243)
    hold(1, test_en=0)
    hold(1, test_code=12)

    # +8 into saturation and at 255, then the first exit from under quarters 255 to 63
    hold(3)
    hold(1, under=0)
    hold(1)

    # halving at a downward crossing, upper ignored at two edges, halved again at the third
    hold(1, below=0, upper=1)
    hold(1)
    hold(1, test_en=1, test_code=127)
    hold(1, test_en=0)

    # test mode turns the sink off and clears the halving history, so upper halves at once
    hold(1, test_en=1)
    hold(1, test_en=0)

    # test mode loads 127, +1 carrying through bits 0 to 6, the mean of 129 and 127
    # carrying into bit 8, and -1 from 128 borrowing through every bit
    hold(1, upper=0, below=1)
    hold(2)
    hold(1, below=0)
    hold(1, test_en=1, test_code=247)

    # +8 from 127 at an upward crossing, test mode loads 247, +8 to 255, +1 at 255,
    # and the mean of 255 and 247
    hold(1, test_en=0, under=1, below=1)
    hold(2)
    hold(1, under=0)
    hold(1, below=0)

    # over turns the sink on, it is held at zero, and the upward crossing releases it,
    # then the mean of 1 and a cleared register
    hold(1, over=1)
    hold(1, over=0)
    hold(2, below=1)
    hold(2, below=0)
    return rows


def read_comparator_delays(text):
    """The latest decision time of each comparator in ns, from the constraints."""
    delays = {}
    for name, value in re.findall(r"^\s*set\s+comparator_max_ns\((\w+)\)\s+(\S+)\s*$", text, re.M):
        if name in delays:
            raise RoutedError(f"the constraints set the delay of {name} twice")
        try:
            delays[name] = float(value)
        except ValueError:
            raise RoutedError(f"the delay of {name} is '{value}'") from None
        if not 0 < delays[name] < PERIOD_NS / 2:
            raise RoutedError(f"the delay of {name} is {value} ns, outside the first half of the cycle")
    if sorted(delays) != sorted(COMPARATORS):
        raise RoutedError(f"the constraints give delays for {sorted(delays)}, not {sorted(COMPARATORS)}")
    return delays


def edge_ns(cycle):
    return FIRST_EDGE_NS + PERIOD_NS * cycle


def change_ns(cycle, name, delays):
    return edge_ns(cycle) + (delays[name] if name in COMPARATORS else CHIP_DELAY_NS)


def stop_ns(rows):
    return edge_ns(len(rows)) + 1.0


def pwl(points):
    """PWL text from (time_ns, level) steps, each with an edge of EDGE_NS."""
    text = [f"0 {points[0][1] * VDD:g}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        text.append(f"{time:g}n {level * VDD:g} {time + EDGE_NS:g}n {value * VDD:g}")
        level = value
    return " ".join(text)


def input_bits(rows):
    bits = {}
    for name in INPUTS:
        if name == "test_code":
            for bit in range(8):
                bits[f"test_code{bit}"] = [(row[name] >> bit) & 1 for row in rows]
        else:
            bits[name] = [row[name] for row in rows]
    return bits


def write_stimulus_spice(rows, delays):
    lines = ["* ldo_ctrl stimulus, one row of inputs per cycle", f".csparam tstop={stop_ns(rows) * 1e-9:.6g}"]
    period, first = PERIOD_NS, FIRST_EDGE_NS
    lines.append(f"vclk clk_src 0 pulse(0 {VDD:g} {first - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{period / 2 - EDGE_NS:g}n {period:g}n)")
    for name, values in input_bits(rows).items():
        base = "test_code" if name.startswith("test_code") else name
        points = [(0.0, values[0])] + [(change_ns(cycle, base, delays), value) for cycle, value in enumerate(values)]
        lines.append(f"v{name} {name}_src 0 pwl({pwl(points)})")
    return "\n".join(lines) + "\n"


def write_stimulus_table(rows):
    return "".join(" ".join(str(row[name]) for name in INPUTS) + "\n" for row in rows)


# Netlist

def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        return token[1:].strip()
    return token


def parse_netlist(text):
    """Ports and cell instances of a flat structural Verilog module."""
    statements = [statement.strip() for statement in strip_comments(text).split(";")]
    header = re.match(r"module\s+(\S+)\s*\(", statements[0]) if statements else None
    if not header:
        raise RoutedError("the netlist does not start with a module")
    top = header.group(1)
    ports = {}
    instances = []
    ended = False
    for statement in statements[1:]:
        if not statement:
            continue
        words = statement.split()
        if words[0] == "endmodule":
            ended = True
            break
        if words[0] in ("input", "output", "inout"):
            found = re.match(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\S+)$", statement)
            if not found:
                raise RoutedError(f"cannot read the port declaration '{statement}'")
            _, high, low, name = found.groups()
            if high is None:
                ports[name] = name
            else:
                for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                    ports[f"{name}[{bit}]"] = f"{name}{bit}"
            continue
        if words[0] == "wire":
            continue
        if words[0] == "assign":
            raise RoutedError(f"the netlist joins nets by '{statement}', which this converter does not take")
        found = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$", statement, re.S)
        if not found:
            raise RoutedError(f"cannot read the statement '{statement[:80]}'")
        cell, name, body = found.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()\s]*)\s*\)", body):
            if pin in pins:
                raise RoutedError(f"pin {pin} of {net_name(name)} is connected twice")
            pins[pin] = net_name(net) if net.strip() else None
        if not pins:
            raise RoutedError(f"instance {net_name(name)} has no connections")
        instances.append((cell, net_name(name), pins))
    if not ended:
        raise RoutedError("the netlist has no endmodule")
    return top, ports, instances


def spice_net(name, port_bits):
    if name in port_bits:
        return port_bits[name]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_spef_caps(text):
    """Total wire capacitance of each net in pF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit:
        raise RoutedError("the SPEF gives no capacitance unit")
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3, "NF": 1e3}[unit.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\b(?!\d))", text, re.M | re.S)
    if block:
        for key, name in re.findall(r"^(\*\d+)\s+(\S+)", block.group(1), re.M):
            names[key] = name
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = re.sub(r"\\(.)", r"\1", names.get(key, key))
        caps[name] = float(value) * scale
    if not caps:
        raise RoutedError("the SPEF holds no nets")
    return caps


def read_cells(path):
    """Each subcircuit of the kit's cell netlist: (pins, device lines)."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                if words[0] == "+":
                    if not cells[current][1]:
                        cells[current][0].extend(word for word in words[1:] if "=" not in word)
                    else:
                        cells[current][1][-1] += " " + " ".join(words[1:])
                elif not words[0].startswith("*"):
                    cells[current][1].append(" ".join(words))
    if not cells:
        raise RoutedError(f"no .subckt in {path}")
    return cells


def kit_value_um(text):
    """A kit netlist length such as 420000u, which the kit's scale of 1u makes 0.42 um."""
    found = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not found:
        raise RoutedError(f"cannot read the length {text}")
    return float(found.group(1)) * 1e-6


def device_line(line):
    """A kit device with its junctions given, where the kit leaves them out."""
    words = [word.replace("#", "_h") for word in line.split()]
    if not re.match(r"sky130_fd_pr__[np]fet", words[5] if len(words) > 5 else ""):
        return " ".join(words)
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if any(key in values for key in ("ad", "as", "pd", "ps")):
        return " ".join(words)
    # The kit's models run with scale=1u, so areas are written in um2 and lengths in um
    width = kit_value_um(values["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return " ".join(words) + f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_sizes(text):
    """Width and length in um of every kit MOS device in a cell netlist, by model."""
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            sizes.setdefault(words[5], set()).add((kit_value_um(values["w"]), kit_value_um(values["l"])))
    return sizes


def trim_models(text, sizes):
    """The kit's model file with only the bins that some device of the given sizes selects.

    Every instance of a kit device carries its own copy of each bin of its model, and
    ngspice's expansion of them grows faster than the instance count.
    """
    lines = text.splitlines(keepends=True)
    out, device, card, dropped = [], None, [], 0

    # A bin edge is kept on both sides, so that rounding never leaves a device without one
    def inside(value, low, high):
        return low * (1 - 1e-6) <= value <= high * (1 + 1e-6)

    def flush():
        nonlocal card, dropped
        if card and device in sizes:
            limits = {key: float(value) for key, value in
                      re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([0-9.eE+-]+)", "".join(card))}
            if set(limits) == {"lmin", "lmax", "wmin", "wmax"} and not any(
                    inside(length * 1e-6, limits["lmin"], limits["lmax"]) and inside(width * 1e-6, limits["wmin"], limits["wmax"])
                    for width, length in sizes[device]):
                dropped += 1
                card = []
                return
        out.extend(card)
        card = []

    for line in lines:
        words = line.split()
        if card and line.startswith("+"):
            card.append(line)
            continue
        flush()
        if words and words[0].lower() == ".subckt":
            device = words[1]
        elif words and words[0].lower() == ".ends":
            device = None
        if words and words[0].lower() == ".model" and device is not None:
            card = [line]
            continue
        out.append(line)
    flush()
    return "".join(out), dropped


def cells_text(cells, used):
    needed, pending = [], list(used)
    while pending:
        name = pending.pop()
        if name in needed:
            continue
        if name not in cells:
            raise RoutedError(f"{name} has no subcircuit in the kit's cell netlist")
        needed.append(name)
        for line in cells[name][1]:
            words = line.split()
            if words[0][0] in "xX" and words[-1] in cells and not words[-1].startswith("sky130_fd_pr__"):
                pending.append(words[-1])
    lines = ["* kit cells of the routed ldo_ctrl, with estimated junctions"]
    for name in sorted(needed):
        pins, devices = cells[name]
        lines.append(f".subckt {name} {' '.join(pins)}")
        lines.extend(device_line(line) for line in devices)
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def to_spice(top, port_bits, instances, cells, caps, port_order=PORT_ORDER, min_cap_pf=1e-6):
    """The netlist as one subcircuit with ports in port_order and the wire capacitance of each net."""
    ports = sorted(port_bits.values())
    if sorted(port_order) != ports:
        raise RoutedError(f"the netlist's ports {ports} are not {sorted(port_order)}")
    lines = [f"* {top} as routed, kit cells and wire capacitance", f".subckt {top} {' '.join(port_order)} vdd vss"]
    nets = {}
    names = {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise RoutedError(f"{name} is a {cell}, which has no subcircuit in the kit's cell netlist")
        nodes = []
        for pin in cells[cell][0]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin) is None:
                if pin not in OUTPUT_PINS:
                    raise RoutedError(f"pin {pin} of {name} is not connected")
                nodes.append(f"open_{len(lines)}_{pin}")
            elif pins[pin] in CONSTANTS:
                nodes.append(CONSTANTS[pins[pin]])
            else:
                net = spice_net(pins[pin], port_bits)
                if names.setdefault(net, pins[pin]) != pins[pin]:
                    raise RoutedError(f"nets {names[net]} and {pins[pin]} share the SPICE name {net}")
                nets[pins[pin]] = nets.get(pins[pin], 0) + 1
                nodes.append(net)
        extra = set(pins) - set(cells[cell][0])
        if extra:
            raise RoutedError(f"{name} connects pins {sorted(extra)} that {cell} does not have")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nodes)} {cell}")
    # An output that drives nothing has no wire, so the SPEF leaves it out
    missing = sorted(net for net, pins in nets.items() if net not in caps and (pins > 1 or net in port_bits))
    if missing:
        raise RoutedError(f"{len(missing)} of {len(nets)} nets have no capacitance in the SPEF, such as {missing[0]}")
    for index, net in enumerate(sorted(net for net in nets if caps.get(net, 0) > min_cap_pf)):
        lines.append(f"cw{index} {spice_net(net, port_bits)} vss {caps[net]:.5g}p")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# Results

def read_waves(path, names):
    """The columns of an ngspice wrdata file written with one time scale."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise RoutedError(f"{path} has no time column")
    columns = {}
    for name in names:
        key = f"v({name})"
        if key not in header:
            raise RoutedError(f"{path} holds no {key}")
        columns[name] = header.index(key)
    try:
        times = [float(row[0]) for row in rows]
        values = {name: [float(row[index]) for row in rows] for name, index in columns.items()}
    except (ValueError, IndexError):
        raise RoutedError(f"{path} holds a row that is not numbers") from None
    if len(times) < 2:
        raise RoutedError(f"{path} holds no waveform")
    return times, values


def value_at(times, values, time):
    if time < times[0] or time > times[-1]:
        raise RoutedError(f"the run ends at {times[-1] * 1e9:.1f} ns, before the sample at {time * 1e9:.1f} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = 0.0 if span == 0 else (time - times[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def sample_routed(times, values, cycles, vdd=VDD):
    """(code, sink, test_cmp) before each rising edge, None where a bit is between 20% and 80% of vdd."""
    samples = []
    for cycle in range(cycles):
        time = (edge_ns(cycle + 1) - SAMPLE_AHEAD_NS) * 1e-9
        levels = {name: value_at(times, values[name], time) / vdd for name in OUTPUTS}
        if any(0.2 < level < 0.8 for level in levels.values()):
            samples.append(None)
            continue
        bits = {name: int(level >= 0.5) for name, level in levels.items()}
        code = sum(bits[f"code{bit}"] << bit for bit in range(8))
        samples.append((code, bits["sink"], bits["test_cmp"]))
    return samples


def read_rtl(text, cycles):
    samples = {}
    for line in text.splitlines():
        found = re.fullmatch(r"sample (\d+) code (\S+) sink (\S+) test_cmp (\S+)", line.strip())
        if not found:
            continue
        cycle, code, sink, test_cmp = found.groups()
        if int(cycle) in samples:
            raise RoutedError(f"the RTL run gave sample {cycle} twice")
        if not re.fullmatch(r"\d+", code) or sink not in ("0", "1") or test_cmp not in ("0", "1"):
            samples[int(cycle)] = None
        else:
            samples[int(cycle)] = (int(code), int(sink), int(test_cmp))
    if sorted(samples) != list(range(cycles)):
        raise RoutedError(f"the RTL run gave {len(samples)} of {cycles} samples")
    return [samples[cycle] for cycle in range(cycles)]


def compare(rtl, routed):
    """Cycles where the routed netlist differs from the RTL, or either is unknown."""
    if len(rtl) != len(routed):
        raise RoutedError(f"{len(rtl)} RTL samples against {len(routed)} routed ones")
    return [cycle for cycle, (expected, found) in enumerate(zip(rtl, routed))
            if expected is None or found is None or expected != found]


# Runs

def run(argv, log, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(argv, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
    if result.returncode != 0:
        raise RoutedError(f"{Path(argv[0]).name} exited with {result.returncode}, see {log}")


def read_reset_log(text):
    """The count of unknown outputs from a reset test that ran to its last line."""
    if not re.search(r"^reset test finished$", text, re.M):
        raise RoutedError("the reset test did not run to its end")
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(counts) != 1:
        raise RoutedError(f"the reset test gave {len(counts)} counts of unknown outputs")
    return int(counts[0])


def reset_test(netlist, cell_models, out):
    """The gate netlist's reset test of the logic bench, run on the routed netlist."""
    models = [str(Path(cell_models) / name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    run(["iverilog", "-g2012", "-Wno-timescale", "-s", "ldo_ctrl_reset_tb", "-o", str(out / "reset_tb.vvp"),
         str(ROOT / "benches/logic/ldo_ctrl_reset_tb.sv"), str(netlist)] + models, out / "reset_compile.log")
    run(["vvp", "-n", str(out / "reset_tb.vvp")], out / "reset_tb.log")
    return read_reset_log((out / "reset_tb.log").read_text())


def check_ngspice_log(path):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.I):
            raise RoutedError(f"ngspice: {line.strip()} (see {path})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", required=True, help="the flow's results folder")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--sdc", default=str(ROOT / "flow/constraint.sdc"), help="the flow's constraints")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    parser.add_argument("--cells", default=str(kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--cell-models", default=str(kit / "libs.ref/sky130_fd_sc_hd/verilog"))
    parser.add_argument("--models", default=str(kit / "libs.tech/combined/continuous/models_fet.spice"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = Path(args.results)

    try:
        # Reset of the routed netlist in Icarus
        unknown = reset_test(results / "6_final.v", args.cell_models, out)
        print(f"routed_unknown_outputs = {unknown}")

        rows = stimulus()
        delays = read_comparator_delays(Path(args.sdc).read_text())
        top, port_bits, instances = parse_netlist((results / "6_final.v").read_text())
        cells = read_cells(args.cells)
        caps = read_spef_caps((results / "6_final.spef").read_text())
        (out / "ldo_ctrl.spice").write_text(to_spice(top, port_bits, instances, cells, caps))
        used = {cell for cell, _, _ in instances} | {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_4"}
        cell_text = cells_text(cells, used)
        (out / "cells.spice").write_text(cell_text)
        models, _ = trim_models(Path(args.models).read_text(), device_sizes(cell_text))
        (out / "models_fet.spice").write_text(models)
        (out / "stimulus.inc").write_text(write_stimulus_spice(rows, delays))
        (out / "stimulus.txt").write_text(write_stimulus_table(rows))
        deck = (ROOT / "benches/routed/routed.sp").read_text()
        (out / "run.sp").write_text(deck.replace("$PDK_ROOT", str(kit.parent)))

        # RTL
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(out / "rtl.vvp"),
             str(ROOT / "benches/routed/ldo_ctrl_routed_tb.sv"), str(ROOT / "rtl/ldo_ctrl.sv")], out / "iverilog.log")
        run(["vvp", "-n", str(out / "rtl.vvp"), f"+stimulus={out / 'stimulus.txt'}", f"+cycles={len(rows)}"]
            + [f"+{name}_delay={delays[name]:g}" for name in COMPARATORS], out / "rtl.log")
        rtl = read_rtl((out / "rtl.log").read_text(), len(rows))

        # Transistors
        (out / "routed.txt").unlink(missing_ok=True)
        run(["ngspice", "-b", "run.sp"], out / "ngspice.log", cwd=out)
        check_ngspice_log(out / "ngspice.log")
        times, values = read_waves(out / "routed.txt", OUTPUTS)
        routed = sample_routed(times, values, len(rows))
        mismatches = compare(rtl, routed)
    except (OSError, RoutedError) as error:
        print(f"flow_routed: {error}", file=sys.stderr)
        return 1

    for cycle in mismatches:
        print(f"cycle {cycle}: RTL {rtl[cycle]}, routed {routed[cycle]}", file=sys.stderr)
    print(f"routed_cycles = {len(rows)}")
    print(f"routed_mismatches = {len(mismatches)}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
