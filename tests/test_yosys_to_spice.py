import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "yosys_to_spice.py"

CELLS = """\
* two cells with their pins in kit order
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""

# A register whose D is NAND(a, q[1]), reset by rst_n, with q as a 2-bit port
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "a": {"direction": "input", "bits": [3]},
                "rst_n": {"direction": "input", "bits": [4]},
                "q": {"direction": "output", "bits": [5, 6]},
            },
            "cells": {
                "_1_": {
                    "type": "sky130_fd_sc_hd__nand2_1",
                    "port_directions": {"A": "input", "B": "input", "Y": "output"},
                    "connections": {"Y": [7], "B": [6], "A": [3]},
                },
                "_2_": {
                    "type": "sky130_fd_sc_hd__dfrtp_1",
                    "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                    "connections": {"Q": [5], "RESET_B": [4], "D": [7], "CLK": [2]},
                },
                "_3_": {
                    "type": "sky130_fd_sc_hd__dfrtp_1",
                    "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                    "connections": {"Q": [6], "RESET_B": ["1"], "D": [5], "CLK": [2]},
                },
            },
            "netnames": {
                "$auto$nand": {"hide_name": 1, "bits": [7]},
                "q": {"hide_name": 0, "bits": [5, 6]},
            },
        }
    }
}

EXPECTED = """\
* top gate netlist on sky130_fd_sc_hd

.subckt top clk a rst_n q0 q1 vdd vss
x_1_ a q1 vss vss vdd vdd n7 sky130_fd_sc_hd__nand2_1
x_2_ clk n7 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
x_3_ clk q0 vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
.ends top
"""


def run(tmp_path, netlist_text, cells_text=CELLS):
    netlist = tmp_path / "netlist.json"
    cells = tmp_path / "cells.spice"
    output = tmp_path / "out.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    cells.write_text(cells_text)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(cells), str(output), "--top", "top"],
        capture_output=True,
        text=True,
    )
    return result, output


def test_known_netlist(tmp_path):
    result, output = run(tmp_path, json.dumps(NETLIST))
    assert result.returncode == 0, result.stderr
    assert output.read_text() == EXPECTED


def test_pin_order_follows_kit_subcircuit(tmp_path):
    swapped = CELLS.replace("nand2_1 A B VGND", "nand2_1 B A VGND")
    result, output = run(tmp_path, json.dumps(NETLIST), swapped)
    assert result.returncode == 0, result.stderr
    assert "x_1_ q1 a vss vss vdd vdd n7 sky130_fd_sc_hd__nand2_1" in output.read_text()


def test_missing_netlist_fails(tmp_path):
    result, output = run(tmp_path, None)
    assert result.returncode != 0
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    result, output = run(tmp_path, json.dumps(NETLIST)[:-40])
    assert result.returncode != 0
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    netlist = json.loads(json.dumps(NETLIST))
    netlist["modules"]["top"]["cells"]["_1_"]["type"] = "sky130_fd_sc_hd__nand2_4"
    result, _ = run(tmp_path, json.dumps(netlist))
    assert result.returncode != 0
    assert "nand2_4" in result.stderr


def test_open_input_fails(tmp_path):
    netlist = json.loads(json.dumps(NETLIST))
    del netlist["modules"]["top"]["cells"]["_2_"]["connections"]["D"]
    result, _ = run(tmp_path, json.dumps(netlist))
    assert result.returncode != 0


def test_missing_top_fails(tmp_path):
    netlist = {"modules": {"other": NETLIST["modules"]["top"]}}
    result, _ = run(tmp_path, json.dumps(netlist))
    assert result.returncode != 0
