import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_table.py"
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_table  # noqa: E402


def write_log(folder, seconds_list):
    folder.mkdir(parents=True)
    lines = ["Circuit: test", "error_mv = 1.0"]
    lines += [f"Total elapsed time (seconds) = {seconds} " for seconds in seconds_list]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_minutes_per_bench(tmp_path):
    write_log(tmp_path / "dc" / "tt", [30.0, 90.0])
    write_log(tmp_path / "dc" / "tt_sample_1", [120.0])
    write_log(tmp_path / "step" / "tt", [300.0])
    table = cpu_table.bench_minutes(tmp_path, ["dc", "step"])
    # the last line of a run is its total, so dc is 90 s plus 120 s
    assert table["dc"] == (2, pytest.approx(3.5))
    assert table["step"] == (1, pytest.approx(5.0))


def test_table_printed(tmp_path):
    write_log(tmp_path / "iq" / "tt", [240.0])
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "iq"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| iq | 1 | 4.0 | 5 |" in result.stdout


def test_plan_left_out(tmp_path):
    write_log(tmp_path / "dnl" / "tt", [90.0])
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "dnl", "--no-plan"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| dnl | 1 | 1.5 |  |" in result.stdout


def test_run_without_time_fails(tmp_path):
    (tmp_path / "dc" / "tt").mkdir(parents=True)
    (tmp_path / "dc" / "tt" / "run.log").write_text("Total elapsed time (seconds) = abc\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "dc"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "| dc |" not in result.stdout


def test_missing_bench_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "load"], capture_output=True, text=True)
    assert result.returncode != 0
