import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nemo_tiles import ac, extract, magic
from nemo_tiles import kit as kitmod
from nemo_tiles import reduce as reducer
from nemo_tiles.kit import LAYERS
from nemo_tiles.primitives import mim
from nemo_tiles.primitives.catalog import MIMS
from nemo_tiles.reduce import ReductionError

from conftest import CASES, ROOT, shim_path

CELL = "mim_array_u4"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def case(name):
    return CASES / "reduce" / f"{name}.spice"


def reduced(name, tmp_path):
    target = tmp_path / f"{name}.spice"
    reducer.reduce_file(case(name), target)
    return reducer.read(target), target.read_text()


def instances(circuit):
    return {device.name: device for device in circuit.devices}


def capacitance(circuit, first, second):
    return sum(element.value for element in circuit.capacitors if {element.first, element.second} == {first, second})


# SMALL CASES WITH KNOWN ANSWERS
def test_ladder_to_two_parallel_devices(tmp_path):
    circuit, text = reduced("ladder", tmp_path)
    assert text.splitlines()[0] == f"* reduced by nemo_tiles.reduce from {case('ladder')}"
    assert circuit.name == "ladder" and circuit.ports == ["A", "B"]
    (device,) = circuit.devices
    assert device.params["m"] == 2 and device.params["w"] == 12
    assert device.nodes[1] == "B"
    # R1 + R2, then the legs of 5 and 15 ohm, each carrying half the current: (5 + 15) / 4
    figures = reducer.port_resistance(circuit)["A"]
    assert figures[(device.name, 0)] == pytest.approx(10 + 20 + (5 + 15) / 4, rel=1e-9)
    values = sorted(element.value for element in circuit.resistors)
    assert values == pytest.approx([1.25, 33.75], rel=1e-9)       # shorted legs 5 || 15, then the spread
    assert all(node.startswith("A__") for element in circuit.resistors for node in (element.first, element.second)
               if node != "A")


def test_shorted_ports_fail(tmp_path):
    with pytest.raises(ReductionError, match=r"ports A and B are shorted"):
        reduced("shorted", tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReductionError, match=r"absent\.spice: no such file"):
        reducer.reduce_file(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("name, words", [
    ("garbled", r"garbled\.spice:4: cannot read 'this line is no element'"),
    ("not_a_number", r"not_a_number\.spice:3: '1\.2\.3' is no number"),
    ("field_count", r"field_count\.spice:3: R1 has 5 fields"),
    ("no_subckt", r"no_subckt\.spice:2: 'R1 A n1 10' lies outside the subcircuit"),
])
def test_bad_input_fails_with_file_and_line(tmp_path, name, words):
    with pytest.raises(ReductionError, match=words):
        reduced(name, tmp_path)
    assert not (tmp_path / f"{name}.spice").exists()


def test_empty_file_has_no_subckt(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ReductionError, match="no .subckt"):
        reducer.read(path)


def test_command_line_reports_a_bad_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nemo_tiles.reduce", str(case("field_count")), "-o",
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "field_count.spice:3" in result.stderr
    result = subprocess.run([sys.executable, "-m", "nemo_tiles.reduce", str(case("ladder")), "-o",
                             str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.spice").read_text().startswith("* reduced by nemo_tiles.reduce")


def test_swapped_drain_and_source_merge(tmp_path):
    circuit, _ = reduced("swapped", tmp_path)
    wide = [device for device in circuit.devices if device.params["w"] == 7]
    narrow = [device for device in circuit.devices if device.params["w"] == 5]
    assert len(wide) == 1 and len(narrow) == 1
    (device,) = wide
    assert device.nodes == ["D", "G", "S", "B"]
    assert device.params["m"] == 2
    # the second finger's source area is the drain area once it is turned round
    assert device.params["ad"] == pytest.approx(1.0e-12) and device.params["as"] == pytest.approx(1.0e-12)
    assert device.params["pd"] == pytest.approx(8.0) and device.params["ps"] == pytest.approx(7.0)


def test_capacitance_on_internal_nodes_is_kept(tmp_path):
    circuit, text = reduced("internal_caps", tmp_path)
    summary = reducer.reduce(reducer.read(case("internal_caps")))[3]
    assert summary.capacitors_dropped == 1
    assert summary.capacitance_dropped == pytest.approx(0.5e-15)
    total = sum(element.value for element in circuit.capacitors)
    assert total == pytest.approx((1 + 2 + 3 + 4 + 5 + 0.25) * 1e-15)
    assert capacitance(circuit, "A", "B") == pytest.approx(6e-15)
    assert capacitance(circuit, "net1", "B") == pytest.approx(9e-15)
    assert capacitance(circuit, "net1", "A") == pytest.approx(0.25e-15)
    assert "0.5 fF" in text.splitlines()[1]
    assert len(circuit.resistors) == 2      # port to the plate, and the 4 ohm across the net without a port
    assert sorted(element.value for element in circuit.resistors) == pytest.approx([4.0, 4.0])


def test_group_tag_splits_devices(tmp_path):
    circuit, _ = reduced("tagged", tmp_path)
    counts = {device.name.rsplit("__", 1)[1]: device.params["m"] for device in circuit.devices}
    assert counts == {"left": 2, "right": 1}
    figures = reducer.port_resistance(circuit)["A"]
    by_tag = {name.rsplit("__", 1)[1]: value for (name, _), value in figures.items()}
    assert by_tag == pytest.approx({"left": 2.0, "right": 4.0})


@pytest.mark.parametrize("name", ["farthest_near_first", "farthest_far_first"])
def test_farthest_group_in_both_orders(tmp_path, name):
    circuit, _ = reduced(name, tmp_path)
    (device, position), value = reducer.farthest(reducer.port_resistance(circuit)["A"])
    assert value == pytest.approx(7.0)
    assert instances(circuit)[device].params["w"] == 10


def test_farthest_of_nothing_fails():
    with pytest.raises(ReductionError):
        reducer.farthest({})


def test_branch_just_under_the_open_ratio_is_dropped(tmp_path):
    circuit, _ = reduced("open_branch", tmp_path)
    figures = reducer.port_resistance(circuit)["A"]
    by_width = {instances(circuit)[name].params["w"]: value for (name, _), value in figures.items()}
    assert by_width == pytest.approx({12: 1.0, 10: 0.99e9})      # 11 um one lies on no net of A any more


@pytest.mark.parametrize("value, kept", [(-0.5e-9, 0.0), (2e-3, 2e-3)])
def test_spread_round_off_is_clamped(value, kept):
    assert reducer.clamp(value, 1.0, 1.0 - value, "case") == pytest.approx(kept)


def test_clearly_negative_spread_fails():
    with pytest.raises(ReductionError, match="spread resistor came out"):
        reducer.clamp(-2e-9, 1.0, 1.0, "case")


@pytest.mark.parametrize("text, value", [("1.5k", 1.5e3), ("2meg", 2e6), ("3f", 3e-15), ("4pF", 4e-12),
                                         ("-1e-3", -1e-3), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert reducer.number(text, "case") == pytest.approx(value)


# KIT RESISTANCES
def test_tech_resistances_of_the_kit():
    tech = kitmod.tech_resistances(TECH)
    assert tech["resist"]["allm4"] > 0 and tech["contact"]["via4"] > 0
    assert tech["resist"]["allpolynonres"] > tech["resist"]["allm1"]


def test_tech_resistances_missing_or_garbled_fail(tmp_path):
    with pytest.raises(kitmod.KitError, match="does not exist"):
        kitmod.tech_resistances(tmp_path / "absent.tech")
    path = tmp_path / "kit.tech"
    path.write_text("tech\n name nokit\nend\n")
    with pytest.raises(kitmod.KitError, match="no extract section"):
        kitmod.tech_resistances(path)
    path.write_text("extract\n style ngspice\n resist (allm1)/metal1 125\nend\n")
    with pytest.raises(kitmod.KitError, match="no 'contact' line"):
        kitmod.tech_resistances(path)
    path.write_text("extract\n style ngspice\n resist (allm1)/metal1 12x\n contact mcon 9300\nend\n")
    with pytest.raises(kitmod.KitError, match="'12x' is no number"):
        kitmod.tech_resistances(path)


# EXTRACTION FAILURES
def test_magic_that_fails_is_an_error(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", shim_path(tmp_path, "fails.sh"))
    with pytest.raises(extract.ExtractError, match="exit 1"):
        extract.extract(built[1][CELL]["gds"], CELL, tmp_path / "run", "c")


def test_missing_cell_or_mode_fails(built, tmp_path):
    with pytest.raises(extract.ExtractError, match="holds no cell nokit_cell"):
        extract.extract(built[1][CELL]["gds"], "nokit_cell", tmp_path / "run", "c")
    with pytest.raises(extract.ExtractError, match="mode 'lc'"):
        extract.extract(built[1][CELL]["gds"], CELL, tmp_path / "run", "lc")


# MIM_ARRAY_U4 AGAINST MAGIC'S FULL RC NETLIST
@pytest.fixture(scope="module")
def netlists(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("reduce_mim")
    ports = extract.schematic_ports(built[1][CELL]["spice"], CELL)
    found = {}
    for mode in ("rc", "c"):
        full = extract.extract(built[1][CELL]["gds"], CELL, folder / mode, mode, ports)
        target = folder / f"{CELL}_{mode}_reduced.spice"
        reducer.reduce_file(full, target)
        found[mode] = (full, target)
    return folder, found


DRIVES = {
    "code0": (["top", "0", "0", "0", "0"], {}),
    "full": (["top", "bon", "bon", "bon", "0"], {"bon": 1.8}),
}


@pytest.mark.parametrize("code", DRIVES)
def test_reduced_mim_array_keeps_c_and_q(netlists, code):
    folder, found = netlists
    full, reduced_path = found["rc"]
    nodes, supplies = DRIVES[code]
    whole = ac.ac_point(full, CELL, nodes, "top", folder / f"ac_full_{code}", supplies)
    small = ac.ac_point(reduced_path, CELL, nodes, "top", folder / f"ac_reduced_{code}", supplies)
    assert abs(small.capacitance / whole.capacitance - 1) < 0.02, (small, whole)
    assert abs(small.q / whole.q - 1) < 0.10, (small, whole)


def test_ac_point_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(ac.SimulationError, match="does not exist"):
        ac.ac_point(tmp_path / "absent.spice", CELL, ["top", "0"], "top", tmp_path / "run")
    with pytest.raises(ac.SimulationError, match="corner 'nokit'"):
        ac.library("nokit")


# SERIES RESISTANCE AGAINST THE DRAWN GEOMETRY
def _switch_counts(view):
    """Cuts of licon on poly and on diffusion, and of mcon, in one switch as Magic drew it."""
    layout = db.Layout()
    layout.read(str(view.gds))
    cell = layout.cell(view.cell)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name])))

    licon = region("licon")
    return {"licon_poly": licon.interacting(region("poly")).count(),
            "licon_diff": licon.interacting(region("diff")).count(),
            "mcon": region("mcon").count()}


def hand_resistances(spec, primitive, switch_view, tech):
    """Port to farthest group through the drawn wiring, for each port of a MIM array."""
    sheet, cut = tech["resist"], tech["contact"]
    shapes = primitive.drawing.shapes
    pins = {pin.name: pin.box.center() for pin in primitive.pins}
    centres = [point for points in primitive.notes["centroids"].values() for point in points]
    counts = _switch_counts(switch_view)
    found = {}

    # TOP: the met4 sheet as a strip as wide as the unit from the pin to the unit's far corner, loaded
    # evenly along its length by the displacement current of the plate, hence a third of its resistance
    half = spec.unit_width / 2
    distance = max(math.hypot(abs(x - pins["TOP"].x) + half, abs(y - pins["TOP"].y) + half) for x, y in centres)
    found["TOP"] = sheet["allm4"] * distance / spec.unit_width / 3

    # B: trunk from the pin to the track, track to the farthest link, link to the straps, a via1 at each
    # end of the track; each gate is fed from one end (a third of its poly) through its own licon
    gate = sheet["allpolynonres"] * spec.finger_width / spec.length / 3
    per_finger = counts["licon_poly"] / spec.fingers
    gate = (gate + cut["pc"] / per_finger) / spec.fingers
    for group in range(len(spec.groups)):
        net = [shape.box for shape in shapes if shape.net == f"B{group}"]
        trunk = max((box for box in net if box.width() < 0.5), key=lambda box: box.height())
        tracks = [box for box in net if box.width() > 1 and box.height() < 0.5]
        links = [box for box in net if box.width() < 0.5 and 1 < box.height() < trunk.height()]
        metal = sheet["allm1"] * (trunk.height() / 2) / trunk.width()
        metal += max(sheet["allm2"] * box.width() / box.height() for box in tracks)
        metal += max(sheet["allm1"] * box.height() / box.width() for box in links)
        found[f"B{group}"] = metal + 2 * cut["m2c"] + gate

    # VSS: met5 block from the pin to the band, then the band (met3, met4, met5 side by side) to the
    # farthest unit; then the source strips' contacts down to the diffusion
    met5 = [shape.box for shape in shapes if shape.layer == "met5"]
    block = max(met5, key=lambda box: box.height())
    band = min(met5, key=lambda box: box.height())
    band_sheet = 1 / (1 / sheet["allm3"] + 1 / sheet["allm4"] + 1 / sheet["allm5"])
    rise = abs(band.center().y - pins["VSS"].y)
    run = max(abs(x - block.center().x) for x, _ in centres)
    wiring = sheet["allm5"] * rise / block.width() + band_sheet * run / band.height()
    strips = spec.fingers + 1
    sources = spec.fingers // 2 + 1
    via1 = sum(1 for shape in shapes if shape.layer == "via1" and shape.net == "VSS") / (len(centres) + 4)
    contacts = (cut["ndc"] / (counts["licon_diff"] / strips) + cut["mcon"] / (counts["mcon"] / strips)) / sources
    xs = mim.switch_geometry(switch_view)["xs"]
    reach = (xs[1] - xs[0] - spec.length) / 2          # gate edge to the middle of the strip
    diffusion = sheet["*ndiff"] * reach / spec.finger_width / spec.fingers
    found["VSS"] = wiring + contacts + cut["m2c"] / via1 + diffusion
    return found


@pytest.fixture(scope="module")
def hand():
    spec = next(spec for spec in MIMS if spec.name == CELL)
    kit = kitmod.load()
    requests = spec.requests(kit)
    views = magic.draw(kit, requests, ROOT / "build" / "devices")
    primitive = spec.build(kit, [views[request] for request in requests])
    return hand_resistances(spec, primitive, views[requests[1]], kitmod.tech_resistances(TECH))


# The terminal that carries the unit's current on each port's net: the MIM's top plate, the switch's gate
# and its source (the bulk reaches VSS through the tap, which the hand figure leaves out).
CARRIER = {"TOP": lambda device, position: "cap_mim" in device.model,
           "VSS": lambda device, position: "fet" in device.model and position != 3}


def series(path):
    circuit = reducer.read(path)
    figures = reducer.port_resistance(circuit, path)
    models = instances(circuit)
    found = {}
    for port, entries in figures.items():
        keep = CARRIER.get(port, lambda device, position: "fet" in device.model and position == 1)
        chosen = {key: value for key, value in entries.items() if keep(models[key[0]], key[1])}
        found[port] = reducer.farthest(chosen)[1]
    return found


def within(value, reference, tolerance=0.30):
    return reference > 0 and abs(value / reference - 1) <= tolerance


SERIES_MISSES = {
    "VSS": ("1.28 ohm from VSS to the farthest switch source in the reduced netlist against 0.89 ohm from the closed-form calculation; "
            "Magic's rc netlist puts 17 to 20 ohm of li between each diffusion contact and its mcon, which the "
            "hand figure leaves out"),
}


@pytest.mark.parametrize("port", ["TOP", "B0", "B1", "B2", "VSS"])
def test_series_resistance_matches_the_drawn_wiring(netlists, hand, port, request):
    if port in SERIES_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=SERIES_MISSES[port]))
    _, found = netlists
    value = series(found["rc"][1])[port]
    assert within(value, hand[port]), f"{port}: {value:.4g} ohm reduced, {hand[port]:.4g} ohm calculated"


def test_series_resistance_of_a_netlist_without_wiring_resistance_fails(netlists, hand):
    _, found = netlists
    figures = series(found["c"][1])
    assert all(not within(figures[port], hand[port]) for port in hand)
    assert all(value == 0 for value in figures.values())


@pytest.mark.parametrize("value, reference, inside", [(1.31, 1.0, False), (1.29, 1.0, True), (0.69, 1.0, False),
                                                      (0.71, 1.0, True), (1.0, 0.0, False)])
def test_within_just_past_the_tolerance(value, reference, inside):
    assert within(value, reference) is inside
