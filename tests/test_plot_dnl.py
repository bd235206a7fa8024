import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_dnl.py"
CASES = ROOT / "tests" / "cases"


def write(path, currents):
    path.write_text("".join(f" {code:.8e}  {code:.8e}  {code:.8e}  {value:.8e}\n" for code, value in enumerate(currents)))


def run(tmp_path, *entries):
    return subprocess.run([sys.executable, str(SCRIPT), *entries, str(tmp_path / "dnl.png")],
                          capture_output=True, text=True)


def test_known_lsb_and_dnl(tmp_path):
    # 10 uA per code, with code 128 one half LSB high
    currents = 10e-6 * np.arange(256)
    currents[128] += 5e-6
    write(tmp_path / "a.txt", currents)
    result = run(tmp_path, f"tt={tmp_path / 'a.txt'}")
    assert result.returncode == 0, result.stderr
    assert "tt: lsb_ua = 10.000, dnl_max_lsb = 0.5000" in result.stdout
    assert (tmp_path / "dnl.png").stat().st_size > 1000


def test_garbled_input_fails(tmp_path):
    result = run(tmp_path, f"tt={CASES / 'dnl_garbled.txt'}")
    assert result.returncode != 0
    assert not (tmp_path / "dnl.png").exists()


def test_entry_without_label_fails(tmp_path):
    write(tmp_path / "a.txt", 10e-6 * np.arange(256))
    result = run(tmp_path, str(tmp_path / "a.txt"))
    assert result.returncode != 0
