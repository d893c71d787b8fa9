import pytest

from nemo_tiles import reduce
from nemo_tiles.checks import ideal

from conftest import CASES, ROOT

BIAS = ROOT / "build" / "xschem" / "bias.spice"
HAND = CASES / "xschem" / "bias_hand.spice"
PORTS = {
    "bias": ["VDD", "VSS", "EN", "IREF"],
    "bias_ref": ["VDD", "VSS", "EN", "IREF", "VG", "TA", "TB", "PB", "ENB", "SU"],
    "bias_opamp": ["VDD", "VSS", "INP", "INM", "OUT", "PB", "ENB", "SU"],
}
COMPARED = ("w", "l", "m")
DEFAULTS = {"m": 1.0}


def subcircuits(path):
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make netlist")
    return {subcircuit.name: subcircuit for subcircuit in ideal.read(path).subcircuits}


def devices(path, name):
    """Every instance of one subcircuit as (name, model, nodes, sizes). A resistor's two ends are a set,
    because the kit symbol writes them in the other order."""
    found = set()
    instances = subcircuits(path)[name].instances
    for instance in instances:
        sizes = {key: reduce.number(value, f"{path}:{instance.line}") for key, value in instance.params.items()
                 if key in COMPARED}
        nodes = tuple(node.upper() for node in instance.nodes)
        if "res_" in instance.model.lower():
            nodes = (frozenset(nodes[:2]), *nodes[2:])
        found.add((instance.name.upper(), instance.model.lower(), nodes,
                   tuple(round(sizes.get(key, DEFAULTS.get(key, 0.0)), 9) for key in COMPARED)))
    assert len(found) == len(instances), f"{path}: an instance is written twice"
    return found


def test_bias_netlist_has_no_ideal_element():
    ok, lines = ideal.check(BIAS)
    assert ok, lines
    assert lines == [f"{BIAS}: 41 instances in bias bias_ref bias_opamp"]


@pytest.mark.parametrize("name", PORTS)
def test_ports_in_order(name):
    assert subcircuits(BIAS)[name].ports == PORTS[name]
    assert subcircuits(HAND)[name].ports == PORTS[name]


@pytest.mark.parametrize("name, count", [("bias", 2), ("bias_ref", 27), ("bias_opamp", 12)])
def test_devices_match_the_hand_netlist(name, count):
    netlist, hand = devices(BIAS, name), devices(HAND, name)
    assert netlist == hand, (sorted(netlist - hand, key=str), sorted(hand - netlist, key=str))
    assert len(netlist) == count


def test_pnp_mismatch_follows_its_units():
    """The kit's pnp scales its mismatch by mult, so the eight units of the PTAT group must carry mult=8."""
    for instance in subcircuits(BIAS)["bias_ref"].instances:
        if "pnp" in instance.model:
            assert instance.params["mult"] == instance.params["m"], instance.name


# PLANTED CHANGES TO A COPY OF THE HAND NETLIST
@pytest.mark.parametrize("old, new, cell, name", [
    ("XQE8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8", "XQE8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1",
     "bias_ref", "XQE8"),
    ("XOPA VDD VSS TB TA VG", "XOPA VDD VSS TA TB VG", "bias", "XOPA"),
    ("XR1 B E8 VSS sky130_fd_pr__res_xhigh_po_1p41 L=1.6", "XR1 B E8 VSS sky130_fd_pr__res_xhigh_po_1p41 L=3.2",
     "bias_ref", "XR1"),
    ("XMNS IREF VO VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=40",
     "XMNS IREF VO VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=20", "bias_ref", "XMNS"),
])
def test_planted_change_is_caught(tmp_path, old, new, cell, name):
    text = HAND.read_text()
    assert text.count(old) == 1
    planted = tmp_path / "bias.spice"
    planted.write_text(text.replace(old, new))
    differ = devices(BIAS, cell) ^ devices(planted, cell)
    assert differ and {device[0] for device in differ} == {name}


# TESTBENCHES
@pytest.mark.parametrize("name", ["tb_opamp_ac", "tb_opamp_step"])
def test_testbench_keeps_its_whole_control_block(name):
    """xschem ends a code block at an unescaped double quote, and ngspice then runs a truncated deck."""
    path = ROOT / "build" / "xschem" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make netlist")
    lines = [line.strip() for line in path.read_text().splitlines()]
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    assert lines.index(".control") < lines.index(".endc") < lines.index(".end")
    assert any(line.startswith("wrdata ") for line in lines[lines.index(".control"):lines.index(".endc")])
