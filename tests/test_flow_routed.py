import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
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


def controller(rows):
    """A plain model of the controller as its case table gives it, one edge per row.

    Returns the case taken at each edge with the code before and after it and the sink after
    it, and the outputs (code, sink, test_cmp) as the transistor run samples them.
    """
    state = None
    reset_edges = 0
    steps, samples = [], []
    for row in rows:
        if not row["rst_n"]:
            reset_edges, state = 0, None
        if state is None:
            state = {"code": 0, "crossing": 0, "sink": 0, "below": 1, "under": 0, "armed": 1,
                     "halved": [0, 0], "test": [0, 0], "test_code": 0}
        samples.append((state["code"], state["sink"], state["test"][1] & row["below"]))

        # two edges of the reset synchroniser
        if reset_edges < 2 or not row["rst_n"]:
            reset_edges += row["rst_n"]
            steps.append(("reset", 0, 0, 0))
            continue

        code, crossing, sink = state["code"], state["crossing"], state["sink"]
        crossed = row["below"] != state["below"]
        armed = state["armed"] and not crossed
        halved = [0, state["halved"][0]]
        if state["test"][1]:
            case, code = "test", state["test_code"]
            crossing, sink, halved, armed = code, 0, [0, 0], state["armed"]
        elif row["over"]:
            case, code, crossing, sink = "over", 0, 0, 1
        elif row["under"]:
            case, code, sink = "under", min(code + 8, 255), 0
        elif state["under"] and state["armed"]:
            case, code, sink, armed = "quarter", code // 4, 0, 0
        elif row["upper"] and not any(state["halved"]):
            case, code, crossing, sink, halved = "halve", code // 2, code // 2, 1, [1, 0]
        elif crossed:
            case, code, sink = "mean", (code + crossing) // 2, 0
            crossing = code
        elif row["below"]:
            case, code, sink = "up", min(code + 1, 255), 0
        else:
            case, code = ("ignored" if row["upper"] else "down"), max(code - 1, 0)
        steps.append((case, state["code"], code, sink))
        state.update(code=code, crossing=crossing, sink=sink, below=row["below"], under=row["under"],
                     armed=armed, halved=halved, test=[row["test_en"], state["test"][0]],
                     test_code=row["test_code"])
    return steps, samples


def test_stimulus_reaches_the_longest_paths():
    rows = flow_routed.stimulus()
    assert 25 <= len(rows) <= 40
    steps, _ = controller(rows)
    cases = [(case, before, after) for case, before, after, _ in steps]

    # carries and clamps
    assert ("up", 127, 128) in cases and ("up", 255, 255) in cases
    assert ("mean", 129, 128) in cases and ("mean", 255, 251) in cases
    assert ("down", 128, 127) in cases and ("down", 0, 0) in cases
    assert ("under", 127, 135) in cases and ("under", 251, 255) in cases and ("under", 255, 255) in cases

    # only the first exit from under after reset quarters
    assert [step for step in cases if step[0] == "quarter"] == [("quarter", 255, 63)]
    assert sum(1 for index in range(1, len(rows)) if rows[index - 1]["under"] and not rows[index]["under"]) >= 2

    # halving, upper ignored at the two edges after it, and halved again at the third
    names = " ".join(case for case, _, _, _ in steps)
    assert "halve ignored ignored halve" in names

    # test mode entered and left four times, each loading test_code as registered one edge
    # before, so the 12 that arrives at the first test edge is not taken
    assert [after for case, _, after in cases if case == "test"] == [243, 127, 127, 247]
    assert 12 in [row["test_code"] for row in rows]


def test_stimulus_turns_the_sink_on_and_off():
    steps, samples = controller(flow_routed.stimulus())
    sinks = [sink for _, _, _, sink in steps]
    names = [case for case, _, _, _ in steps]
    turned_on = {names[index] for index in range(1, len(steps)) if sinks[index] and not sinks[index - 1]}
    turned_off = {names[index] for index in range(1, len(steps)) if sinks[index - 1] and not sinks[index]}
    assert turned_on == {"over", "halve"}
    assert turned_off == {"test", "mean"}

    # the sink is held over a step down
    assert any(name in ("down", "ignored") and sink for name, sink in zip(names, sinks))

    # test mode clears the halving history, so upper halves at the next edge
    assert "halve test halve" in " ".join(names)

    # every output is seen high and low in the samples
    for index in range(3):
        assert {sample[index] > 0 for sample in samples} == {False, True}


def test_stimulus_samples_of_the_rtl():
    # The samples of rtl/ldo_ctrl.sv on this stimulus in Icarus, as the flow bench printed them
    expected = [(0, 0, 0)] * 5 + [(8, 0, 0), (16, 0, 1), (243, 0, 0), (251, 0, 0), (255, 0, 0), (255, 0, 0),
                                  (63, 0, 0), (64, 0, 0), (32, 1, 0), (31, 1, 0), (30, 1, 0), (15, 1, 0),
                                  (127, 0, 0), (63, 1, 1), (127, 0, 0), (128, 0, 0), (129, 0, 0), (128, 0, 0),
                                  (127, 0, 0), (135, 0, 1), (247, 0, 0), (255, 0, 0), (255, 0, 0), (251, 0, 0),
                                  (0, 1, 0), (0, 1, 0), (0, 0, 0), (1, 0, 0), (0, 0, 0)]
    _, samples = controller(flow_routed.stimulus())
    assert samples == expected


def test_comparator_delays_from_the_constraints():
    delays = flow_routed.read_comparator_delays((CASES / "flow_constraint.sdc").read_text())
    assert delays == {"below": 7.5, "under": 6.25, "over": 8.1, "upper": 9.0}
    project = flow_routed.read_comparator_delays((ROOT / "flow" / "constraint.sdc").read_text())
    assert set(project) == {"below", "under", "over", "upper"}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("  set comparator_max_ns(upper) 9\n", ""),
    lambda text: text.replace("(upper) 9", "(upper) 9ns"),
    lambda text: text.replace("(upper) 9", "(upper) 60"),
    lambda text: text.replace("(upper) 9", "(under) 9"),
    lambda text: text + "set comparator_max_ns(sink) 5\n",
])
def test_comparator_delays_missing_or_garbled_fail(change):
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_comparator_delays(change((CASES / "flow_constraint.sdc").read_text()))


def test_pwl_edges_at_their_times():
    text = flow_routed.pwl([(0.0, 0), (157.93, 1), (257.93, 1), (357.93, 0)])
    assert text == "0 0 157.93n 0 158.93n 1.1 357.93n 1.1 358.93n 0"


def test_stimulus_deck_changes_each_comparator_at_its_own_delay():
    rows = [{"rst_n": 0, "below": 0, "under": 0, "over": 0, "upper": 0, "test_en": 0, "test_code": 0},
            {"rst_n": 1, "below": 1, "under": 1, "over": 1, "upper": 1, "test_en": 0, "test_code": 5}]
    delays = {"below": 7.5, "under": 6.25, "over": 8.1, "upper": 9.0}
    text = flow_routed.write_stimulus_spice(rows, delays)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert lines["vbelow"].endswith("157.5n 0 158.5n 1.1)")
    assert lines["vunder"].endswith("156.25n 0 157.25n 1.1)")
    assert lines["vover"].endswith("158.1n 0 159.1n 1.1)")
    assert lines["vupper"].endswith("159n 0 160n 1.1)")
    assert "160n 0 161n 1.1" in lines["vrst_n"]
    assert "160n 0 161n 1.1" in lines["vtest_code0"] and "160n" in lines["vtest_code2"]
    assert "160n" not in lines["vtest_code1"]
    assert ".csparam tstop=2.51e-07" in text


def test_stimulus_table_has_a_column_for_upper():
    rows = [{"rst_n": 1, "below": 0, "under": 0, "over": 0, "upper": 1, "test_en": 1, "test_code": 200}]
    assert flow_routed.write_stimulus_table(rows) == "1 0 0 0 1 1 200\n"


def waves(rise_ns, level=1.1, bit="code3"):
    times = [0.0, rise_ns * 1e-9, (rise_ns + 1) * 1e-9, 400e-9]
    values = {name: [0.0, 0.0, 0.0, 0.0] for name in flow_routed.OUTPUTS}
    values[bit] = [0.0, 0.0, level, level]
    return times, values


def test_samples_fall_just_before_each_edge():
    # code3 rises 5 ns after the edge that ends cycle 0, so cycle 0 reads 0 and cycle 1 reads 8
    times, values = waves(155)
    assert flow_routed.sample_routed(times, values, 3) == [(0, 0, 0), (8, 0, 0), (8, 0, 0)]
    # rising 2 ns before that edge, it is already there in cycle 0
    times, values = waves(146)
    assert flow_routed.sample_routed(times, values, 2) == [(8, 0, 0), (8, 0, 0)]


def test_sink_and_test_cmp_keep_their_places():
    times, values = waves(155, bit="sink")
    assert flow_routed.sample_routed(times, values, 2) == [(0, 0, 0), (0, 1, 0)]
    times, values = waves(155, bit="test_cmp")
    assert flow_routed.sample_routed(times, values, 2) == [(0, 0, 0), (0, 0, 1)]


@pytest.mark.parametrize("bit", ["code7", "sink", "test_cmp"])
def test_half_level_is_unknown(bit):
    times, values = waves(155, level=0.55, bit=bit)
    assert flow_routed.sample_routed(times, values, 2) == [(0, 0, 0), None]


def test_run_too_short_fails():
    times, values = waves(155)
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.sample_routed(times, values, 4)


def test_rtl_samples_and_unknowns():
    text = ("sample 0 code 0 sink 0 test_cmp 0\nsample 1 code x sink 0 test_cmp 0\n"
            "sample 2 code 171 sink 1 test_cmp 0\nsample 3 code 4 sink x test_cmp 1\n"
            "sample 4 code 9 sink 0 test_cmp 1\ndone\n")
    assert flow_routed.read_rtl(text, 5) == [(0, 0, 0), None, (171, 1, 0), None, (9, 0, 1)]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_rtl(text, 6)
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_rtl(text + "sample 4 code 9 sink 0 test_cmp 1\n", 5)


def test_compare_counts_differences_and_unknowns():
    rtl = [(0, 0, 0), (8, 0, 0), (128, 1, 1), None, (3, 1, 0)]
    routed = [(0, 0, 0), (8, 1, 0), (0, 1, 1), (3, 0, 0), (3, 0, 1)]
    assert flow_routed.compare(rtl, routed) == [1, 2, 3, 4]
    assert flow_routed.compare(routed[:2], rtl[:2]) == [1]
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.compare(rtl, routed[:3])


def test_reset_log_gives_its_count():
    assert flow_routed.read_reset_log((CASES / "flow_reset.log").read_text()) == 2


@pytest.mark.parametrize("text", [
    (CASES / "flow_reset_cut.log").read_text(),
    "reset test finished\n",
    "unknown_outputs = 1\nunknown_outputs = 0\nreset test finished\n",
    "unknown_outputs = none\nreset test finished\n",
])
def test_reset_log_cut_or_garbled_fails(text):
    with pytest.raises(flow_routed.RoutedError):
        flow_routed.read_reset_log(text)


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
