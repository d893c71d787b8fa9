import os
import shutil
import subprocess

import klayout.db as db
import pytest

from nemo_tiles import build, kit, magic, pins
from nemo_tiles.analysis import mirror as ratio
from nemo_tiles.primitives import cell
from nemo_tiles.primitives.catalog import MIRRORS
from nemo_tiles.primitives.mirror import FINGERS_PER_UNIT, MirrorError, MirrorSpec, leg_names

from conftest import CASES, ROOT

MEDIUM = MIRRORS[1]
PRINTED = CASES / "mirror_dc"


def _outputs_absent(out, name):
    return not any(path.exists() for path in cell.outputs(out, name).values())


def _stale(out, name):
    stale = cell.outputs(out, name)["gds"]
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_bytes(b"left from an earlier build")


@pytest.fixture(scope="module")
def primitives(built):
    """Each mirror rebuilt from the session's device cache, with its placement notes."""
    out, _ = built
    chip = kit.load()
    made = {}
    for spec in MIRRORS:
        views = magic.draw(chip, spec.requests(chip), out / "devices")
        made[spec.name] = spec.build(chip, [views[request] for request in spec.requests(chip)])
    return made


# BAD PARAMETERS
@pytest.mark.parametrize("spec, words", [
    (MirrorSpec("unplaceable", "pfet_01v8", 12, (1, 3, 4), 8.0, 0.5), ["ratio = (1, 3, 4)", "units = 12", "8"]),
    (MirrorSpec("uneven", "pfet_01v8", 16, (1, 2, 4), 8.0, 0.5), ["ratio = (1, 2, 4)", "units = 16", "7"]),
    (MirrorSpec("zero_share", "pfet_01v8", 8, (0, 4, 4), 8.0, 0.5), ["ratio = (0, 4, 4)"]),
    (MirrorSpec("one_leg", "pfet_01v8", 8, (8,), 8.0, 0.5), ["ratio = (8,)"]),
    (MirrorSpec("zero_units", "pfet_01v8", 0, (1, 3, 4), 8.0, 0.5), ["units = 0"]),
    (MirrorSpec("nmos", "nfet_01v8", 8, (1, 3, 4), 8.0, 0.5), ["flavour = nfet_01v8", "p-channel"]),
    (MirrorSpec("unknown", "pfet_9v9", 8, (1, 3, 4), 8.0, 0.5), ["device", "pfet_9v9"]),
    (MirrorSpec("narrow", "pfet_01v8", 8, (1, 3, 4), 1.6, 0.5), ["width = 1.6", "0.42", "difftap.2"]),
    (MirrorSpec("short", "pfet_01v8_lvt", 8, (1, 3, 4), 8.0, 0.3), ["length = 0.3", "0.35", "poly.1b"]),
])
def test_bad_parameter_writes_nothing(tmp_path, spec, words):
    _stale(tmp_path, spec.name)
    with pytest.raises(ValueError) as error:
        build.build_all([spec], tmp_path)
    for word in words:
        assert word in str(error.value)
    assert _outputs_absent(tmp_path, spec.name)
    assert not (tmp_path / "devices").exists()       # stopped before Magic


def test_finger_too_narrow_for_four_straps(tmp_path):
    spec = MirrorSpec("four_straps", "pfet_01v8", 8, (1, 3, 4), 4.0, 0.5)
    with pytest.raises(MirrorError, match="four_straps.*cannot hold 4 straps"):
        build.build_all([spec], tmp_path)
    assert _outputs_absent(tmp_path, spec.name)


def test_other_ratio_places():
    spec = MirrorSpec("one_two", "pfet_01v8", 9, (1, 2), 8.0, 0.5)
    assert spec.leg_units() == {"DR": 3, "D2": 6}


def test_repeated_shares_get_their_own_names():
    assert leg_names((1, 3, 4)) == ["DR", "D3", "D4"]
    assert leg_names((1, 2, 2)) == ["DR", "D2A", "D2B"]


# PLACEMENT
@pytest.mark.parametrize("spec", MIRRORS, ids=lambda spec: spec.name)
def test_every_leg_centroid_is_the_centre(primitives, built, spec):
    fingers = primitives[spec.name].notes["fingers"]
    for leg in spec.legs:
        points = fingers[leg]
        assert len(points) == FINGERS_PER_UNIT * spec.leg_units()[leg]
        assert sum(x for x, _ in points) / len(points) == pytest.approx(0, abs=1e-6)
        assert sum(y for _, y in points) / len(points) == pytest.approx(0, abs=1e-6)

    out, _ = built
    layout = db.Layout()
    layout.read(str(cell.outputs(out, spec.name)["gds"]))
    box = layout.top_cell().dbbox()
    assert (box.center().x, box.center().y) == pytest.approx((0, 0), abs=1e-6)


@pytest.mark.parametrize("spec", MIRRORS, ids=lambda spec: spec.name)
def test_units_keep_one_three_four(spec):
    step = spec.units // 8
    assert spec.leg_units() == {"DR": step, "D3": 3 * step, "D4": 4 * step}


@pytest.mark.parametrize("spec", MIRRORS, ids=lambda spec: spec.name)
def test_rows_hold_dummies_at_both_ends(primitives, spec):
    for row in primitives[spec.name].notes["rows"]:
        letters = row.split()
        assert letters[0] == letters[-1] == "X"
        assert "X" not in letters[1:-1]


# NETLIST
@pytest.mark.parametrize("spec", MIRRORS, ids=lambda spec: spec.name)
def test_netlist_repeats_every_unit(built, spec):
    out, _ = built
    text = cell.outputs(out, spec.name)["spice"].read_text()
    assert "m=" not in text.lower()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["DR", "D3", "D4", "G", "S", "B"]
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    drains = [fields[1] for fields in devices if fields[2] == "G"]
    step = spec.units // 8
    assert drains.count("DR") == FINGERS_PER_UNIT * step
    assert drains.count("D3") == FINGERS_PER_UNIT * 3 * step
    assert drains.count("D4") == FINGERS_PER_UNIT * 4 * step
    dummies = [fields for fields in devices if fields[2] != "G"]
    assert len(dummies) == 4
    assert all(fields[1:4] == ["S", "S", "S"] for fields in dummies)
    assert all(fields[3:5] == ["S", "B"] for fields in devices)


@pytest.mark.parametrize("spec", MIRRORS, ids=lambda spec: spec.name)
def test_every_port_has_a_pin_and_label(built, spec):
    out, _ = built
    paths = cell.outputs(out, spec.name)
    name, listed = pins.read_pin_list(paths["pins"])
    assert name == spec.name
    assert [pin.name for pin in listed] == ["G", "DR", "D3", "D4", "S", "B"]
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    labels = set()
    for layer in ("met1", "met3"):
        index = layout.find_layer(*kit.LAYERS[f"{layer}_label"])
        labels |= {shape.text_string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels == set(spec.ports)


# RATIO AGAINST THE UNIT COUNT
def test_expected_ratios_come_from_the_units():
    assert ratio.expected_ratios(MEDIUM) == {"ratio_d3": 3.0, "ratio_d4": 4.0}


def test_printed_ratios_read_and_agree():
    measured = ratio.read_figures((PRINTED / "printed.txt").read_text(), ["ratio_d3", "ratio_d4"])
    assert measured == {"ratio_d3": 2.94205, "ratio_d4": 3.92273}
    lines = ratio.compare(measured, ratio.expected_ratios(MEDIUM))
    assert len(lines) == 2


@pytest.mark.parametrize("factor, passes", [(1 - 0.049, True), (1 - 0.051, False),
                                            (1 + 0.049, True), (1 + 0.051, False)])
def test_tolerance_edge(factor, passes):
    expected = ratio.expected_ratios(MEDIUM)
    measured = dict(expected, ratio_d4=4.0 * factor)
    if passes:
        ratio.compare(measured, expected)
    else:
        with pytest.raises(ratio.RatioError, match="ratio_d4"):
            ratio.compare(measured, expected)


def test_swapped_legs_fail_in_both_orders():
    measured = ratio.read_figures((PRINTED / "swapped.txt").read_text(), ["ratio_d3", "ratio_d4"])
    with pytest.raises(ratio.RatioError, match="ratio_d3.*ratio_d4"):
        ratio.compare(measured, {"ratio_d3": 3.0, "ratio_d4": 4.0})
    correct = ratio.read_figures((PRINTED / "printed.txt").read_text(), ["ratio_d3", "ratio_d4"])
    with pytest.raises(ratio.RatioError, match="ratio_d3.*ratio_d4"):
        ratio.compare(correct, {"ratio_d3": 4.0, "ratio_d4": 3.0})


def test_reference_taken_for_a_leg_fails():
    with pytest.raises(ratio.RatioError, match="ratio_d3"):
        ratio.compare({"ratio_d3": 1 / 3, "ratio_d4": 4.0}, {"ratio_d3": 3.0, "ratio_d4": 4.0})


def test_factor_of_two_fails():
    with pytest.raises(ratio.RatioError, match="ratio_d4"):
        ratio.compare({"ratio_d3": 3.0, "ratio_d4": 2.0}, {"ratio_d3": 3.0, "ratio_d4": 4.0})


@pytest.mark.parametrize("case, words", [
    ("garbled.txt", "ratio_d4 = 3.92-73 is not a number"),
    ("nan.txt", "ratio_d3 = nan is not a finite number"),
    ("failed.txt", "no value printed for ratio_d4"),
    ("twice.txt", "ratio_d3 is printed twice"),
])
def test_bad_output_fails(case, words):
    with pytest.raises(ratio.RatioError, match=words):
        ratio.read_figures((PRINTED / case).read_text(), ["ratio_d3", "ratio_d4"])


def test_missing_output_fails():
    with pytest.raises(ratio.RatioError, match="no value printed"):
        ratio.read_figures("", ["ratio_d3", "ratio_d4"])
    with pytest.raises(ratio.RatioError, match="no measured value"):
        ratio.compare({"ratio_d3": 3.0}, {"ratio_d3": 3.0, "ratio_d4": 4.0})


# BENCH AT TT
def _deck(bench, netlist, pdk_root):
    """The bench with what signoff would supply at tt: the kit's models, VDD and temperature."""
    title, *body = bench.read_text().splitlines()
    models = pdk_root / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    header = [f'.lib "{models}" tt', ".param vdd=1.8", ".temp 27", f'.include "{netlist}"']
    return "\n".join([title] + header + body) + "\n"


def test_bench_at_tt_agrees_with_the_units(tmp_path, built):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the bench cannot run")
    out, _ = built
    netlist = cell.outputs(out, MEDIUM.name)["spice"]
    deck = tmp_path / "mirror_dc.spice"
    deck.write_text(_deck(ROOT / "benches" / "mirror_dc.spice", netlist, kit.load().root.parent))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    measured = ratio.read_figures(result.stdout, ["ratio_d3", "ratio_d4"])
    ratio.compare(measured, ratio.expected_ratios(MEDIUM))
    assert 1 < measured["ratio_d4"] / measured["ratio_d3"] < 1.4     # D4 is the larger leg
