from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORTS = (["clk", "rst_n", "below", "under", "over", "upper", "test_en"]
         + [f"test_code{bit}" for bit in range(8)] + [f"code{bit}" for bit in range(8)]
         + ["sink", "test_cmp", "vdd", "vss"])


def cards(path):
    """SPICE cards with their continuation lines joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [card.split() for card in joined]


def subckt_ports(path, name):
    found = [words[2:] for words in cards(path) if words[:2] == [".subckt", name]]
    assert len(found) == 1, f"{path}: {len(found)} subcircuits named {name}"
    return found[0]


def instance_nodes(path, subckt):
    found = [words[1:-1] for words in cards(path) if words[0].lower() == "xctrl" and words[-1] == subckt]
    assert len(found) == 1, f"{path}: {len(found)} instances xctrl of {subckt}"
    return found[0]


def test_synthesised_ports():
    netlist = ROOT / "build" / "synth" / "ldo_ctrl.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make synth"
    assert subckt_ports(netlist, "ldo_ctrl") == PORTS


def test_cosimulation_ports():
    assert subckt_ports(ROOT / "spice" / "ldo_ctrl_cosim.spice", "ldo_ctrl_cosim") == PORTS


def test_top_connects_by_position():
    nodes = instance_nodes(ROOT / "spice" / "ldo_top.spice", "ldo_ctrl")
    assert nodes == PORTS[:-2] + ["vin_ctrl", "vss"]


def test_benches_connect_by_position():
    for deck, subckt in (("loop.inc", "ldo_ctrl_cosim"), ("dnl.inc", "ldo_ctrl_cosim"),
                         ("routed_loop.inc", "ldo_ctrl")):
        nodes = instance_nodes(ROOT / "benches" / deck, subckt)
        assert len(nodes) == len(PORTS), deck
        for index, port in enumerate(PORTS):
            if port in ("below", "under", "over", "upper", "sink", "test_cmp"):
                assert nodes[index] == port, (deck, port)
    nodes = instance_nodes(ROOT / "benches" / "cosim_smoke.sp", "ldo_ctrl_cosim")
    assert nodes == PORTS[:-2] + ["vdd", "0"]
