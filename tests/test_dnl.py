import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "dnl.py"
CASES = ROOT / "tests" / "cases"
LSB = 12e-6
LEAKAGE = 5e-9
SUPPLY = 1.1


def write(folder, currents, gates=None):
    """Code and current, each beside the code as the scale, as wrdata writes them."""
    text = "".join(f" {code:.8e}  {code:.8e}  {code:.8e}  {value:.8e} \n"
                   for code, value in enumerate(currents))
    (folder / "array_current.txt").write_text(text)
    write_gates(folder, settled() if gates is None else gates)


def settled():
    """vin_ctrl and every gate exactly on its rail at each code."""
    codes = np.arange(256)
    on = (codes[:, None] >> np.arange(8)) & 1 == 1
    gates = np.where(on, 0.0, SUPPLY)
    return np.column_stack([np.full(256, SUPPLY), gates])


def write_gates(folder, table):
    """Code, vin_ctrl and gate0 to gate7, each beside the code as the scale, as wrdata writes them."""
    lines = []
    for code, row in enumerate(table):
        values = [code] + list(row)
        lines.append("".join(f" {code:.8e}  {value:.8e}" for value in values) + " \n")
    (folder / "gate_sample.txt").write_text("".join(lines))


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def from_steps(steps):
    """Code currents from 255 step sizes given in LSB."""
    return LEAKAGE + LSB * np.concatenate([[0], np.cumsum(steps)])


def test_ideal_ramp(tmp_path):
    write(tmp_path, from_steps(np.ones(255)))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dnl_max_lsb"] < 1e-3
    assert figures["monotonic"] == 1
    assert figures["lsb_ua"] == pytest.approx(12.0, rel=1e-4)
    assert figures["leakage_ua"] == pytest.approx(0.005, rel=1e-3)


def test_one_step_doubled(tmp_path):
    steps = np.ones(255)
    steps[127] = 2
    write(tmp_path, from_steps(steps))
    code, figures = run(tmp_path)
    lsb = 256 / 255
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(2 / lsb - 1, abs=1e-3)
    assert figures["dnl_worst_code"] == 128
    assert figures["lsb_ua"] == pytest.approx(12 * lsb, rel=1e-4)
    assert figures["monotonic"] == 1


# Steps at codes 50 and 150, in LSB, and the expected worst |DNL| and its code.
# The LSB is scaled by the total of the steps over 255.
WORST = [
    ((1.6, 0.1), 150),   # +0.6 then -0.9
    ((0.1, 1.6), 50),    # -0.9 then +0.6
    ((0.4, 1.9), 150),   # -0.6 then +0.9
    ((1.9, 0.4), 50),    # +0.9 then -0.6
]


@pytest.mark.parametrize("pair, worst_code", WORST)
def test_worst_in_both_orders(tmp_path, pair, worst_code):
    steps = np.ones(255)
    steps[49], steps[149] = pair
    write(tmp_path, from_steps(steps))
    code, figures = run(tmp_path)
    lsb = (253 + sum(pair)) / 255
    big = max(pair, key=lambda step: abs(step / lsb - 1))
    assert code == 0
    assert figures["dnl_worst_code"] == worst_code
    assert figures["dnl_max_lsb"] == pytest.approx(abs(big / lsb - 1), abs=1e-3)
    assert figures["dnl_max_lsb"] > 0.85


def test_not_monotonic(tmp_path):
    steps = np.ones(255)
    steps[63] = -0.2
    write(tmp_path, from_steps(steps))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dnl_worst_code"] == 64
    assert figures["dnl_max_lsb"] == pytest.approx(1 + 0.2 * 255 / 253.8, abs=1e-3)


def test_flat_step_is_not_monotonic(tmp_path):
    steps = np.ones(255)
    steps[199] = 0
    write(tmp_path, from_steps(steps))
    code, figures = run(tmp_path)
    lsb = 254 / 255
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dnl_worst_code"] == 200
    assert figures["dnl_max_lsb"] == pytest.approx(1, abs=1e-3)
    assert figures["lsb_ua"] == pytest.approx(12 * lsb, rel=1e-4)


def test_leakage_keeps_its_sign(tmp_path):
    write(tmp_path, from_steps(np.ones(255)) - 2 * LEAKAGE)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["leakage_ua"] == pytest.approx(-0.005, rel=1e-3)
    assert figures["lsb_ua"] == pytest.approx(12.0, rel=1e-4)


def test_reversed_ramp_fails(tmp_path):
    write(tmp_path, from_steps(np.ones(255))[::-1])
    code, figures = run(tmp_path)
    assert code != 0
    assert "dnl_max_lsb" not in figures


def test_extra_code_fails(tmp_path):
    # codes 0 to 256
    write(tmp_path, LEAKAGE + LSB * np.arange(257))
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_unfilled_vector_fails(tmp_path):
    write(tmp_path, np.arange(256.0))
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_file(tmp_path):
    write_gates(tmp_path, settled())
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("case", ["dnl_short.txt", "dnl_garbled.txt", "dnl_empty.txt", "dnl_nan.txt"])
def test_bad_file(tmp_path, case):
    write_gates(tmp_path, settled())
    (tmp_path / "array_current.txt").write_text((CASES / case).read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_gates_on_their_rails(tmp_path):
    write(tmp_path, from_steps(np.ones(255)))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gate_residue_mv"] == 0


def test_gate_residue_known_answer(tmp_path):
    # gate7 2 mV above vss at code 128 (on), gate2 0.3 mV below vin_ctrl at code 9 (off)
    table = settled()
    table[128, 8] = 2e-3
    table[9, 3] = SUPPLY - 0.3e-3
    write(tmp_path, from_steps(np.ones(255)), table)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gate_residue_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gate_residue_code"] == 128
    assert figures["gate_residue_gate"] == 7


def test_gate_residue_follows_vin_ctrl(tmp_path):
    # vin_ctrl sags 5 mV at code 0 and every off gate follows it, so nothing is off its rail
    # but gate4, which stops 1.5 mV short of the sagging rail
    table = settled()
    table[0, :] = SUPPLY - 5e-3
    table[0, 5] = SUPPLY - 6.5e-3
    write(tmp_path, from_steps(np.ones(255)), table)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gate_residue_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["gate_residue_code"] == 0
    assert figures["gate_residue_gate"] == 4


# Two residues, in volts, placed as (code, column) with column 1 + gate; the larger sets the figure.
RESIDUES = [
    (((64, 7, 1e-3), (200, 8, -0.4e-3)), 64, 6, 1.0),
    (((64, 7, 0.4e-3), (200, 8, -1e-3)), 200, 7, 1.0),
]


@pytest.mark.parametrize("places, worst_code, worst_gate, worst_mv", RESIDUES)
def test_gate_residue_worst_in_both_orders(tmp_path, places, worst_code, worst_gate, worst_mv):
    table = settled()
    for row, column, offset in places:
        table[row, column] += offset
    write(tmp_path, from_steps(np.ones(255)), table)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gate_residue_mv"] == pytest.approx(worst_mv, abs=1e-3)
    assert figures["gate_residue_code"] == worst_code
    assert figures["gate_residue_gate"] == worst_gate


def test_gates_on_the_wrong_rails_read_the_supply(tmp_path):
    # every gate on the opposite rail reads the whole supply
    table = settled()
    table[:, 1:] = SUPPLY - table[:, 1:]
    write(tmp_path, from_steps(np.ones(255)), table)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["gate_residue_mv"] == pytest.approx(1100, rel=1e-6)


def test_missing_gate_file(tmp_path):
    write(tmp_path, from_steps(np.ones(255)))
    (tmp_path / "gate_sample.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("case", ["dnl_gates_short.txt", "dnl_gates_garbled.txt", "dnl_gates_codes.txt"])
def test_bad_gate_file(tmp_path, case):
    write(tmp_path, from_steps(np.ones(255)))
    (tmp_path / "gate_sample.txt").write_text((CASES / case).read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures
