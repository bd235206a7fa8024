import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["ref_ladder", "sa_comparator", "gate_driver", "switch_unit", "discharge"]


def symbol_pins(cell):
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.M)


def subckt_ports(path, cell):
    """Ports of the cell's .subckt line, continuations joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\**\.subckt {cell} (.*)$", text, re.M | re.I)
    assert match, f"{path} has no .subckt {cell}"
    return match.group(1).split()


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_symbol_matches_schematic(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), "run make netlists first"
    assert symbol_pins(cell) == subckt_ports(netlist, cell)


def test_top_symbol_matches_netlist():
    assert symbol_pins("ldo_top") == subckt_ports(ROOT / "spice" / "ldo_top.spice", "ldo_top")
