import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_run.py"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_run  # noqa: E402


def write_run(path, codes, vdd=1.2):
    """A wrdata file with one row per code: time, VOUT, then each bit with its time column."""
    rows = []
    for index, code in enumerate(codes):
        time = index * 100e-9
        row = [time, 0.9]
        for bit in range(8):
            row += [time, vdd if (code >> bit) & 1 else 0.0]
        rows.append(row)
    np.savetxt(path, np.array(rows))


def test_decode_known_codes(tmp_path):
    codes = [0, 1, 128, 178, 77, 255]
    write_run(tmp_path / "run.txt", codes)
    _, _, bits = plot_run.read_run(tmp_path / "run.txt")
    assert list(plot_run.decode(bits, 0.6)) == codes


def test_decode_is_not_bit_reversed(tmp_path):
    # 1 reversed is 128 and 178 reversed is 77
    write_run(tmp_path / "run.txt", [1, 178])
    _, _, bits = plot_run.read_run(tmp_path / "run.txt")
    assert list(plot_run.decode(bits, 0.6)) == [1, 178]


def test_threshold_splits_levels():
    bits = np.array([[0.59] * 8, [0.61] * 8])
    assert list(plot_run.decode(bits, 0.6)) == [0, 255]


def test_plot_written(tmp_path):
    write_run(tmp_path / "run.txt", range(0, 256, 5))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.txt"), str(tmp_path / "run.png")])
    assert result.returncode == 0
    assert (tmp_path / "run.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 0.9 0 nan " + "0 0 " * 7 + "\n" + "1 0.9 " + "1 0 " * 8 + "\n"])
def test_bad_input_fails(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.txt"), str(tmp_path / "run.png")],
                            capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "run.png").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt"), str(tmp_path / "run.png")],
                            capture_output=True)
    assert result.returncode != 0


def test_codes_per_cycle_takes_the_value_after_each_edge():
    # the code moves at 55 ns into each 100 ns cycle, to 10, 18 and then 14
    time = np.array([0, 55e-9, 155e-9, 255e-9, 300e-9])
    code = np.array([2, 10, 18, 14, 14])
    samples, codes = plot_run.codes_per_cycle(time, code, 0, 300e-9)
    assert np.allclose(samples, [95e-9, 195e-9, 295e-9])
    assert list(codes) == [10, 18, 14]


def test_window_outside_the_run_fails(tmp_path):
    write_run(tmp_path / "run.txt", [0, 1, 2, 3])
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.txt"), str(tmp_path / "run.png"),
                             "--window", "1e-6", "2e-6"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "run.png").exists()


def test_window_inside_the_run_plots(tmp_path):
    write_run(tmp_path / "run.txt", list(range(20)))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.txt"), str(tmp_path / "run.png"),
                             "--window", "0.5e-6", "1.5e-6", "--zoom", "0.5e-6", "1.5e-6"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    # the cycle codes printed for the zoom are those of the window, 5 to 14 at 100 ns a code
    printed = [int(line.split()[1]) for line in result.stdout.splitlines()[1:]]
    assert printed[0] == 5 and printed[-1] == 14
