import math
import os
import re
import shutil
import subprocess

import pytest

from nemo_tiles import extract, kit, magic, reduce, wiring
from nemo_tiles.primitives import varactor
from nemo_tiles.primitives.catalog import VARACTORS
from nemo_tiles.reduce import ReductionError

from conftest import ROOT

CHECKED = ("varactor_u8", "varactor_u2048")
BIASES = (-0.9, 0.0, 0.9)          # V, gate minus well
FREQUENCY = 2.44e9
NGSPICE_TIMEOUT_S = 600
SPECS = {spec.name: spec for spec in VARACTORS}


@pytest.fixture(scope="module")
def netlists(built, tmp_path_factory):
    """Magic's "c" netlist, the full netlist and the reduced netlist of each checked cell."""
    found = {}
    for name in CHECKED:
        folder = tmp_path_factory.mktemp(name)
        magic_c = extract.extract(built[1][name]["gds"], name, folder / "magic", mode="c", ports=varactor.PORTS)
        full = wiring.full(built[1][name]["wiring"], magic_c, folder / "full.spice")
        reduced = folder / "reduced.spice"
        reduce.reduce_file(full, reduced)
        bare = folder / "bare.spice"
        reduce.reduce_file(magic_c, bare)
        found[name] = {"magic": magic_c, "full": full, "reduced": reduced, "bare": bare}
    return found


# FULL NETLIST
def test_full_netlist_holds_every_unit_the_wiring_and_magic_capacitance(netlists):
    paths = netlists["varactor_u8"]
    full = reduce.read(paths["full"])
    extracted = reduce.read(paths["magic"])
    assert len(full.devices) == len(extracted.devices) == 8 + 4
    assert len(full.resistors) > 0
    assert sum(c.value for c in full.capacitors) == pytest.approx(sum(c.value for c in extracted.capacitors))


def _write(path, text):
    path.write_text(text)
    return path


WIRING = """* a wiring network
.subckt cell VP VN W B
XA1 VP__1 W B sky130_fd_pr__cap_var_lvt w=1 l=0.18
XB1 VN__1 W B sky130_fd_pr__cap_var_lvt w=1 l=0.18
R1 VP VP__1 2.5
R2 VN VN__1 2.5
.ends cell
"""
MAGIC = """* a "c" netlist
.subckt cell VP VN W B
X0 VP W B sky130_fd_pr__cap_var_lvt w=1 l=0.18
X1 VN W B sky130_fd_pr__cap_var_lvt w=1 l=0.18
C0 VP VN 1.5f
.ends
"""


def test_full_netlist_of_a_small_case(tmp_path):
    target = wiring.full(_write(tmp_path / "w.spice", WIRING), _write(tmp_path / "m.spice", MAGIC),
                         tmp_path / "full.spice")
    circuit = reduce.read(target)
    assert [c.value for c in circuit.capacitors] == [pytest.approx(1.5e-15)]
    assert len(circuit.resistors) == 2 and len(circuit.devices) == 2


@pytest.mark.parametrize("change, words", [
    ((MAGIC, "X1 VN W B", "X1 VP W B"), "differ"),
    ((MAGIC, "C0 VP VN 1.5f", "C0 VP VN 1.5f\nR0 VP VN 3"), "resistors"),
    ((MAGIC, "C0 VP VN 1.5f", "C0 VP a_1_2# 1.5f"), "no port"),
    ((MAGIC, ".subckt cell VP VN W B", ".subckt other VP VN W B"), "subcircuit other"),
    ((MAGIC, ".subckt cell VP VN W B", ".subckt cell VP VN W"), "ports"),
    ((WIRING, "R2 VN VN__1 2.5", "R2 VN VN__1 2.5\nC9 VN W 1f"), "holds no capacitor"),
    ((WIRING, "XB1 VN__1 W B", "XB1 VQ__1 W B"), "on no port"),
    ((MAGIC, "C0 VP VN 1.5f", "C0 VP VN x1.5f"), "x1.5f"),
])
def test_mismatched_or_garbled_inputs_fail(tmp_path, change, words):
    original, old, new = change
    texts = {"w": WIRING, "m": MAGIC}
    key = "w" if original is WIRING else "m"
    assert old in texts[key]
    texts[key] = texts[key].replace(old, new)
    with pytest.raises(ReductionError, match=re.escape(words)):
        wiring.full(_write(tmp_path / "w.spice", texts["w"]), _write(tmp_path / "m.spice", texts["m"]),
                    tmp_path / "full.spice")
    assert not (tmp_path / "full.spice").exists()


def test_missing_input_fails(tmp_path):
    with pytest.raises((ReductionError, OSError)):
        wiring.full(tmp_path / "none.spice", _write(tmp_path / "m.spice", MAGIC), tmp_path / "full.spice")


# REDUCED AGAINST FULL AT 2.44 GHZ
DECK = """varactor {cell} at {bias} V between gate and well, 2.44 GHz
.lib "{library}" tt
.include "{netlist}"
Vw w 0 dc 0.9
Vp p 0 dc {gate} ac 0.5
Vn n 0 dc {gate} ac 0.5 180
Xdut p n w 0 {cell}
.options klu
.control
ac lin 1 {frequency} {frequency}
let y = (i(vn) - i(vp)) / 2
let c = 1e15 * imag(y) / (2 * pi * {frequency})
let q = imag(y) / real(y)
echo "differential $&c $&q"
.endc
.end
"""


def differential(netlist, cell, bias, folder):
    """Differential capacitance in fF and Q at 2.44 GHz, the well held at 0.9 V, at tt. KLU is
    asked for, because ngspice's default solver took over five minutes on the full netlist of
    varactor_u2048 where KLU takes ten seconds."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (folder / "run.sp").write_text(DECK.format(cell=cell, bias=bias, library=library, netlist=netlist,
                                               gate=0.9 + bias, frequency=FREQUENCY))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=NGSPICE_TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    match = re.search(r"^differential (\S+) (\S+)\s*$", result.stdout, re.M)
    assert result.returncode == 0 and match, log[-2000:]
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("bias", BIASES)
@pytest.mark.parametrize("name", CHECKED)
def test_reduced_netlist_keeps_capacitance_and_q(netlists, tmp_path, name, bias):
    full_c, full_q = differential(netlists[name]["full"], name, bias, tmp_path / "full")
    reduced_c, reduced_q = differential(netlists[name]["reduced"], name, bias, tmp_path / "reduced")
    assert reduced_c == pytest.approx(full_c, rel=0.02)
    assert reduced_q == pytest.approx(full_q, rel=0.10)


# SERIES RESISTANCE AGAINST A HAND CALCULATION
def hand_far_ohms(spec, geometry, pad_y, mcons):
    """Resistance from VP to its half's farther group of units, from the drawn wiring: the two
    gate paths of a unit in parallel, the buses fed by the trunk taps, the taps, the met4 trunks
    carrying the group's current up to the strap, and the via4 cuts."""
    ohms = kit.wire_resistance()
    rows = len(geometry["centres"])
    far_rows = max(1, rows // 2)
    units = spec.units // 2 if rows == 1 else spec.units // 4
    trunks = len(geometry["trunks"]["VP"])
    near, far = geometry["levels"]
    riser = (near + far) / 2 - pad_y
    unit = (ohms["mcon"] / mcons + ohms["via1"] + ohms["met1"] * riser / varactor.RISER) / 2
    span = 2 * abs(geometry["trunks"]["VP"][0]) if trunks == 1 else \
        abs(geometry["trunks"]["VP"][1] - geometry["trunks"]["VP"][0])
    bus = ohms["met2"] * span / varactor.TRACK_WIDTH / (12 * trunks) / (2 * far_rows)
    taps = (ohms["via2"] + ohms["via3"]) / 2 / (2 * far_rows * trunks)
    lowest = min(geometry["centres"]) - far
    strap = geometry["vias"][0]
    loaded = 0.0 - lowest if rows > 1 else 0.0
    trunk = ohms["met4"] / geometry["trunk_width"] * (strap + loaded / 3) / trunks
    via4 = ohms["via4"] / (geometry["via4_across"] * len(geometry["vias"])) / trunks
    return unit / units + bus + taps + trunk + via4


def within(measured, hand, tolerance=0.3):
    return abs(measured - hand) <= tolerance * hand


def _geometry(name):
    spec = SPECS[name]
    cad = kit.load()
    views = magic.draw(cad, spec.requests(cad), ROOT / "build" / "devices")
    view = views[spec.requests(cad)[0]]
    primitive = spec.build(cad, [view])
    _, row = varactor._terminals(view, None)
    pad_y = row.pads[1][1].center().y
    mcons = row.pad_cuts[1][1][1]
    return spec, primitive.notes["geometry"], pad_y, mcons


@pytest.mark.parametrize("name", CHECKED)
def test_series_resistance_to_the_farthest_group_matches_the_buses(netlists, name):
    spec, geometry, pad_y, mcons = _geometry(name)
    hand = hand_far_ohms(spec, geometry, pad_y, mcons)
    for port in ("VP", "VN"):
        figures = reduce.port_resistance(reduce.read(netlists[name]["reduced"]))[port]
        _, farthest = reduce.farthest(figures)
        assert within(farthest, hand), f"{port}: {farthest:.4g} ohm against {hand:.4g} ohm calculated"


@pytest.mark.parametrize("name", CHECKED)
def test_a_netlist_without_wiring_resistance_fails_the_comparison(netlists, name):
    spec, geometry, pad_y, mcons = _geometry(name)
    hand = hand_far_ohms(spec, geometry, pad_y, mcons)
    figures = reduce.port_resistance(reduce.read(netlists[name]["bare"]))["VP"]
    _, farthest = reduce.farthest(figures)
    assert not within(farthest, hand)


@pytest.mark.parametrize("measured, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_comparison_just_inside_and_past_thirty_percent(measured, ok):
    assert within(measured, 1.0) is ok


def test_hand_calculation_at_one_point():
    # one row, one trunk: two pads of (9.3 + 4.5 + 0.125 * 0.5 / 0.26) ohm in parallel over two
    # units, a 2 um bus, one tap, 3 um of trunk and one via4
    geometry = {"centres": [0.0], "trunks": {"VP": [-1.0], "VN": [1.0]}, "levels": (1.0, 2.0),
                "trunk_width": 1.5, "vias": [3.0], "via4_across": 1}
    spec = varactor.VaractorSpec("one_row", 4, 1.0, 0.18)
    unit = (9.3 + 4.5 + 0.125 * 0.5 / 0.26) / 2 / 2
    bus = 0.125 * 2.0 / 0.3 / 12 / 2
    tap = (3.41 + 3.41) / 2 / 2
    trunk = 0.047 / 1.5 * 3.0
    assert hand_far_ohms(spec, geometry, 1.0, 1) == pytest.approx(unit + bus + tap + trunk + 0.38, rel=1e-6)
