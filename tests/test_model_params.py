import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_params.py"
CASES = ROOT / "tests" / "cases"
LSB = 20e-6
LEAKAGE = 0.1e-6
VIN = 1.2
VOUT_POINTS = [0.0225 * k for k in range(43)]


def sink_curve(v):
    return 1.5e-3 * v / 0.9


def full_curve(v):
    return 255 * LSB * (1.5 - 0.5 * v / 0.9) + LEAKAGE


def zero_curve(v):
    return LEAKAGE * (0.5 + 0.5 * v / 0.9)


def write_sweep(path, rows, names):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, comparators="model_comparators.log", codes=256, second_gain=1.05,
              array_log="Total elapsed time (seconds) = 11.8\n", sink_points=VOUT_POINTS):
    (folder / "comparators.log").write_text((CASES / comparators).read_text())
    (folder / "array.log").write_text(array_log)
    (folder / "discharge.log").write_text("Total elapsed time (seconds) = 0.9\n")
    write_sweep(folder / "discharge_vout.txt", [(v, sink_curve(v)) for v in sink_points],
                ["v-sweep", "i_sink"])
    write_sweep(folder / "array_codes.txt",
                [(code, LEAKAGE + code * LSB) for code in range(codes)], ["v-sweep", "i(vvout)"])
    write_sweep(folder / "array_vout_0.txt", [(v, zero_curve(v)) for v in VOUT_POINTS],
                ["v-sweep", "i(vvout)"])
    write_sweep(folder / "array_vout_255.txt", [(v, full_curve(v)) for v in VOUT_POINTS],
                ["v-sweep", "i(vvout)"])
    middle = [(v, zero_curve(v) + 128 * LSB * (full_curve(v) - zero_curve(v)) / (255 * LSB))
              for v in VOUT_POINTS]
    write_sweep(folder / "array_vout_128.txt", middle, ["v-sweep", "i(vvout)"])
    write_sweep(folder / "array_vin_255.txt",
                [(v, second_gain * full_curve(v), VIN + 0.05) for v in VOUT_POINTS],
                ["v-sweep", "i(vvout)", "v(vin)"])


def run(folder):
    output = folder / "params.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output),
                             "--vin", str(VIN), "--fclk", "1e7"], capture_output=True, text=True)
    params = {}
    if result.returncode == 0:
        for line in output.read_text().splitlines():
            name, value = line.split()
            params[name] = float(value)
    return result.returncode, params, result.stderr


def test_known_run(tmp_path):
    write_run(tmp_path)
    code, params, _ = run(tmp_path)
    assert code == 0
    assert params["tap_main"] == pytest.approx(0.8999042)
    assert params["tap_low"] == pytest.approx(0.8774065)
    assert params["tap_high"] == pytest.approx(0.9448994)
    assert params["offset_main"] == pytest.approx(0.899956 - 0.8999042, abs=1e-7)
    assert params["offset_low"] == pytest.approx(0.877259 - 0.8774065, abs=1e-7)
    assert params["offset_high"] == pytest.approx(0.944351 - 0.9448994, abs=1e-7)
    assert params["tap_upper"] == pytest.approx(0.9074042)
    assert params["offset_upper"] == pytest.approx(0.90761 - 0.9074042, abs=1e-7)
    assert params["curve_sink.40"] == pytest.approx(sink_curve(0.9))
    assert params["curve_sink.20"] == pytest.approx(sink_curve(0.45))
    assert params["clock_period"] == pytest.approx(100e-9)
    assert params["i_code.0"] == pytest.approx(LEAKAGE)
    assert params["i_code.255"] == pytest.approx(LEAKAGE + 255 * LSB)
    assert params["i_code.17"] == pytest.approx(LEAKAGE + 17 * LSB)
    assert params["curve_vout.40"] == pytest.approx(0.9)
    assert params["curve_full.40"] == pytest.approx(full_curve(0.9))
    assert params["curve_zero.0"] == pytest.approx(zero_curve(0.0))


def test_delay_takes_the_slower_edge_in_either_order(tmp_path):
    write_run(tmp_path)
    _, params, _ = run(tmp_path)
    assert params["delay_main"] == pytest.approx(3.705e-9)
    assert params["delay_high"] == pytest.approx(4.157e-9)
    assert params["delay_upper"] == pytest.approx(3.918e-9)


def test_supply_slope(tmp_path):
    write_run(tmp_path, second_gain=1.05)
    _, params, _ = run(tmp_path)
    assert params["vin_slope"] == pytest.approx(1.0)
    write_run(tmp_path, second_gain=0.95)
    _, params, _ = run(tmp_path)
    assert params["vin_slope"] == pytest.approx(-1.0)


def test_scaling_check_at_code_128(tmp_path):
    write_run(tmp_path)
    _, _, stderr = run(tmp_path)
    assert "within 0.00 %" in stderr


@pytest.mark.parametrize("case", ["model_comparators_outside.log", "model_comparators_garbled.log",
                                  "model_comparators_error.log"])
def test_bad_comparator_run_fails(tmp_path, case):
    write_run(tmp_path, comparators=case)
    code, _, _ = run(tmp_path)
    assert code != 0


def test_missing_comparator_figure_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "comparators.log").read_text()
    (tmp_path / "comparators.log").write_text(text.replace("trip_high", "trip_other"))
    code, _, _ = run(tmp_path)
    assert code != 0


def test_short_code_sweep_fails(tmp_path):
    write_run(tmp_path, codes=255)
    code, _, _ = run(tmp_path)
    assert code != 0


def test_array_error_fails(tmp_path):
    write_run(tmp_path, array_log="doAnalyses: TRAN: Timestep too small\nrun simulation(s) aborted\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "array_vout_0.txt").unlink()
    code, _, _ = run(tmp_path)
    assert code != 0


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "array_vout_255.txt").write_text("v-sweep i(vvout)\n0.0 1e-3\n0.9 nan\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_missing_discharge_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "discharge_vout.txt").unlink()
    code, _, _ = run(tmp_path)
    assert code != 0


def test_discharge_on_other_points_fails(tmp_path):
    write_run(tmp_path, sink_points=[0.045 * k for k in range(22)])
    code, _, _ = run(tmp_path)
    assert code != 0


def test_discharge_error_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "discharge.log").write_text("Error: no such subcircuit discharge\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_missing_upper_figure_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "comparators.log").read_text()
    (tmp_path / "comparators.log").write_text(text.replace("delay_upper_down", "delay_upper_other"))
    code, _, _ = run(tmp_path)
    assert code != 0
