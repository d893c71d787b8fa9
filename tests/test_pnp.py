import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from nemo_tiles import build, magic
from nemo_tiles import kit as kitmod
from nemo_tiles.analysis import pnp as dvbe
from nemo_tiles.checks import ring
from nemo_tiles.primitives import cell, pnp
from nemo_tiles.primitives.catalog import PNPS
from nemo_tiles.primitives.pnp import PnpError, PnpSpec

from conftest import CASES, ROOT, bad_spec_stops_the_cell, labels_on_metal, read_gds

DEVICE = "pnp_05v5_W3p40L3p40"
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
EXT = CASES / "magic_pnp"
SPECS = {spec.name: spec for spec in PNPS}


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def _primitive(spec, out):
    chip = kitmod.load()
    views = magic.draw(chip, spec.requests(chip), out / "devices")
    return spec.build(chip, [views[request] for request in spec.requests(chip)])


# BAD PARAMETERS
@pytest.mark.parametrize("spec, words", [
    (PnpSpec("zero_units", DEVICE, 0, (1,)), ["zero_units", "units = 0"]),
    (PnpSpec("eight_on_four", DEVICE, 4, (1, 8)), ["ratio = (1, 8)", "units = 4", "9"]),
    (PnpSpec("no_pattern", DEVICE, 8, (1, 1)), ["ratio = (1, 1) on units = 8", "no common-centroid pattern"]),
    (PnpSpec("zero_share", DEVICE, 9, (0, 9)), ["ratio = (0, 9)"]),
    (PnpSpec("unknown", "pnp_05v5_W9p99L9p99", 1, (1,)), ["device", "pnp_05v5_W9p99L9p99"]),
    (PnpSpec("mosfet", "nfet_01v8", 1, (1,)), ["device", "nfet_01v8", "not a bipolar"]),
])
def test_bad_parameter_stops_the_cell(tmp_path, spec, words):
    bad_spec_stops_the_cell(tmp_path, spec, words)
    assert not (tmp_path / "devices").exists()         # stopped before Magic


def test_kit_nokit_stops_the_build_and_writes_nothing(tmp_path):
    with pytest.raises(kitmod.KitError, match="'nokit'"):
        build.build_all(PNPS, tmp_path, kit_name="nokit")
    assert not any(tmp_path.iterdir())


def test_emitter_names_follow_the_units_of_each_group():
    assert pnp.emitter_names(1, (1,)) == ["E"]
    assert pnp.emitter_names(4, (1, 1)) == ["E2A", "E2B"]
    assert pnp.emitter_names(9, (1, 8)) == ["E1", "E8"]
    assert [spec.ports for spec in PNPS] == [("E", "B", "C"), ("E2A", "E2B", "B", "C"), ("E1", "E8", "B", "C")]


# PLACEMENT
def test_the_single_unit_of_the_one_to_eight_array_is_the_centre():
    spec = SPECS["pnp_u9"]
    tiles = pnp.placement(spec, 6.44)
    assert [(tile.x, tile.y) for tile in tiles if tile.group == 0] == [(0, 0)]
    assert sorted((tile.x, tile.y) for tile in tiles if tile.group == 1) == sorted(
        (x, y) for x in (-6.44, 0, 6.44) for y in (-6.44, 0, 6.44) if (x, y) != (0, 0))


def test_the_four_unit_array_is_a_cross_quad():
    spec = SPECS["pnp_u4"]
    tiles = pnp.placement(spec, 6.44)
    groups = {(tile.x, tile.y): spec.emitters[tile.group] for tile in tiles}
    assert groups == {(-3.22, 3.22): "E2A", (3.22, -3.22): "E2A", (3.22, 3.22): "E2B", (-3.22, -3.22): "E2B"}


@pytest.mark.parametrize("spec", PNPS, ids=lambda spec: spec.name)
def test_every_group_centroid_is_the_centre(spec):
    for name, centre in pnp.centroids(spec, pnp.placement(spec, 6.44)).items():
        assert centre == pytest.approx((0, 0), abs=1e-9), name


@pytest.mark.parametrize("spec", PNPS, ids=lambda spec: spec.name)
def test_units_sit_where_the_placement_says(built, spec):
    out, _ = built
    made = _primitive(spec, out)
    assert made.notes["pitch_um"] == pytest.approx(6.44)
    layout, top = read_gds(cell.outputs(out, spec.name)["gds"])
    index = layout.find_layer(*kitmod.LAYERS["diff"])
    emitters = sorted((round(polygon.bbox().center().x * layout.dbu, 3), round(polygon.bbox().center().y * layout.dbu, 3))
                      for polygon in db.Region(top.begin_shapes_rec(index)).merged().each())
    placed = sorted((round(x, 3), round(y, 3)) for points in made.notes["centres"].values() for x, y in points)
    assert emitters == placed
    for name, points in made.notes["centres"].items():
        assert len(points) == spec.group_units()[name]
    box = top.dbbox()
    assert (box.center().x, box.center().y) == pytest.approx((0, 0), abs=1e-6)


# NETLIST AND PINS
@pytest.mark.parametrize("spec", PNPS, ids=lambda spec: spec.name)
def test_netlist_repeats_every_unit(built, spec):
    out, _ = built
    text = cell.outputs(out, spec.name)["spice"].read_text()
    assert "m=" not in text.lower()
    assert text.splitlines()[1] == f".subckt {spec.name} {' '.join(spec.ports)}"
    rows = _instances(text)
    assert len(rows) == spec.units
    assert all(fields[1:3] == ["C", "B"] and fields[4] == MODEL for fields in rows)
    emitters = [fields[3] for fields in rows]
    assert {name: emitters.count(name) for name in spec.emitters} == spec.group_units()


@pytest.mark.parametrize("spec", PNPS, ids=lambda spec: spec.name)
def test_every_port_has_a_label_on_metal(built, spec):
    out, _ = built
    labels_on_metal(cell.outputs(out, spec.name), spec.ports)


# RING
@pytest.mark.parametrize("spec", PNPS, ids=lambda spec: spec.name)
def test_ring_check_passes(built, spec):
    out, _ = built
    result = ring.check(cell.outputs(out, spec.name)["gds"])
    assert result.ok, result.reason
    assert result.devices == spec.units


def test_the_units_own_collector_rings_are_not_a_ring_for_the_check(built, tmp_path):
    """Without our ring the check fails: each unit's pnp marker covers its own collector ring."""
    out, _ = built
    made = _primitive(SPECS["pnp_u9"], out)
    made.drawing.shapes = [shape for shape in made.drawing.shapes if shape.layer != "tap"]
    paths = cell.write(made, tmp_path)
    result = ring.check(paths["gds"])
    assert not result.ok
    assert "9 of 9 devices lie outside every closed ring" in result.reason


# MAGIC'S EXTRACTION OF A FIXED DEVICE
def test_parse_ext_reads_a_used_cell_and_its_bipolar():
    view = magic.parse_ext(EXT / "top.ext")
    [device] = view["devices"]
    assert device["kind"] == "bipolar" and device["model"] == MODEL
    assert (device["base"], device["emitter"], device["collector"]) == ("u0/Base", "u0/Emitter", "u0/Collector")
    assert device["area"] == pytest.approx(3.4 * 3.4)
    assert device["perimeter"] == pytest.approx(4 * 3.4)
    assert device["l"] is None and device["w"] is None
    # use u0 0 -1 2000 1 0 100: x' = -y + 2000, y' = x + 100 in units of 0.005 um
    emitter = view["nodes"]["u0/Emitter"]
    assert (emitter["x"], emitter["y"]) == pytest.approx(((2000 - 626) * 0.005, (554 + 100) * 0.005))
    assert (device["x"], device["y"]) == pytest.approx(((2000 - 153) * 0.005, (153 + 100) * 0.005))


@pytest.mark.parametrize("case, words", [
    ("bad_child.ext", "2 terminals, not base, emitter and collector"),
    ("missing_child.ext", "uses missing, but .*missing.ext was not written"),
    ("arrayed.ext", "uses an array of unit"),
    ("empty.ext", "holds no device"),
])
def test_parse_ext_refuses(case, words):
    with pytest.raises(magic.MagicError, match=words):
        magic.parse_ext(EXT / case)


def test_magic_extracts_the_kit_cell_beside_the_device_not_in_the_kit(tmp_path):
    chip = kitmod.load()
    library = chip.root / "libs.ref" / "sky130_fd_pr" / "mag"
    before = set(library.glob("*.ext"))
    request = magic.Request.make(MODEL)
    view = magic.draw(chip, [request], tmp_path / "devices")[request]
    assert set(library.glob("*.ext")) == before
    assert (view.gds.parent / "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40.ext").is_file()
    [device] = view.devices
    assert device["kind"] == "bipolar" and device["area"] == pytest.approx(11.56)


# DVBE AGAINST kT/q ln 8
def test_expected_dvbe_at_27_c():
    assert dvbe.expected_dvbe_mv(8, 27) == pytest.approx(53.78, abs=0.01)
    assert dvbe.expected_dvbe_mv(8, 125) == pytest.approx(71.35, abs=0.01)
    with pytest.raises(dvbe.DvbeError, match="ratio 1"):
        dvbe.expected_dvbe_mv(1, 27)


@pytest.mark.parametrize("factor, passes", [(0.951, True), (0.949, False), (1.049, True), (1.051, False)])
def test_tolerance_edge(factor, passes):
    expected = dvbe.expected_dvbe_mv(8, 27)
    if passes:
        dvbe.compare(expected * factor, expected)
    else:
        with pytest.raises(dvbe.DvbeError, match="beyond 5 %"):
            dvbe.compare(expected * factor, expected)


@pytest.mark.parametrize("measured", [-54.876, 0.0, 0.3, float("nan")], ids=["swapped", "one_to_one", "near_zero", "nan"])
def test_wrong_figures_fail(measured):
    with pytest.raises(dvbe.DvbeError):
        dvbe.compare(measured, dvbe.expected_dvbe_mv(8, 27))


@pytest.mark.parametrize("text, words", [
    ("vbe_u1_v = 0.74029\ndvbe_u9_mv = 54.8-76\n", "dvbe_u9_mv = 54.8-76 is not a number"),
    ("vbe_u1_v = 0.74029\ndvbe_u9_mv = nan\n", "dvbe_u9_mv = nan is not a finite number"),
    ("vbe_u1_v = 0.74029\nError: no such vector e8\n", "no value printed for dvbe_u9_mv"),
    ("dvbe_u9_mv = 54.8\ndvbe_u9_mv = 54.8\nvbe_u1_v = 0.7\n", "dvbe_u9_mv is printed twice"),
    ("", "no value printed for vbe_u1_v, dvbe_u9_mv"),
])
def test_bad_log_fails(text, words):
    with pytest.raises(dvbe.RatioError, match=re.escape(words)):
        dvbe.read_figures(text, ["vbe_u1_v", "dvbe_u9_mv"])


# BENCH AT TT ON THE SCHEMATIC NETLISTS
def _run_bench(tmp_path, netlists):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the bench cannot run")
    title, *body = (ROOT / "benches" / "pnp_dc.spice").read_text().splitlines()
    models = kitmod.load().root / "libs.tech" / "ngspice" / "sky130.lib.spice"
    header = [f'.lib "{models}" tt', ".param vdd=1.8", ".temp 27"] + [f'.include "{path}"' for path in netlists]
    deck = tmp_path / "pnp_dc.spice"
    deck.write_text("\n".join([title] + header + body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return dvbe.read_figures(result.stdout, ["vbe_u1_v", "dvbe_u9_mv"])


def _netlists(out, patched=None):
    paths = [cell.outputs(out, name)["spice"] for name in ("pnp_u1", "pnp_u9")]
    if patched is not None:
        paths[1] = patched
    return paths


def test_bench_at_tt_gives_kt_over_q_ln_8(tmp_path, built):
    out, _ = built
    measured = _run_bench(tmp_path, _netlists(out))
    line = dvbe.compare(measured["dvbe_u9_mv"], dvbe.expected_dvbe_mv(8, 27))
    assert "53.78" in line
    assert 0.65 < measured["vbe_u1_v"] < 0.8


def _patched(out, tmp_path, change):
    text = cell.outputs(out, "pnp_u9")["spice"].read_text()
    path = tmp_path / "pnp_u9_patched.spice"
    path.write_text(change(text))
    return path


def test_swapped_groups_fail(tmp_path, built):
    out, _ = built
    swapped = _patched(out, tmp_path, lambda text: text.replace(".subckt pnp_u9 E1 E8 B C", ".subckt pnp_u9 E8 E1 B C"))
    measured = _run_bench(tmp_path, _netlists(out, swapped))
    assert measured["dvbe_u9_mv"] < -50
    with pytest.raises(dvbe.DvbeError, match="beyond 5 %"):
        dvbe.compare(measured["dvbe_u9_mv"], dvbe.expected_dvbe_mv(8, 27))


def test_one_to_one_wiring_fails(tmp_path, built):
    """Only the first of the eight on E8; the other seven have their emitters on the base, so they are off."""
    out, _ = built
    one = _patched(out, tmp_path, lambda text: re.sub(r"^(XE8_[2-8] C B) E8 ", r"\1 B ", text, flags=re.M))
    assert one.read_text().count(" B E8 ") == 1
    measured = _run_bench(tmp_path, _netlists(out, one))
    assert abs(measured["dvbe_u9_mv"]) < 2
    with pytest.raises(dvbe.DvbeError, match="beyond 5 %"):
        dvbe.compare(measured["dvbe_u9_mv"], dvbe.expected_dvbe_mv(8, 27))
