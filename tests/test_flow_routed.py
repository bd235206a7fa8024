import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import flow_routed  # noqa: E402


def netlist():
    return flow_routed.parse_netlist((CASES / "flow_final.v").read_text())


def test_netlist_ports_and_escaped_names():
    top, ports, instances = netlist()
    assert top == "top"
    assert ports == {"a": "a", "clk": "clk", "q[0]": "q0", "q[1]": "q1"}
    assert instances[1] == ("sky130_fd_sc_hd__dfrtp_1", "r[0]$_DFF_",
                            {"CLK": "clk", "D": "_1_", "Q": "r[0]", "RESET_B": "net9"})
    assert instances[2] == ("sky130_fd_sc_hd__conb_1", "tie", {"HI": "net9"})


@pytest.mark.parametrize("change", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace(" wire _1_;", " assign _1_ = a;"),
    lambda text: text.replace(".A(a),", ".A(a), .A(clk),"),
    lambda text: text.replace("module top", "top"),
])
def test_garbled_netlist_fails(change):
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.parse_netlist(change((CASES / "flow_final.v").read_text()))


def test_spef_caps_in_pf_with_escapes():
    caps = flow_routed.read_spef_caps((CASES / "flow_final.spef").read_text())
    assert caps["r[0]"] == pytest.approx(0.004)
    assert caps["q[1]"] == pytest.approx(0.012)
    assert caps["_1_"] == pytest.approx(0.0025)


def test_spef_without_unit_fails():
    text = (CASES / "flow_final.spef").read_text().replace("*C_UNIT 1 FF\n", "")
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_spef_caps(text)


def test_junctions_follow_the_width():
    line = flow_routed.device_line("X3 a_1_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    assert line.startswith("X3 a_1_47_h A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    values = dict(word.split("=") for word in line.split()[6:])
    assert float(values["ad"]) == pytest.approx(0.42 * 0.29, rel=1e-3)
    assert float(values["ps"]) == pytest.approx(2 * (0.42 + 0.29), rel=1e-3)
    kept = "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2 ps=2"
    assert flow_routed.device_line(kept) == kept


def test_cells_bring_their_subcells():
    cells = flow_routed.read_cells(CASES / "flow_cells.spice")
    assert cells["sky130_fd_sc_hd__dfrtp_1"][0] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text = flow_routed.cells_text(cells, {"sky130_fd_sc_hd__pair"})
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text and ".subckt sky130_fd_sc_hd__pair " in text
    assert "nand2_1" not in text
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.cells_text(cells, {"sky130_fd_sc_hd__inv_1"})


def test_spice_of_the_netlist():
    top, ports, instances = netlist()
    cells = flow_routed.read_cells(CASES / "flow_cells.spice")
    caps = flow_routed.read_spef_caps((CASES / "flow_final.spef").read_text())
    text = flow_routed.to_spice(top, ports, instances, cells, caps, port_order=["a", "clk", "q0", "q1"])
    lines = text.splitlines()
    assert ".subckt top a clk q0 q1 vdd vss" in lines
    assert "xr_0___DFF_ clk _1_ net9 vss vss vdd vdd r_0_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xout1 q0 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2" in lines
    assert any(line.startswith("xtie vss vss vdd vdd net9 open_") for line in lines)
    assert any(line.split()[1:] == ["r_0_", "vss", "0.004p"] for line in lines)


def test_spice_refuses_a_net_without_capacitance_and_an_open_input():
    top, ports, instances = netlist()
    cells = flow_routed.read_cells(CASES / "flow_cells.spice")
    caps = flow_routed.read_spef_caps((CASES / "flow_final.spef").read_text())
    order = ["a", "clk", "q0", "q1"]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.to_spice(top, ports, instances, cells, {k: v for k, v in caps.items() if k != "r[0]"}, port_order=order)
    del instances[0][2]["B"]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.to_spice(top, ports, instances, cells, caps, port_order=order)


def test_stimulus_reaches_the_longest_paths():
    # A plain model of the controller, as its case table gives it
    rows = flow_routed.stimulus()
    assert 20 <= len(rows) <= 40
    code, crossing, below_prev, held = 0, 0, 1, 0
    carried = saturated = down_at_zero = up8_carried = borrowed = False
    for row in rows:
        if not row["rst_n"]:
            code, crossing, below_prev, held = 0, 0, 1, 0
            continue
        # two edges of the reset synchroniser
        if held < 2:
            held += 1
            continue
        if row["test_en"]:
            code = crossing = row["test_code"]
        elif row["over"]:
            code = crossing = 0
        elif row["under"]:
            saturated |= code >= 248
            up8_carried |= code >> 3 == 0b01111
            code = min(code + 8, 255) if code < 248 else 255
        elif row["below"] != below_prev:
            carried |= code + crossing >= 256 and (code & 1) and (crossing & 1)
            code = crossing = (code + crossing) // 2
        elif row["below"]:
            code = min(code + 1, 255)
        else:
            down_at_zero |= code == 0
            borrowed |= code == 128
            code = max(code - 1, 0)
        below_prev = row["below"]
    assert carried and saturated and down_at_zero and up8_carried and borrowed


def test_pwl_edges_at_their_times():
    text = flow_routed.pwl([(0.0, 0), (157.93, 1), (257.93, 1), (357.93, 0)])
    assert text == "0 0 157.93n 0 158.93n 1.1 357.93n 1.1 358.93n 0"


def test_stimulus_deck_changes_comparators_and_chip_inputs_late():
    rows = [{"rst_n": 0, "below": 0, "under": 0, "over": 0, "test_en": 0, "test_code": 0},
            {"rst_n": 1, "below": 1, "under": 0, "over": 0, "test_en": 0, "test_code": 5}]
    text = flow_routed.write_stimulus_spice(rows)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert "157.93n 0 158.93n 1.1" in lines["vbelow"]
    assert "160n 0 161n 1.1" in lines["vrst_n"]
    assert "160n 0 161n 1.1" in lines["vtest_code0"] and "160n" in lines["vtest_code2"]
    assert "160n" not in lines["vtest_code1"]
    assert ".csparam tstop=2.51e-07" in text


def waves(rise_ns, level=1.1):
    times = [0.0, rise_ns * 1e-9, (rise_ns + 1) * 1e-9, 400e-9]
    low = [0.0, 0.0, 0.0, 0.0]
    high = [0.0, 0.0, level, level]
    values = {f"code{bit}": list(low) for bit in range(8)}
    values["code3"] = high
    values["test_cmp"] = list(low)
    return times, values


def test_samples_fall_just_before_each_edge():
    # code3 rises 5 ns after the edge that ends cycle 0, so cycle 0 reads 0 and cycle 1 reads 8
    times, values = waves(155)
    assert flow_routed.sample_routed(times, values, 3) == [(0, 0), (8, 0), (8, 0)]
    # rising 2 ns before that edge, it is already there in cycle 0
    times, values = waves(146)
    assert flow_routed.sample_routed(times, values, 2) == [(8, 0), (8, 0)]


def test_half_level_is_unknown():
    times, values = waves(155, level=0.55)
    assert flow_routed.sample_routed(times, values, 2) == [(0, 0), None]


def test_run_too_short_fails():
    times, values = waves(155)
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.sample_routed(times, values, 4)


def test_rtl_samples_and_unknowns():
    text = "sample 0 code 0 test_cmp 0\nsample 1 code x test_cmp 0\nsample 2 code 171 test_cmp 1\ndone\n"
    assert flow_routed.read_rtl(text, 3) == [(0, 0), None, (171, 1)]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_rtl(text, 4)


def test_compare_counts_differences_and_unknowns():
    rtl = [(0, 0), (8, 0), (128, 1), None]
    routed = [(0, 0), (8, 1), (0, 1), (3, 0)]
    assert flow_routed.compare(rtl, routed) == [1, 2, 3]
    assert flow_routed.compare(routed[:2], rtl[:2]) == [1]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.compare(rtl, routed[:3])


def test_waves_missing_a_column_fail(tmp_path):
    path = tmp_path / "routed.txt"
    path.write_text("time v(code0)\n0 0\n1e-9 1.1\n")
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_waves(path, ["code0", "code1"])
    path.write_text("time v(code0)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_waves(path, ["code0"])


def test_ngspice_errors_fail(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("Circuit: routed\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.check_ngspice_log(path)
    path.write_text("Circuit: routed\nWarning: Eta0 = -0.0286127 is negative.\n")
    flow_routed.check_ngspice_log(path)
