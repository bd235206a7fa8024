from pathlib import Path

import numpy as np
import pytest

from test_dnl import run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CARRY = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)
UNIT = 12e-6
LEAKAGE = 5e-9
SUPPLY = 1.1


def group_currents(steps):
    """Group currents of a binary array whose step of class j (lowest zero bit of c at j) is steps[j] units."""
    groups = []
    for step in steps:
        groups.append(step * UNIT + sum(groups))
    return np.array(groups)


def code_currents(groups, codes):
    bits = (np.array(codes)[:, None] >> np.arange(8)) & 1
    return LEAKAGE + bits @ groups


def write(folder, codes, currents):
    """Code and current, each beside the code as the scale, as wrdata writes them."""
    text = "".join(f" {code:.10e}  {code:.10e}  {code:.10e}  {value:.10e} \n"
                   for code, value in zip(codes, currents))
    (folder / "array_current.txt").write_text(text)
    write_gates(folder, codes)


def write_gates(folder, codes):
    """Every gate on its rail: vss for a group that is on, vin_ctrl when off."""
    lines = []
    for code in codes:
        gates = [0.0 if int(code) >> bit & 1 else SUPPLY for bit in range(8)]
        values = [code, SUPPLY] + gates
        lines.append("".join(f" {code:.10e}  {value:.10e}" for value in values) + " \n")
    (folder / "gate_sample.txt").write_text("".join(lines))


def lsb_units(steps):
    """Full scale over 255, in units: class j occurs 2 ** (7 - j) times from code 0 to 255."""
    return sum(step * 2 ** (7 - bit) for bit, step in enumerate(steps)) / 255


def test_ideal_array(tmp_path):
    write(tmp_path, CARRY, code_currents(group_currents(np.ones(8)), CARRY))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dnl_max_lsb"] < 1e-6
    assert figures["monotonic"] == 1
    assert figures["lsb_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["leakage_ua"] == pytest.approx(0.005, rel=1e-6)
    assert figures["gate_residue_mv"] == 0


def test_known_answer(tmp_path):
    # group 7 carries 0.6 units too many: the 127 to 128 step is 1.6 units, and the LSB is 255.6 / 255 units
    groups = group_currents(np.ones(8))
    groups[7] += 0.6 * UNIT
    write(tmp_path, CARRY, code_currents(groups, CARRY))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(1.6 * 255 / 255.6 - 1, abs=1e-4)
    assert figures["dnl_worst_code"] == 128
    assert figures["lsb_ua"] == pytest.approx(12 * 255.6 / 255, rel=1e-5)
    assert figures["monotonic"] == 1


def test_scale_of_the_currents(tmp_path):
    # twice the current in every code: the LSB and leakage double and the DNL stays
    groups = group_currents(np.ones(8))
    groups[7] += 0.6 * UNIT
    write(tmp_path, CARRY, 2 * code_currents(groups, CARRY))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(1.6 * 255 / 255.6 - 1, abs=1e-4)
    assert figures["lsb_ua"] == pytest.approx(24 * 255.6 / 255, rel=1e-5)
    assert figures["leakage_ua"] == pytest.approx(0.01, rel=1e-5)


def test_group_of_twice_its_share(tmp_path):
    # group 2 at 8 units: the 3 to 4 step is 5 units and every later carry step -3
    groups = group_currents(np.ones(8))
    groups[2] *= 2
    write(tmp_path, CARRY, code_currents(groups, CARRY))
    code, figures = run(tmp_path)
    lsb = 259 / 255
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["lsb_ua"] == pytest.approx(12 * lsb, rel=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(3 / lsb + 1, abs=1e-4)
    assert figures["dnl_worst_code"] in (8, 16, 32, 64, 128)


# Step sizes in units at two classes, and the code above the step that must be the worst
WORST = [
    (((3, 1.6), (6, 0.1)), 64),    # +0.6 then -0.9
    (((3, 0.1), (6, 1.6)), 8),     # -0.9 then +0.6
    (((3, 0.4), (6, 1.9)), 64),    # -0.6 then +0.9
    (((3, 1.9), (6, 0.4)), 8),     # +0.9 then -0.6
]


@pytest.mark.parametrize("pair, worst_code", WORST)
def test_worst_in_both_orders(tmp_path, pair, worst_code):
    steps = np.ones(8)
    for bit, step in pair:
        steps[bit] = step
    write(tmp_path, CARRY, code_currents(group_currents(steps), CARRY))
    code, figures = run(tmp_path)
    lsb = lsb_units(steps)
    assert code == 0
    assert figures["dnl_worst_code"] == worst_code
    assert figures["dnl_max_lsb"] == pytest.approx(max(abs(steps / lsb - 1)), abs=1e-4)
    assert figures["dnl_max_lsb"] > 0.5


def test_same_figures_as_the_full_sweep(tmp_path):
    rng = np.random.default_rng(7)
    steps = 1 + 0.2 * rng.standard_normal(8)
    groups = group_currents(steps)
    full = tmp_path / "full"
    carry = tmp_path / "carry"
    full.mkdir()
    carry.mkdir()
    write(full, range(256), code_currents(groups, range(256)))
    write(carry, CARRY, code_currents(groups, CARRY))
    full_code, full_figures = run(full)
    carry_code, carry_figures = run(carry)
    assert full_code == 0 and carry_code == 0
    assert carry_figures["dnl_max_lsb"] == pytest.approx(full_figures["dnl_max_lsb"], abs=1e-4)
    assert carry_figures["lsb_ua"] == pytest.approx(full_figures["lsb_ua"], rel=1e-6)
    assert carry_figures["monotonic"] == full_figures["monotonic"]

    # both worst codes sit above a step of the same class
    def step_class(code):
        below = code - 1
        return (~below & code).bit_length() - 1
    assert step_class(int(carry_figures["dnl_worst_code"])) == step_class(int(full_figures["dnl_worst_code"]))


def test_missing_file(tmp_path):
    write_gates(tmp_path, CARRY)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_gate_file(tmp_path):
    write(tmp_path, CARRY, code_currents(group_currents(np.ones(8)), CARRY))
    (tmp_path / "gate_sample.txt").unlink()
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("missing", [1, 2, 4, 8, 64, 128, 255])
def test_missing_code(tmp_path, missing):
    # each of these codes ends the only step of its class, or is the top of the range
    codes = [code for code in CARRY if code != missing]
    write(tmp_path, codes, code_currents(group_currents(np.ones(8)), codes))
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_another_step_of_the_class_will_do(tmp_path):
    # Without code 3 the class 2 step from 3 to 4 is lost, and 11 to 12 brings the class back
    codes = [code for code in CARRY if code != 3]
    write(tmp_path, codes, code_currents(group_currents(np.ones(8)), codes))
    code, figures = run(tmp_path)
    assert code != 0
    codes = sorted(set(CARRY) - {3} | {11, 12})
    write(tmp_path, codes, code_currents(group_currents(np.ones(8)), codes))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["dnl_max_lsb"] < 1e-6


@pytest.mark.parametrize("case", ["dnl_carry_no_64.txt", "dnl_carry_garbled.txt", "dnl_carry_two_columns.txt",
                                  "dnl_carry_scale.txt", "dnl_carry_order.txt"])
def test_bad_file(tmp_path, case):
    write_gates(tmp_path, CARRY)
    (tmp_path / "array_current.txt").write_text((CASES / case).read_text())
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_gate_codes_differ(tmp_path):
    write(tmp_path, CARRY, code_currents(group_currents(np.ones(8)), CARRY))
    write_gates(tmp_path, [code if code != 32 else 33 for code in CARRY])
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_fractional_code(tmp_path):
    codes = [code + 0.5 if code == 15 else code for code in CARRY]
    write(tmp_path, codes, code_currents(group_currents(np.ones(8)), CARRY))
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures
