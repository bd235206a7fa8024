import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_kit_cells.py"

LIBRARY = """* library
.subckt cell_a A X
X0 A X n1 n2 model_a
.ends
.subckt cell_b A X
X0 A X n1 n2 model_b
.ends
"""


def run(tmp_path, *cells):
    library = tmp_path / "library.spice"
    library.write_text(LIBRARY)
    output = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(library), str(output), *cells],
                            capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else ""


def test_copies_only_the_named_cell(tmp_path):
    code, text = run(tmp_path, "cell_b")
    assert code == 0
    assert "model_b" in text and ".ends" in text
    assert "model_a" not in text


def test_unknown_cell_fails(tmp_path):
    code, _ = run(tmp_path, "cell_a", "cell_c")
    assert code != 0
