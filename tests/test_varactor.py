import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from nemo_tiles import build, magic, place, reduce, route
from nemo_tiles.checks import ring, symmetry
from nemo_tiles.kit import LAYERS
from nemo_tiles.primitives.catalog import VARACTORS
from nemo_tiles.primitives.varactor import VaractorSpec, rows

from conftest import ROOT, bad_spec_stops_the_cell, labels_on_metal, layer_region, read_gds

BENCH = ROOT / "benches" / "varactor_ac.spice"
POST = ROOT / "benches" / "varactor_cv.py"
MEDIUM = "varactor_u8"
FREQUENCY = 2.44e9
NGSPICE_TIMEOUT_S = 600


def _post_module():
    spec = importlib.util.spec_from_file_location("varactor_cv", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cv = _post_module()


# PLACEMENT
@pytest.mark.parametrize("units, row_units, expected", [
    (4, 4, ["ABBA"]),
    (8, 4, ["ABBA", "BAAB"]),
    (16, 4, ["ABBA", "BAAB", "ABBA", "BAAB"]),
    (16, 8, ["ABBAABBA", "BAABBAAB"]),
])
def test_rows_are_abba_groups_over_their_half_turn(units, row_units, expected):
    patterns = rows(units, row_units)
    assert ["".join(row) for row in patterns] == expected
    assert sum(len(row) for row in patterns) == units
    for row in patterns:
        assert place.centroid(row, "A") == place.centroid(row, "B") == (len(row) - 1) / 2


STACK = ("poly", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4",
         "met5")
CUTS = (("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
        ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
        ("via3", "met4"), ("met4", "via4"), ("via4", "met5"))


def _connected(path):
    """The layout's nets from poly and tap up to met5, and the net of each port label."""
    layout, top = read_gds(path)
    regions = {name: layer_region(layout, top, name) for name in STACK}
    netlist = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in regions.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower, upper in CUTS:
        netlist.connect(regions[lower], regions[upper])
    netlist.extract_netlist()

    ports = {}
    for layer in ("met1", "met3", "met5"):
        labels = layout.find_layer(*LAYERS[f"{layer}_label"])
        if labels is None:
            continue
        for shape in top.shapes(labels).each(db.Shapes.STexts):
            net = netlist.probe_net(regions[layer], db.Point() + shape.text_trans.disp)
            assert net is not None, f"label {shape.text_string} lies on no {layer}"
            ports[shape.text_string] = net
    return layout, regions, netlist, ports


def _channels(path):
    """Each varactor channel (poly over tap) with the port whose label shares its gate's net."""
    layout, regions, netlist, ports = _connected(path)
    owners = {net.cluster_id: name for name, net in ports.items()}
    found = []
    for polygon in (regions["poly"] & regions["tap"]).merged().each():
        centre = polygon.bbox().center()
        net = netlist.probe_net(regions["poly"], centre)
        found.append((owners.get(net.cluster_id, "?"), centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def _rows_of(spec):
    return rows(spec.units, spec.row_units)


@pytest.mark.parametrize("spec", [spec for spec in VARACTORS if len(_rows_of(spec)) > 1], ids=lambda spec: spec.name)
def test_vp_wiring_is_the_half_turn_of_vn_wiring(built, spec):
    _, regions, netlist, ports = _connected(built[1][spec.name]["gds"])
    for layer in ("poly", "met1", "met2", "met3", "met4", "met5"):
        vp = netlist.shapes_of_net(ports["VP"], regions[layer], True).merged()
        vn = netlist.shapes_of_net(ports["VN"], regions[layer], True).merged()
        assert not vp.is_empty()
        assert (vp.transformed(db.Trans(2, False, 0, 0)) ^ vn).is_empty(), layer


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_every_gate_pad_has_its_own_riser(built, spec):
    # each unit is contacted at both ends of its gate, and each pad reaches its half's bus through
    # one via1 of its own
    _, regions, netlist, ports = _connected(built[1][spec.name]["gds"])
    for port in ("VP", "VN"):
        cuts = netlist.shapes_of_net(ports[port], regions["via1"], True).merged()
        assert cuts.count() == 2 * spec.units // 2


@pytest.mark.parametrize("spec", [spec for spec in VARACTORS if len(_rows_of(spec)) > 1], ids=lambda spec: spec.name)
def test_each_half_owns_one_met5_plate_and_its_trunks(built, spec):
    _, regions, netlist, ports = _connected(built[1][spec.name]["gds"])
    for port, sign in (("VP", 1), ("VN", -1)):
        plates = netlist.shapes_of_net(ports[port], regions["met5"], True).merged()
        assert plates.count() == 1
        assert sign * plates.bbox().center().y > 0
        trunks = netlist.shapes_of_net(ports[port], regions["met4"], True).merged()
        assert trunks.count() >= 1
        assert not netlist.shapes_of_net(ports[port], regions["via4"], True).is_empty()


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_no_metal_piece_under_the_least_area(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    route.check_min_area(layer_region(layout, top, "met1"), "met1", "met1_area")
    route.check_min_area(layer_region(layout, top, "met2"), "met2", "met2_area")
    route.check_min_area(layer_region(layout, top, "met3"), "met3", "met3_area")


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_each_half_has_half_the_units_and_one_centroid(built, spec):
    channels = _channels(built[1][spec.name]["gds"])
    halves = {port: [(x, y) for owner, x, y in channels if owner == port] for port in ("VP", "VN")}
    assert len(halves["VP"]) == len(halves["VN"]) == spec.units // 2
    for axis in (0, 1):
        centres = [sum(point[axis] for point in points) / len(points) for points in halves.values()]
        assert centres[0] == pytest.approx(centres[1], abs=1e-6)


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_dummies_end_every_row_and_sit_on_the_well(built, spec):
    channels = _channels(built[1][spec.name]["gds"])
    assert {owner for owner, _, _ in channels} == {"VP", "VN", "W"}
    by_row = {}
    for owner, x, y in channels:
        by_row.setdefault(round(y, 3), []).append((x, owner))
    assert len(by_row) == len(_rows_of(spec))
    for row in by_row.values():
        owners = [owner for _, owner in sorted(row)]
        assert owners[0] == owners[-1] == "W"
        assert "W" not in owners[1:-1]


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_every_channel_lies_in_one_n_well(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    wells = layer_region(layout, top, "nwell").merged()
    channels = layer_region(layout, top, "poly") & layer_region(layout, top, "tap")
    assert wells.count() == 1
    assert (channels - wells).is_empty()


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_ring_check_sees_every_unit_and_dummy(built, spec):
    result = ring.check(built[1][spec.name]["gds"], spec.name)
    assert result.ok, result.line()
    assert (result.rings, result.devices) == (1, spec.units + 2 * len(_rows_of(spec)))


@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_labels_sit_on_metal_of_their_layer(built, spec):
    labels_on_metal(built[1][spec.name], ["B", "VN", "VP", "W"])


# NETLIST
@pytest.mark.parametrize("spec", VARACTORS, ids=lambda spec: spec.name)
def test_netlist_repeats_every_unit_and_dummy(built, spec):
    text = built[1][spec.name]["spice"].read_text()
    assert not re.search(r"\bm\s*=", text)
    lines = text.splitlines()
    assert lines[1] == f".subckt {spec.name} VP VN W B"
    devices = [line.split() for line in lines if line.startswith("X")]
    kinds = {"A": 0, "B": 0, "D": 0}
    for fields in devices:
        assert fields[4:] == ["sky130_fd_pr__cap_var_lvt", f"w={spec.width:g}", f"l={spec.length:g}"]
        gate, well, substrate = fields[1:4]
        assert (well, substrate) == ("W", "B")
        assert gate == {"A": "VP", "B": "VN", "D": "W"}[fields[0][1]]
        kinds[fields[0][1]] += 1
    assert kinds == {"A": spec.units // 2, "B": spec.units // 2, "D": 2 * len(_rows_of(spec))}


def test_varactor_line_of_an_extraction_has_two_terminals(tmp_path):
    path = tmp_path / "var.ext"
    path.write_text('scale 1000 1 500000\nnode "g" 0 0 1 1 p\n'
                    'device subckt sky130_fd_pr__cap_var_lvt 8 -100 9 -99 l=36 w=200 "VSUBS" '
                    '"g" 72 0 "w_1#" 400 19400,594\n')
    device = magic.parse_ext(path)["devices"][0]
    assert (device["gate"], device["terminals"], device["w"], device["l"]) == ("g", ["w_1#"], 1.0, 0.18)
    path.write_text('scale 1000 1 500000\nnode "g" 0 0 1 1 p\n'
                    'device mosfet sky130_fd_pr__nfet_01v8 8 -100 9 -99 l=36 w=200 "VSUBS" "g" 72 0 "d" 400 0\n')
    with pytest.raises(magic.MagicError, match="2 terminals"):
        magic.parse_ext(path)


# BAD PARAMETERS
@pytest.mark.parametrize("spec, words", [
    (VaractorSpec("zero_units", 0, 1.0, 0.18), ["units = 0", "at least"]),
    (VaractorSpec("six_units", 6, 1.0, 0.18), ["units = 6", "multiple of 4"]),
    (VaractorSpec("six_a_row", 12, 1.0, 0.18, row_units=6), ["row_units = 6", "multiple of 4"]),
    (VaractorSpec("part_row", 12, 1.0, 0.18, row_units=8), ["units = 12", "row_units = 8"]),
    (VaractorSpec("three_rows", 12, 1.0, 0.18, row_units=4), ["3 rows", "one or even"]),
    (VaractorSpec("narrow", 4, 0.995, 0.18), ["width = 0.995", "1.0", "varac.2"]),
    (VaractorSpec("short", 4, 1.0, 0.175), ["length = 0.175", "0.18", "varac.1"]),
    (VaractorSpec("off_grid", 4, 1.0, 0.1825), ["off the 0.005 um grid"]),
    (VaractorSpec("unknown", 4, 1.0, 0.18, flavour="cap_var_nokit"), ["cap_var_nokit"]),
])
def test_bad_parameter_stops_the_cell(tmp_path, spec, words):
    bad_spec_stops_the_cell(tmp_path, spec, words)


def test_least_size_builds(tmp_path):
    cache = ROOT / "build" / "devices"
    if cache.is_dir():
        shutil.copytree(cache, tmp_path / "devices", ignore=shutil.ignore_patterns("run.*"))
    spec = VaractorSpec("least", 4, 1.0, 0.18)
    paths = build.build_all([spec], tmp_path)[spec.name]
    assert all(path.is_file() for path in paths.values())


# PICKING THE SWEEP
ONE = ("u8",)


def _log(points, cell="u8"):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"cv_point {cell} {bias:.10g} {c_ff:.10g} {q:.10g}" for bias, c_ff, q in points]
    return "\n".join(lines) + "\n"


def _sweep(capacitances, q=20.0):
    step = 1.8 / (len(capacitances) - 1)
    return [(-0.9 + index * step, c_ff, q + index) for index, c_ff in enumerate(capacitances)]


def _one(text):
    return cv.parse(text, ONE)["u8"]


RISING = [2.0, 2.1, 2.5, 3.0, 3.6, 3.9, 4.0]


@pytest.mark.parametrize("capacitances", [RISING, RISING[::-1]], ids=["rising", "falling"])
def test_least_and_greatest_in_either_order(capacitances):
    picks = cv.pick(_one(_log(_sweep(capacitances))))
    assert (picks["cmin"].c_ff, picks["cmax"].c_ff, picks["cmid"].c_ff) == (2.0, 4.0, 3.0)
    bias = {c_ff: point[0] for c_ff, point in zip(capacitances, _sweep(capacitances))}
    assert picks["cmin"].bias == pytest.approx(bias[2.0])
    assert picks["cmax"].bias == pytest.approx(bias[4.0])
    assert picks["cmax"].q == pytest.approx(20.0 + capacitances.index(4.0))


def test_middle_pick_is_the_nearest_of_two_neighbours():
    picks = cv.pick(_one(_log(_sweep([2.0, 2.9, 3.05, 4.0]))))
    assert picks["cmid"].c_ff == 3.05


@pytest.mark.parametrize("middle, ok", [(3.098, True), (3.102, False)])
def test_middle_pick_just_inside_and_past_its_tolerance(middle, ok):
    # range 2 fF, middle capacitance 3 fF, tolerance 5 % of the range: 0.1 fF
    points = _one(_log(_sweep([2.0, middle, 4.0])))
    if ok:
        assert cv.pick(points)["cmid"].c_ff == middle
    else:
        with pytest.raises(cv.SweepError, match="too coarse"):
            cv.pick(points)


def test_figures_name_the_cell_and_unit():
    picks = cv.pick(_one(_log(_sweep(RISING))))
    assert cv.figures(picks, "u8") == ["cmin_u8_ff = 2", "q_cmin_u8 = 20", "cmid_u8_ff = 3", "q_cmid_u8 = 23",
                                       "cmax_u8_ff = 4", "q_cmax_u8 = 26"]


def test_two_arrays_are_read_apart_in_either_order():
    small, large = _sweep(RISING), _sweep([value * 100 for value in RISING[::-1]])
    for text in (_log(small, "u8") + _log(large, "u2048"), _log(large, "u2048") + _log(small, "u8")):
        sweeps = cv.parse(text, ("u8", "u2048"))
        assert cv.pick(sweeps["u8"])["cmax"].c_ff == 4.0
        assert cv.pick(sweeps["u2048"])["cmax"].c_ff == 400.0
        assert cv.pick(sweeps["u2048"])["cmax"].bias == pytest.approx(-0.9)


@pytest.mark.parametrize("text, words", [
    ("", "0 cv_point rows of u8"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0.9 4.0 20\n", "2 cv_point rows"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 x 20\ncv_point u8 0.9 4.0 20\n", "not a number"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 3.0\ncv_point u8 0.9 4.0 20\n", "needs the array"),
    ("cv_point u8 -0.9 2.0 20\ncv_point -0.2 0 3.0 20\ncv_point u8 0.9 4.0 20\n", "not one of the arrays"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 nan 20\ncv_point u8 0.9 4.0 20\n", "not finite"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 3.0 inf\ncv_point u8 0.9 4.0 20\n", "not finite"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 -3.0 20\ncv_point u8 0.9 4.0 20\n", "positive"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 3.0 -20\ncv_point u8 0.9 4.0 20\n", "positive"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0.5 3.0 20\ncv_point u8 0 4.0 20\n", "does not rise"),
    ("cv_point u8 -0.9 2.0 20\ncv_point u8 0 3.0 20\ncv_point u8 0.85 4.0 20\n", "not from -0.9 V to 0.9 V"),
    ("cv_point u8 -0.8 2.0 20\ncv_point u8 0 3.0 20\ncv_point u8 0.9 4.0 20\n", "not from -0.9 V to 0.9 V"),
])
def test_garbled_or_missing_rows_fail(text, words):
    with pytest.raises(cv.SweepError, match=re.escape(words)):
        cv.parse(text, ONE)


def test_a_missing_array_fails():
    with pytest.raises(cv.SweepError, match="0 cv_point rows of u2048"):
        cv.parse(_log(_sweep(RISING), "u8"))


def test_flat_capacitance_fails():
    with pytest.raises(cv.SweepError, match="no tuning range"):
        cv.pick(_one(_log(_sweep([3.0, 3.0, 3.0]))))


def test_script_fails_on_a_missing_or_garbled_log(tmp_path):
    missing = subprocess.run([sys.executable, str(POST), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr
    (tmp_path / "run.log").write_text("cv_point u8 -0.9 2.0\n")
    garbled = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert garbled.returncode == 1 and "needs the array" in garbled.stderr
    assert " = " not in garbled.stdout


# AGAINST THE KIT'S MODEL
def _ngspice(folder, deck_text):
    """ngspice in batch in its own folder, one thread; the run's log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=NGSPICE_TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    return log


def _header(built, corner="tt", large=None):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    netlist = built[1][MEDIUM]["spice"]
    extra = "".join(f".include {path}\n" for path in large or ())
    return f".lib {library} {corner}\n.include {netlist}\n{extra}.param vdd=1.8\n.temp 27\n"


@pytest.fixture(scope="module")
def bench_run(built, tmp_path_factory):
    """The bench deck at tt on the schematic netlist of varactor_u8, and the picks of its
    post-processing. The tile-scale arrays take their wiring networks reduced, because their
    schematics take about 2 s a bias point."""
    folder = tmp_path_factory.mktemp("varactor_ac")
    large = []
    for name in ("varactor_u2048", "varactor_w2_u1536"):
        large.append(folder / f"{name}.spice")
        reduce.reduce_file(built[1][name]["wiring"], large[-1])
    title, body = BENCH.read_text().split("\n", 1)
    _ngspice(folder, f"{title}\n{_header(built, large=large)}{body}")
    post = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert post.returncode == 0, post.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    picks = cv.pick(cv.parse((folder / "run.log").read_text())["u8"])
    return {name: float(value) for name, value in printed.items()}, picks


def _model_cmax_ff(width, length):
    """Greatest capacitance of one unit by the kit's cap_var_lvt model at tt: the fringe, edge and
    oxide terms of cmax, with the oxide 41.6503 * 1.024 A thick, plus the model's fixed 0.15 fF from
    the gate to the third terminal."""
    tox = 41.6503 * 1.024
    area = 8.854e-14 * 3.9 / tox
    cmax = 6.261e-16 + 5.75e-16 * length + 1.712e-16 * width + area * width * length
    return 1e15 * (cmax + 0.15e-15)


def test_greatest_capacitance_matches_the_model_by_hand(bench_run):
    # the two halves of units / 2 in series
    printed, _ = bench_run
    spec = next(spec for spec in VARACTORS if spec.name == MEDIUM)
    hand = spec.units / 2 * _model_cmax_ff(spec.width, spec.length) / 2
    assert hand == pytest.approx(5.02, abs=0.01)
    assert printed["cmax_u8_ff"] == pytest.approx(hand, rel=0.03)


def test_bench_prints_every_figure_once(bench_run):
    printed, picks = bench_run
    names = {f"{kind}_{cell}{unit}" for cell in cv.CELLS
             for kind, unit in (("cmin", "_ff"), ("cmid", "_ff"), ("cmax", "_ff"), ("q_cmin", ""), ("q_cmid", ""),
                                ("q_cmax", ""))}
    assert set(printed) == names
    for cell in cv.CELLS:
        assert printed[f"cmin_{cell}_ff"] < printed[f"cmid_{cell}_ff"] < printed[f"cmax_{cell}_ff"]
    assert picks["cmin"].bias == pytest.approx(-0.9) and picks["cmax"].bias == pytest.approx(0.9)


TRANSIENT = """varactor_u8 driven by a 5 mV sine on each gate
{header}
Vw w 0 dc 0.9
Vp p 0 dc {gate} sin({gate} 0.005 {frequency} 0 0 0)
Vn n 0 dc {gate} sin({gate} 0.005 {frequency} 0 0 180)
Xvaractor_u8 p n w 0 varactor_u8
.control
tran {step} {stop} 0 {step}
linearize v(p) v(n) i(vp) i(vn)
wrdata sine.txt v(p) v(n) i(vp) i(vn)
.endc
.end
"""
STEPS_PER_PERIOD = 400
PERIODS = 10
MEASURED_PERIODS = 4


def _phasor(times, values, first, count):
    omega = 2 * math.pi * FREQUENCY
    total = sum(value * complex(math.cos(omega * time), -math.sin(omega * time))
                for time, value in zip(times[first:first + count], values[first:first + count]))
    return 2 * total / count


def test_q_at_the_middle_matches_a_transient(bench_run, built, tmp_path):
    # The admittance is taken from the fundamental of the gate current over whole periods.
    _, picks = bench_run
    middle = picks["cmid"]
    period = 1 / FREQUENCY
    step = period / STEPS_PER_PERIOD
    deck = TRANSIENT.format(header=_header(built), gate=0.9 + middle.bias, frequency=FREQUENCY,
                            step=f"{step:.6e}", stop=f"{PERIODS * period:.6e}")
    _ngspice(tmp_path, deck)
    rows_read = [[float(field) for field in line.split()] for line in (tmp_path / "sine.txt").read_text().splitlines()]
    times = [row[0] for row in rows_read]
    drive = [row[1] - row[3] for row in rows_read]
    current = [(row[7] - row[5]) / 2 for row in rows_read]
    count = MEASURED_PERIODS * STEPS_PER_PERIOD
    first = len(times) - count - 1
    admittance = _phasor(times, current, first, count) / _phasor(times, drive, first, count)
    q = admittance.imag / admittance.real
    c_ff = 1e15 * admittance.imag / (2 * math.pi * FREQUENCY)
    assert c_ff == pytest.approx(middle.c_ff, rel=0.03)
    assert q == pytest.approx(middle.q, rel=0.1)


# UNIT WIDTH
@pytest.mark.parametrize("width", [2.0, 5.0])
def test_wider_units_build_and_keep_the_halves_apart(tmp_path, width):
    cache = ROOT / "build" / "devices"
    if cache.is_dir():
        shutil.copytree(cache, tmp_path / "devices", ignore=shutil.ignore_patterns("run.*"))
    spec = VaractorSpec(f"wide_{int(width)}", 16, width, 0.18, row_units=4)
    paths = build.build_all([spec], tmp_path)[spec.name]
    result = symmetry.check(paths["gds"], ("VP", "VN"))
    assert result.ok, result.reason
    channels = _channels(paths["gds"])
    assert sorted(owner for owner, _, _ in channels).count("VP") == spec.units // 2
