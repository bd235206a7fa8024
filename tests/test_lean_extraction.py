import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lean_extraction.py"
CASES = ROOT / "tests" / "cases"


def run(case, folder):
    output = folder / "lean.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(output)],
                            capture_output=True, text=True)
    return result, output


def test_drops_dummy_and_small_couplings(tmp_path):
    result, output = run("lean_array.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    devices = [line.split()[0] for line in lines if line.startswith("X")]
    capacitors = [line.split()[0] for line in lines if line.startswith("C")]
    assert devices == ["X1", "X2", "X3"]
    assert capacitors == ["C0", "C2", "C3"]
    assert "1 shorted dummies and 1 capacitors under 0.1 fF (0.1 fF) dropped, 6.1 fF kept" in result.stdout


def test_continuation_is_joined(tmp_path):
    result, output = run("lean_array.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    x2 = [line for line in output.read_text().splitlines() if line.startswith("X2")]
    assert x2 and x2[0].endswith("w=3.3 l=0.35")


def test_device_with_a_gate_is_kept(tmp_path):
    # X3 has three terminals on vin and its gate on gate1, so it is a unit, not a dummy
    result, output = run("lean_array.spice", tmp_path)
    assert "X3 vout gate1 vin vin" in output.read_text()


@pytest.mark.parametrize("case", ["lean_bad_value.spice", "lean_no_ends.spice",
                                  "lean_three_terminals.spice", "no_such_file.spice"])
def test_bad_input_fails(tmp_path, case):
    result, output = run(case, tmp_path)
    assert result.returncode != 0
    assert not output.exists()
