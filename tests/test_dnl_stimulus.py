import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "dnl_stimulus.py"
VDD = 1.1


CARRY = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)


def write(folder, *options):
    """Each PWL source of the written include as arrays of time and level, and the stop time."""
    output = folder / "dnl_stimulus.inc"
    subprocess.run([sys.executable, str(SCRIPT), str(output), *options], check=True)
    return parse(output.read_text())


def parse(text):
    result = {}
    for name, body in re.findall(r"^(v\w+) \S+ 0 pwl\(\n(.*?)\n\+ \)", text, re.M | re.S):
        times, levels = [], []
        for line in body.splitlines():
            time, level = line[1:].split()
            times.append(float(time.rstrip("n")) * 1e-9)
            levels.append(VDD if level == "{vdd}" else float(level))
        result[name] = (np.array(times), np.array(levels))
    stop = float(re.search(r"^\.param tstop=([\d.]+)n$", text, re.M).group(1)) * 1e-9
    return result, stop


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    return write(tmp_path_factory.mktemp("stimulus"))


@pytest.fixture(scope="module")
def carry(tmp_path_factory):
    return write(tmp_path_factory.mktemp("carry"), "--codes", "carry")


def level(source, time):
    return np.interp(time, *source)


def rising_edges(clock):
    times, levels = clock
    return times[1:][(levels[:-1] == 0) & (levels[1:] > 0)] - 0.5e-9


def test_every_source_is_written(sources):
    names, _ = sources
    assert sorted(names) == ["vclk"] + [f"vtc{bit}" for bit in range(8)]


def test_times_increase(sources):
    names, _ = sources
    for times, _ in names.values():
        assert np.all(np.diff(times) > 0)


def test_cycle_lengths(sources):
    names, stop = sources
    edges = rising_edges(names["vclk"])
    assert len(edges) == 260
    assert edges[0] == pytest.approx(25e-9)
    periods = np.diff(edges)
    # code k is held from edges[k + 3] to edges[k + 4]
    assert periods[3] == pytest.approx(25e-9)        # code 0
    assert periods[3 + 1] == pytest.approx(15e-9)  # code 1 turns on group 0
    assert periods[3 + 4] == pytest.approx(15e-9)  # code 4 turns on group 2
    assert periods[3 + 8] == pytest.approx(25e-9)    # code 8 turns on group 3
    assert periods[3 + 128] == pytest.approx(25e-9)  # code 128 turns on group 7
    assert periods[3 + 129] == pytest.approx(15e-9)
    assert np.sum(periods[3:] > 20e-9) == 32
    assert stop == pytest.approx(edges[-1] + 1e-9)
    assert stop == pytest.approx(4.261e-6)


def test_code_is_steady_at_each_edge(sources):
    names, _ = sources
    edges = rising_edges(names["vclk"])
    for code in range(256):
        # test_code holds code k at edges[k + 2], where the controller registers it, and the
        # code register holds it from edges[k + 3]
        sampled = sum((level(names[f"vtc{bit}"], edges[code + 2]) > VDD / 2) << bit for bit in range(8))
        assert sampled == code
        for bit in range(8):
            before = level(names[f"vtc{bit}"], edges[code + 2] - 1e-9)
            after = level(names[f"vtc{bit}"], edges[code + 2] + 1e-9)
            assert before == after


def test_code_changes_on_falling_edge(sources):
    names, _ = sources
    edges = rising_edges(names["vclk"])
    times, levels = names["vtc0"]
    middles = times[1:][levels[1:] != levels[:-1]] - 0.5e-9
    assert middles[0] == pytest.approx(edges[2] + 2.5e-9)
    assert level(names["vclk"], middles[0] - 1.0e-9) == VDD
    assert level(names["vclk"], middles[0] + 1.0e-9) == 0


def sampled(names, time):
    return sum((level(names[f"vtc{bit}"], time) > VDD / 2) << bit for bit in range(8))


def test_carry_codes_at_each_edge(carry):
    names, stop = carry
    edges = rising_edges(names["vclk"])
    assert len(edges) == 4 + len(CARRY)
    for index, code in enumerate(CARRY):
        assert sampled(names, edges[index + 2]) == code
    assert stop == pytest.approx(edges[-1] + 1e-9)


def test_carry_cycle_lengths(carry):
    names, stop = carry
    periods = np.diff(rising_edges(names["vclk"]))[3:]
    long_codes = [code for code, period in zip(CARRY, periods) if period > 20e-9]
    # 0 starts the sweep, 8 to 128 turn on a group of 8 units or more, and 7, 15 ... 255
    # turn on several groups at once
    assert long_codes == [0, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255]
    assert stop == pytest.approx(4 * 25e-9 + 12 * 25e-9 + 4 * 15e-9 + 1e-9)


def test_test_code_delay_moves_test_code_alone(tmp_path):
    names, stop = write(tmp_path, "--codes", "carry", "--test-code-delay", "0")
    edges = rising_edges(names["vclk"])
    assert stop == pytest.approx(461e-9)
    for index, code in enumerate(CARRY):
        # a test_code that feeds the code register directly holds the value at its own edge
        assert sampled(names, edges[index + 3]) == code
        assert sampled(names, edges[index + 2]) == (CARRY[index - 1] if index > 0 else 0)


def test_code_list_option(tmp_path):
    names, _ = write(tmp_path, "--codes", "0,5,6,255")
    edges = rising_edges(names["vclk"])
    assert [sampled(names, edges[index + 2]) for index in range(4)] == [0, 5, 6, 255]


@pytest.mark.parametrize("codes", ["1,2,255", "0,2,1,255", "0,7,200", "0,x,255"])
def test_bad_code_list(tmp_path, codes):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "out.inc"), "--codes", codes],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.inc").exists()
