import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_model.py"


def run(tmp_path, text):
    trace = tmp_path / "trace.txt"
    trace.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(trace), str(tmp_path / "model.png")],
                          capture_output=True, text=True)


def test_known_peak(tmp_path):
    result = run(tmp_path, "100.0 0.100000 8\n200.0 0.950000 127\n300.0 0.900000 3\n")
    assert result.returncode == 0, result.stderr
    assert "peak_vout_mv = 950.00, peak_code = 127" in result.stdout
    assert (tmp_path / "model.png").stat().st_size > 1000


def test_garbled_trace_fails(tmp_path):
    result = run(tmp_path, "100.0 0.1 8\n200.0 abc 127\n")
    assert result.returncode != 0
    assert not (tmp_path / "model.png").exists()


def test_code_out_of_range_fails(tmp_path):
    result = run(tmp_path, "100.0 0.1 8\n200.0 0.2 256\n")
    assert result.returncode != 0


def test_time_going_back_fails(tmp_path):
    result = run(tmp_path, "200.0 0.1 8\n100.0 0.2 9\n")
    assert result.returncode != 0
