import klayout.db as db
import pytest

from nemo_tiles.checks import symmetry
from nemo_tiles.kit import LAYERS
from nemo_tiles.primitives.catalog import PAIRS

GRID_STEP = 5       # database units, 0.005 um


def _gds(built, name):
    return built[1][name]["gds"]


def _net_shapes(layout, top, layer, net):
    """Top-cell shapes of one layer that lie on the net of the named label."""
    netlist, regions = symmetry._extract(layout, top)
    found = symmetry._net_of(netlist, regions, layout, top, net)
    region = netlist.shapes_of_net(found, regions[layer], True)
    index = layout.find_layer(*LAYERS[layer])
    return [shape for shape in top.shapes(index).each()
            if not (db.Region(shape.box) & region).is_empty()]


def _moved_strap(built, tmp_path, name, layer="met2", net="P", dx=0, dy=GRID_STEP):
    layout = db.Layout()
    layout.read(str(_gds(built, name)))
    top = layout.top_cell()
    strap = max(_net_shapes(layout, top, layer, net), key=lambda shape: shape.box.width())
    strap.box = strap.box.moved(dx, dy)
    path = tmp_path / f"{name}_moved.gds"
    layout.write(str(path))
    return path


# SIGNED-OFF CELLS
@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_every_pair_is_point_symmetric(built, spec):
    result = symmetry.check(_gds(built, spec.name))
    assert result.ok, result.reason
    assert result.centre == (0.0, 0.0)


@pytest.mark.parametrize("spec", PAIRS[:2], ids=lambda spec: spec.name)
def test_halves_in_either_order_give_one_verdict(built, spec):
    path = _gds(built, spec.name)
    assert symmetry.check(path, ("P", "N")).ok
    assert symmetry.check(path, ("N", "P")).ok


# PLANTED ASYMMETRY
@pytest.mark.parametrize("dx, dy", [(0, GRID_STEP), (0, -GRID_STEP), (GRID_STEP, 0)])
def test_strap_moved_one_grid_step_fails(built, tmp_path, dx, dy):
    path = _moved_strap(built, tmp_path, "pair_nfet_f4", dx=dx, dy=dy)
    result = symmetry.check(path)
    assert not result.ok
    assert "met2" in result.reason


def test_moved_strap_fails_with_halves_in_either_order(built, tmp_path):
    path = _moved_strap(built, tmp_path, "pair_pfet_f2")
    forward = symmetry.check(path, ("P", "N"))
    backward = symmetry.check(path, ("N", "P"))
    assert not forward.ok and not backward.ok
    assert [miss.layer for miss in forward.misses] == [miss.layer for miss in backward.misses]


def test_moved_trunk_of_the_other_half_fails(built, tmp_path):
    path = _moved_strap(built, tmp_path, "pair_nfet_f2", layer="met3", net="N", dx=-GRID_STEP, dy=0)
    result = symmetry.check(path)
    assert not result.ok
    assert "met3" in result.reason


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = symmetry.check(tmp_path / "absent.gds")
    assert not result.ok
    assert "no such file" in result.reason


def test_garbled_gds_fails(built, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(_gds(built, "pair_nfet_f2").read_bytes()[:300] + b"\x00\xff" * 64)
    result = symmetry.check(path)
    assert not result.ok


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    assert not symmetry.check(path).ok


def test_missing_label_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(_gds(built, "pair_nfet_f2")))
    top = layout.top_cell()
    for label in LAYERS:
        if label.endswith("_label"):
            index = layout.find_layer(*LAYERS[label])
            if index is not None:
                for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                    if shape.text_string == "N":
                        top.shapes(index).erase(shape)
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    result = symmetry.check(path)
    assert not result.ok
    assert "no label N" in result.reason


def test_one_label_named_twice_fails(built):
    result = symmetry.check(_gds(built, "pair_nfet_f2"), ("P", "P"))
    assert not result.ok


def test_labels_on_one_net_fail(built, tmp_path):
    layout = db.Layout()
    layout.read(str(_gds(built, "pair_nfet_f2")))
    top = layout.top_cell()
    index = layout.find_layer(*LAYERS["met3_label"])
    label = next(shape for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text_string == "P")
    top.shapes(index).insert(db.Text("Q", label.text_trans))
    path = tmp_path / "twice.gds"
    layout.write(str(path))
    result = symmetry.check(path, ("P", "Q"))
    assert not result.ok
    assert "one net" in result.reason


# COMMAND LINE
def test_command_line_names_the_failing_cell(built, tmp_path, capsys):
    moved = _moved_strap(built, tmp_path, "pair_nfet_f4")
    good = _gds(built, "pair_pfet_f4")
    assert symmetry.main([str(good), str(moved)]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("SYMMETRY FAIL: 1 of 2")
    assert symmetry.main([str(moved), str(good)]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("SYMMETRY FAIL: 1 of 2")
    assert symmetry.main([str(good)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "SYMMETRY PASS: 1 of 1 cells"


# VARACTOR HALVES
@pytest.mark.parametrize("name", [
    "varactor_u8", "varactor_u16", "varactor_u2048", "varactor_w2_u1536",
    pytest.param("varactor_u4", marks=pytest.mark.xfail(strict=True, reason="miss: the single ABBA row of "
                 "varactor_u4 cannot be wired as the half turn of itself with VP and VN exchanged")),
])
def test_varactor_halves_are_point_symmetric(built, name):
    result = symmetry.check(_gds(built, name), ("VP", "VN"))
    assert result.ok, result.reason


@pytest.mark.parametrize("layer, dx, dy", [("met4", GRID_STEP, 0), ("met5", 0, GRID_STEP)])
def test_moved_upper_metal_of_a_varactor_half_fails(built, tmp_path, layer, dx, dy):
    path = _moved_strap(built, tmp_path, "varactor_u16", layer=layer, net="VN", dx=dx, dy=dy)
    result = symmetry.check(path, ("VP", "VN"))
    assert not result.ok
    assert layer in result.reason
