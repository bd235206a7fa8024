import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    output = tmp_path_factory.mktemp("plant") / "plant_reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "plant_reader_tb", "-o", str(output),
                    str(ROOT / "tests" / "plant_reader_tb.sv"), str(ROOT / "model" / "ldo_plant.sv")],
                   check=True, capture_output=True, text=True)
    return output


def load(harness, case):
    path = CASES / case
    assert path.is_file(), path
    result = subprocess.run(["vvp", "-n", str(harness), f"+params={path}"], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_good_file_loads(harness):
    status, text = load(harness, "plant_params.txt")
    assert status == 0, text
    assert "parameters loaded" in text
    assert "error" not in text.lower()
    values = figures(text)
    assert values["curve_count"] == 22
    assert values["tap_upper"] == pytest.approx(0.9071234)
    assert values["offset_upper"] == pytest.approx(0.111e-3)
    assert values["delay_upper"] == pytest.approx(3.81e-9)
    assert values["i_code_255"] == pytest.approx(72.1146e-9 + 255 * 26.98884e-6, rel=1e-6)
    assert values["curve_sink_last"] == pytest.approx(1.5e-3 * 0.945 / 0.9, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("plant_params_missing_scalar.txt", "missing parameter delay_upper"),
    ("plant_params_repeated_scalar.txt", "repeated parameter tap_main"),
    ("plant_params_repeated_code.txt", "repeated code current i_code.17"),
    ("plant_params_missing_code.txt", "missing code current i_code.200"),
    ("plant_params_missing_point.txt", "missing curve point curve_sink.5"),
    ("plant_params_repeated_point.txt", "repeated curve point curve_full.3"),
    ("plant_params_garbled.txt", "unparsed line 12"),
    ("plant_params_absent.txt", "cannot open"),
])
def test_bad_file_fails(harness, case, message):
    path = CASES / case
    result = subprocess.run(["vvp", "-n", str(harness), f"+params={path}"], capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode != 0, text
    assert message in text
    assert "parameters loaded" not in text
