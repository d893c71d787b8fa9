import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nemo_tiles import build, capacitance, magic, route
from nemo_tiles import kit as kitmod
from nemo_tiles.capacitance import FigureError
from nemo_tiles.checks import ring
from nemo_tiles.kit import LAYERS, rule
from nemo_tiles.primitives import mim
from nemo_tiles.primitives.catalog import MIMS
from nemo_tiles.primitives.mim import MimError, MimSpec

from conftest import ROOT, labels_on_metal, read_gds

MEDIUM = "mim_array_u4"
FREQUENCY = 2.44e9
NGSPICE_TIMEOUT_S = 600


def _boxes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def _gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return math.hypot(dx, dy)


def least_gap(boxes):
    if len(boxes) < 2:
        raise ValueError(f"{len(boxes)} boxes: a gap needs two")
    return min(_gap(a, b) for index, a in enumerate(boxes) for b in boxes[index + 1:])


def _primitive(spec):
    kit = kitmod.load()
    views = magic.draw(kit, spec.requests(kit), ROOT / "build" / "devices")
    return spec.build(kit, [views[request] for request in spec.requests(kit)])


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# GROUPS
@pytest.mark.parametrize("units, sizes", [(2, [1, 1]), (4, [1, 2, 1]), (8, [1, 2, 4, 1])])
def test_groups_are_binary_with_the_remainder_last(units, sizes):
    assert mim.groups(units) == sizes
    assert sum(sizes) == units


@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_netlist_units_per_group(built, spec):
    text = built[1][spec.name]["spice"].read_text()
    rows = _instances(text)
    assert text.splitlines()[1] == f".subckt {spec.name} {' '.join(spec.ports)}"
    plates = {fields[2]: 0 for fields in rows if fields[3] == mim.MIM and fields[1] == "TOP"}
    gates = {}
    for fields in rows:
        if fields[5] == "sky130_fd_pr__nfet_01v8" and fields[2] != "VSS":
            plate = fields[1] if fields[1] != "VSS" else fields[3]
            gates.setdefault(fields[2], set()).add(plate)
            plates[plate] += 1
    assert sorted(gates) == [f"B{index}" for index in range(len(spec.groups))]
    assert [len(gates[f"B{index}"]) for index in range(len(spec.groups))] == spec.groups
    assert set(plates.values()) == {spec.fingers}
    dummies = [fields for fields in rows if fields[3] == mim.MIM and fields[1] == "VSS"]
    assert len(dummies) == 4 and all(fields[2] == "VSS" for fields in dummies)


@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_netlist_repeats_units_and_carries_no_m(built, spec):
    text = built[1][spec.name]["spice"].read_text()
    assert not re.search(r"\bm\s*=", text)
    rows = _instances(text)
    mims = [fields for fields in rows if fields[3] == mim.MIM]
    assert len(mims) == spec.units + 4
    assert all(fields[4:6] == [f"w={spec.unit_width:g}", f"l={spec.unit_length:g}"] for fields in mims)
    assert len(rows) - len(mims) == (spec.units + 4) * spec.fingers


# COMMON CENTROID
@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_each_group_is_centred_or_half_a_pitch_off(built, spec):
    notes = _primitive(spec).notes
    layout, top = read_gds(built[1][spec.name]["gds"])
    drawn = sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in _boxes(layout, top, "capm"))
    placed = [point for points in notes["centroids"].values() for point in points]
    assert set((round(x, 3), round(y, 3)) for x, y in placed) <= set(drawn)
    assert len(drawn) == spec.units + 4

    singles = []
    for group, points in notes["centroids"].items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        if len(points) > 1:
            assert (x, y) == pytest.approx((0.0, 0.0), abs=1e-3), f"group {group}"
        else:
            assert abs(x) <= notes["column_pitch_um"] / 2 + 1e-3
            assert abs(y) <= notes["row_pitch_um"] / 2 + 1e-3
            singles.append((x, y))
    assert len(singles) == 2
    assert (singles[0][0] + singles[1][0], singles[0][1] + singles[1][1]) == pytest.approx((0.0, 0.0), abs=1e-3)


# SPACING IN THE GDS
@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_mim_spacing_meets_the_kit(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    capm = _boxes(layout, top, "capm")
    assert len(capm) == spec.units + 4
    assert least_gap(capm) >= rule("capm_space")
    grow = rule("met3_capm_enclosure")
    plates = [db.DBox(box.left - grow, box.bottom - grow, box.right + grow, box.top + grow) for box in capm]
    assert least_gap(plates) >= rule("capm_plate_space")


def test_least_gap_just_under_a_rule_is_seen():
    limit = rule("capm_plate_space")
    near = [db.DBox(0, 0, 1, 1), db.DBox(1 + limit - 0.005, 0, 3, 1)]
    assert least_gap(near) < limit
    assert least_gap(list(reversed(near))) < limit
    far = [db.DBox(0, 0, 1, 1), db.DBox(1 + limit, 0, 3, 1), db.DBox(0, 5, 1, 6)]
    assert least_gap(far) == pytest.approx(limit)
    assert least_gap(list(reversed(far))) == pytest.approx(limit)
    with pytest.raises(ValueError):
        least_gap(near[:1])


def test_planted_spacing_cut_breaks_the_rule():
    patch = (ROOT / "tests" / "faults" / "mim_spacing_cut.patch").read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    shift = float(re.search(r"mim_y \+ ([0-9.]+)\)", patch).group(1))
    spec = MIMS[0]
    notes = _primitive(spec).notes
    gap = notes["row_pitch_um"] - spec.unit_length - 2 * rule("met3_capm_enclosure")
    assert gap >= rule("capm_plate_space")
    assert gap - shift < rule("capm_plate_space")


# VSS STRAPS ON MET5
@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_met5_straps_stay_off_top_and_leave_its_feed_open(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    met5 = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["met5"]))).merged()
    met4 = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["met4"]))).merged()
    assert met5.count() == 1
    plate = met4.interacting(db.Region(db.Box(-1, -1, 1, 1)))
    assert plate.count() == 1
    assert (met5 & plate).is_empty()
    right = top.dbbox().right
    feed = db.Region(db.DBox(0, -0.8, right, 0.8).to_itype(layout.dbu))
    assert (met5 & feed).is_empty()
    assert not (met5 & feed.moved(-round(right / layout.dbu), 0)).is_empty()


# MINIMUM AREA
def test_met3_and_met4_pieces_under_their_least_area_are_refused():
    for layer, key in (("met3", "met3_area"), ("met4", "met4_area")):
        least = rule(key)
        small = round(math.sqrt(least - 0.002) * 1000)
        with pytest.raises(route.AreaError, match=kitmod.RULES[key].name.replace(".", r"\.")):
            route.check_min_area(db.Region(db.Box(0, 0, small, small)), layer, key)
        large = round(math.sqrt(least + 0.002) * 1000)
        route.check_min_area(db.Region(db.Box(0, 0, large, large)), layer, key)


# BAD SIZE
@pytest.mark.parametrize("units", [3, 6, 16, 0])
def test_bad_size_stops_the_build_and_writes_nothing(tmp_path, units):
    spec = MimSpec(f"mim_array_bad{units}", units, 12.0, 12.0, 7.0, 28, 0.15)
    with pytest.raises(MimError, match=f"units = {units}; a MIM array is drawn with 2, 4, 8 units"):
        build.build_all([spec], tmp_path)
    assert not [path for path in tmp_path.rglob(f"*{spec.name}*")]


@pytest.mark.parametrize("change, words", [
    (dict(unit_width=1.5), "unit_width = 1.5"),
    (dict(fingers=27), "fingers = 27"),
    (dict(finger_width=0.3), "finger_width = 0.3"),
])
def test_bad_parameter_stops_the_cell(tmp_path, change, words):
    values = dict(name="mim_array_bad", units=4, unit_width=12.0, unit_length=12.0, finger_width=7.0,
                  fingers=28, length=0.15)
    values.update(change)
    with pytest.raises(MimError, match=re.escape(words)):
        build.build_all([MimSpec(**values)], tmp_path)
    assert not list(tmp_path.rglob("mim_array_bad*"))


# PINS AND RING
@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_labels_sit_on_metal_of_their_layer(built, spec):
    labels_on_metal(built[1][spec.name], spec.ports)


@pytest.mark.parametrize("spec", MIMS, ids=lambda spec: spec.name)
def test_ring_encloses_every_unit_and_switch(built, spec):
    result = ring.check(built[1][spec.name]["gds"], spec.name)
    assert result.ok, result.line()
    assert result.rings == 1
    layout, top = read_gds(built[1][spec.name]["gds"])
    assert len(_boxes(layout, top, "capm")) == spec.units + 4
    assert result.devices == (spec.units + 4) * (spec.fingers + 1)


# HAND FIGURES
def test_unit_capacitance_from_the_kit_coefficients():
    params = {"camimc": 2e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025e-6, "tol_m3": 0.0}
    expected = 2e-15 * 11.975 ** 2 + 0.19e-15 * 4 * 11.975
    assert capacitance.mim_unit_capacitance(params, 12.0, 12.0) == pytest.approx(expected, rel=1e-12)


def test_kit_parameters_read_continuations_and_scales(tmp_path):
    path = tmp_path / "corner.spice"
    path.write_text("* corner\n.param camimc = 2.00e-15 ; F/um2\n+ cpmimc = 0.19e-15\n+ m3_dw = -0.025u tol_m3 = 0.0\n")
    assert capacitance.kit_parameters([path], ("camimc", "cpmimc", "m3_dw", "tol_m3")) == pytest.approx(
        {"camimc": 2e-15, "cpmimc": 0.19e-15, "m3_dw": -2.5e-8, "tol_m3": 0.0})


def test_kit_parameters_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "corner.spice"
    path.write_text(".param camimc = 2.00e-15\n")
    with pytest.raises(FigureError, match="cpmimc"):
        capacitance.kit_parameters([path], ("camimc", "cpmimc"))
    path.write_text(".param camimc = two\n+ cpmimc = 0.19e-15\n")
    with pytest.raises(FigureError, match="'two'"):
        capacitance.kit_parameters([path], ("camimc", "cpmimc"))
    with pytest.raises(FileNotFoundError):
        capacitance.kit_parameters([tmp_path / "absent.spice"], ("camimc",))


def test_kit_parameters_of_the_kit():
    params = capacitance.mim_parameters(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice")
    assert params["camimc"] == pytest.approx(2.0e-15)
    assert 250e-15 < capacitance.mim_unit_capacitance(params, 12.0, 12.0) < 350e-15


def test_figures_are_read_and_garbled_ones_fail():
    assert capacitance.read_figures("c_full_u4_ff = 1180.4\nnoise line\nq_full_u4 = 5.7e1\n") == {
        "c_full_u4_ff": 1180.4, "q_full_u4": 57.0}
    with pytest.raises(FigureError, match="q_full_u4"):
        capacitance.read_figures("q_full_u4 = 57.1x\n")
    with pytest.raises(FigureError):
        capacitance.read_figures("q_full_u4 = nan\n")


def test_q_from_power():
    assert capacitance.q_from_power(1.0, 10.0, 1.0) == pytest.approx(math.sqrt(99.0))
    for power, vrms, irms in ((0.0, 1.0, 1.0), (-1.0, 1.0, 2.0), (2.0, 1.0, 1.0)):
        with pytest.raises(FigureError):
            capacitance.q_from_power(power, vrms, irms)


@pytest.mark.parametrize("first, second", [(100.0, 115.1), (115.1, 100.0)])
def test_mismatch_just_past_a_tolerance_in_both_orders(first, second):
    assert capacitance.mismatch(first, second) > 0.15
    assert capacitance.mismatch(first, second) == pytest.approx(capacitance.mismatch(second, first))
    assert capacitance.mismatch(100.0, 114.9) < 0.15
    with pytest.raises(FigureError):
        capacitance.mismatch(0.0, first)


# NGSPICE AGAINST THE HAND FIGURES
def _ngspice(folder, name, body, netlist):
    """The deck's title, the kit's tt models and the cell's netlist, then the deck's body."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    title, rest = body.split("\n", 1)
    deck = folder / f"{name}.spice"
    deck.write_text(f"{title}\n.lib \"{library}\" tt\n.temp 27\n.param vdd=1.8\n.include \"{netlist}\"\n{rest}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT_S, env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^\s*Error", result.stdout + result.stderr, re.M), result.stdout[-2000:]
    return capacitance.read_figures(result.stdout)


@pytest.fixture(scope="module")
def bench_figures(built, tmp_path_factory):
    body = (ROOT / "benches" / "mim_ac.spice").read_text()
    return _ngspice(tmp_path_factory.mktemp("mim_ac"), "mim_ac", body, built[1][MEDIUM]["spice"])


def test_bench_capacitance_matches_the_hand_calculation(bench_figures):
    params = capacitance.mim_parameters(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice")
    spec = next(spec for spec in MIMS if spec.name == MEDIUM)
    hand = spec.units * capacitance.mim_unit_capacitance(params, spec.unit_width, spec.unit_length) * 1e15
    assert capacitance.mismatch(bench_figures["c_full_u4_ff"], hand) < 0.05
    assert bench_figures["c_code0_u4_ff"] < 0.5 * bench_figures["c_full_u4_ff"]


TRANSIENT = """mim_tran: Q of mim_array_u4 with every switch on, from a 2.44 GHz sine
Xon top bon bon bon 0 mim_array_u4
Vtop top 0 dc 0 sin(0 10m 2.44e9)
Vbon bon 0 {vdd}
.tran 2.05p 8.196n 0 2.05p
.control
run
let period = 1 / 2.44e9
let start = 10 * period
let stop = 20 * period
let power = -v(top) * i(vtop)
meas tran p_w avg power from=$&start to=$&stop
meas tran v_rms rms v(top) from=$&start to=$&stop
meas tran i_rms rms i(vtop) from=$&start to=$&stop
echo "p_w = $&p_w"
echo "v_rms = $&v_rms"
echo "i_rms = $&i_rms"
.endc
.end
"""


def test_bench_q_matches_a_transient_run(built, bench_figures, tmp_path):
    figures = _ngspice(tmp_path / "tran", "mim_tran", TRANSIENT, built[1][MEDIUM]["spice"])
    q = capacitance.q_from_power(figures["p_w"], figures["v_rms"], figures["i_rms"])
    assert capacitance.mismatch(q, bench_figures["q_full_u4"]) < 0.1
    omega = 2 * math.pi * FREQUENCY
    c = figures["i_rms"] / figures["v_rms"] / omega * 1e15
    assert capacitance.mismatch(c, bench_figures["c_full_u4_ff"]) < 0.05
