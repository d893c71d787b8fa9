import klayout.db as db
import pytest

from nemo_tiles import build
from nemo_tiles.checks import ring
from nemo_tiles.kit import LAYERS
from nemo_tiles.primitives import cell
from nemo_tiles.primitives.catalog import CELLS, PAIRS, RINGS
from nemo_tiles.primitives.ring import RingSpec
from nemo_tiles.rings import BAND, RingError, dnwell_ring
from nemo_tiles.route import Drawing

from conftest import ROOT

RING = "ring_ptap_m"        # opening 10 x 10 um centred on the origin
EDGE = 5.0                  # its inner edge
PAIR = "pair_nfet_f2"


# PLANTING
def _gds(built, name):
    return built[1][name]["gds"]


def _plant(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    change(layout, top)
    layout.write(str(target))
    return target


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def _um(layout, box):
    return box.to_dtype(layout.dbu)


def _right_side(layout, shapes):
    boxes = [shape for shape in shapes.each() if shape.is_box()]
    return max(boxes, key=lambda shape: shape.box.left)


def _cut(layer_name, box):
    def change(layout, top):
        index = _layer(layout, layer_name)
        remaining = db.Region(top.shapes(index)) - db.Region(box.to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(remaining)
    return change


def _gate(box):
    def change(layout, top):
        for name in ("poly", "diff"):
            top.shapes(_layer(layout, name)).insert(box)
    return change


# GOOD CELLS
def test_every_catalogue_cell_passes(built):
    for spec in CELLS:
        result = ring.check(_gds(built, spec.name), spec.name)
        assert result.ok, result.line()


def test_pair_gate_count_matches_the_placement(built):
    # two rows, each of 2 f unit fingers and one dummy at each end
    for spec in PAIRS:
        result = ring.check(_gds(built, spec.name), spec.name)
        assert result.devices == 2 * (2 * spec.fingers + 2), result.line()
        assert result.rings == 1


def test_ring_cells_have_one_ring_and_no_device(built):
    for spec in RINGS:
        result = ring.check(_gds(built, spec.name), spec.name)
        assert (result.ok, result.rings, result.devices) == (True, 1, 0), result.line()


def test_signed_off_cells_pass_from_the_configuration(capsys):
    code = ring.main([str(ROOT / "signoff" / "primitives.toml"), "--root", str(ROOT)])
    output = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(output)
    assert output[-1].startswith("RING PASS")
    assert f"{len(CELLS)} of {len(CELLS)}" in output[-1]


# BROKEN RINGS
def test_one_side_removed_fails(built, tmp_path):
    def change(layout, top):
        shapes = top.shapes(_layer(layout, "tap"))
        shapes.erase(_right_side(layout, shapes))
    result = ring.check(_plant(_gds(built, PAIR), tmp_path / "side.gds", change))
    assert not result.ok
    assert "no closed tap ring" in result.reason


def test_gap_just_wider_than_a_contact_fails(built, tmp_path):
    cut = db.DBox(EDGE - 0.1, -0.09, EDGE + BAND + 0.1, 0.09)     # 0.18 um, licon is 0.17 um
    result = ring.check(_plant(_gds(built, RING), tmp_path / "gap.gds", _cut("tap", cut)))
    assert not result.ok
    assert "no closed tap ring" in result.reason


def test_notch_that_leaves_the_ring_closed_passes(built, tmp_path):
    notch = db.DBox(EDGE + 0.2, -0.09, EDGE + BAND + 0.1, 0.09)
    result = ring.check(_plant(_gds(built, RING), tmp_path / "notch.gds", _cut("tap", notch)))
    assert result.ok, result.line()


def test_gap_in_the_n_tap_of_a_deep_n_well_ring_fails(built, tmp_path):
    def change(layout, top):
        tap = _um(layout, db.Region(top.shapes(_layer(layout, "tap"))).bbox())
        _cut("tap", db.DBox(tap.right - BAND - 0.1, -0.09, tap.right + 0.1, 0.09))(layout, top)
    result = ring.check(_plant(_gds(built, "ring_dnw_s"), tmp_path / "dnw_gap.gds", change))
    assert not result.ok


def test_side_without_contacts_fails(built, tmp_path):
    def change(layout, top):
        shapes = top.shapes(_layer(layout, "licon"))
        for shape in [shape for shape in shapes.each() if shape.box.left * layout.dbu > EDGE]:
            shapes.erase(shape)
    result = ring.check(_plant(_gds(built, RING), tmp_path / "bare.gds", change))
    assert not result.ok
    assert "licon" in result.reason


def test_cell_with_devices_and_no_ring_fails(built, tmp_path):
    def change(layout, top):
        top.shapes(_layer(layout, "tap")).clear()
    result = ring.check(_plant(_gds(built, PAIR), tmp_path / "bare_pair.gds", change))
    assert not result.ok
    assert "no tap" in result.reason


# DEVICES AGAINST THE RING
def test_device_half_outside_fails(built, tmp_path):
    def change(layout, top):
        tap = db.Region(top.shapes(_layer(layout, "tap"))).bbox()
        instance = next(top.each_inst())
        centre = instance.bbox().center()
        instance.transform(db.Trans(db.Vector(tap.right - centre.x, 0)))
    result = ring.check(_plant(_gds(built, PAIR), tmp_path / "half_out.gds", change))
    assert not result.ok
    assert "outside every closed ring" in result.reason


@pytest.mark.parametrize("right, ok", [(EDGE - 0.005, True), (EDGE + 0.005, False)])
def test_gate_at_the_inner_edge(built, tmp_path, right, ok):
    gate = db.DBox(right - 0.5, -0.5, right, 0.5)
    result = ring.check(_plant(_gds(built, RING), tmp_path / "edge.gds", _gate(gate)))
    assert result.ok == ok, result.line()
    assert result.devices == 1


def test_mim_outside_the_ring_fails(built, tmp_path):
    def change(layout, top):
        top.shapes(_layer(layout, "capm")).insert(db.DBox(EDGE + 2, -1, EDGE + 4, 1))
    result = ring.check(_plant(_gds(built, RING), tmp_path / "mim.gds", change))
    assert not result.ok


# SEVERAL CELLS
def _config(tmp_path, names):
    path = tmp_path / "cells.toml"
    cells_text = ", ".join(f'"{name}"' for name in names)
    path.write_text(f'[library]\ncells = [{cells_text}]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    return path


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_only_the_bad_cell_is_named(built, tmp_path, capsys, order):
    def change(layout, top):
        shapes = top.shapes(_layer(layout, "tap"))
        shapes.erase(_right_side(layout, shapes))
    _plant(_gds(built, PAIR), tmp_path / f"{PAIR}.gds", change)
    _plant(_gds(built, RING), tmp_path / f"{RING}.gds", lambda layout, top: None)
    names = [PAIR if role == "bad" else RING for role in order]

    code = ring.main([str(_config(tmp_path, names))])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == 1
    assert last == f"RING FAIL: 1 of 2 cells ({PAIR})"

    files = [str(tmp_path / f"{name}.gds") for name in names]
    code = ring.main(files)
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == 1
    assert last.startswith("RING FAIL: 1 of 2 cells") and PAIR in last and RING not in last


# MISSING AND GARBLED INPUT
def test_missing_gds_fails(tmp_path, capsys):
    assert ring.main([str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert "no such file" in out and out.splitlines()[-1].startswith("RING FAIL")


def test_listed_cell_without_its_gds_fails(built, tmp_path, capsys):
    _plant(_gds(built, RING), tmp_path / f"{RING}.gds", lambda layout, top: None)
    assert ring.main([str(_config(tmp_path, [RING, "ring_gone"]))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "RING FAIL: 1 of 2 cells (ring_gone)"


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = ring.check(path)
    assert not result.ok
    assert "cannot read" in result.reason


def test_truncated_gds_fails(built, tmp_path):
    data = _gds(built, RING).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    assert not ring.check(path).ok


def test_gds_without_the_listed_cell_fails(built, tmp_path, capsys):
    _plant(_gds(built, RING), tmp_path / "ring_other.gds", lambda layout, top: None)
    assert ring.main([str(_config(tmp_path, ["ring_other"]))]) == 1
    assert "holds no cell ring_other" in capsys.readouterr().out


@pytest.mark.parametrize("text, words", [
    ("[library\ncells = [", "not TOML"),
    ('name = "x"\n', "no [library]"),
    ("[library]\ncells = []\n", "lists no cell"),
    ('[library]\ncells = ["a"]\nlayout = "$NOT_A_VARIABLE_HERE/{cell}.gds"\n', "$ name"),
])
def test_bad_configuration_fails(tmp_path, capsys, text, words):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    assert ring.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert words in out and out.splitlines()[-1].startswith("RING FAIL")


def test_cell_entry_adds_a_cell_with_its_own_layout(built, tmp_path, capsys):
    other = tmp_path / "elsewhere"
    other.mkdir()
    _plant(_gds(built, RING), tmp_path / f"{RING}.gds", lambda layout, top: None)
    _plant(_gds(built, PAIR), other / "pair.gds", lambda layout, top: None)
    config = _config(tmp_path, [RING])
    config.write_text(config.read_text() + f'[[cell]]\nname = "{PAIR}"\nlayout = "{other}/pair.gds"\n')
    assert ring.main([str(config)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "RING PASS: 2 of 2 cells"


def test_missing_configuration_fails(tmp_path, capsys):
    assert ring.main([str(tmp_path / "absent.toml")]) == 1
    assert "no such file" in capsys.readouterr().out


# RING PRIMITIVES
def test_ring_netlist_has_its_port_and_no_device(built):
    for spec in RINGS:
        lines = cell.outputs(built[0], spec.name)["spice"].read_text().splitlines()
        body = [line for line in lines if line and not line.startswith("*")]
        assert body == [f".subckt {spec.name} {spec.port}", f".ends {spec.name}"]


def test_ring_port_label_sits_on_the_whole_ring(built):
    # Magic extracts a lone ring with no device to nothing that netgen compares, so the
    # port's connectivity is proved here instead.
    for spec in RINGS:
        layout = db.Layout()
        layout.read(str(_gds(built, spec.name)))
        top = layout.top_cell()
        regions = {name: db.Region(top.begin_shapes_rec(_layer(layout, name)))
                   for name in ("tap", "licon", "li", "mcon", "met1")}
        netlist = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in regions.items():
            netlist.register(region, name)
            netlist.connect(region)
        for lower, upper in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
            netlist.connect(regions[lower], regions[upper])
        netlist.extract_netlist()

        labels = [shape for shape in top.shapes(_layer(layout, "met1_label")).each() if shape.is_text()]
        assert [shape.text_string for shape in labels] == [spec.port]
        net = netlist.probe_net(regions["met1"], db.Point() + labels[0].text_trans.disp)
        assert net is not None
        ring_tap = netlist.shapes_of_net(net, regions["tap"], True)
        assert (ring_tap ^ regions["tap"]).is_empty()


@pytest.mark.parametrize("opening, ok", [(0.95, True), (0.9, False)])
def test_deep_n_well_width_at_its_rule(opening, ok):
    # 1.03 um of overlap each side: 0.95 gives 3.01 um of deep n-well, 0.9 gives 2.96 um
    box = db.DBox(-opening / 2, -opening / 2, opening / 2, opening / 2)
    if ok:
        dnwell_ring(Drawing(), box, "NW")
    else:
        with pytest.raises(RingError, match="dnwell.2"):
            dnwell_ring(Drawing(), box, "NW")


@pytest.mark.parametrize("spec, words", [
    (RingSpec("bad_kind", "ntap", 5.0, 5.0), "kind"),
    (RingSpec("bad_width", "ptap", 0.0, 5.0), "width = 0.0"),
    (RingSpec("bad_grid", "dnwell", 5.0, 5.003), "grid"),
])
def test_bad_ring_parameter_stops_the_cell(tmp_path, spec, words):
    with pytest.raises(RingError, match=words):
        build.build_all([spec], tmp_path)
    assert not any(path.exists() for path in cell.outputs(tmp_path, spec.name).values())
