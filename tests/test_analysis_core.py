import math
import os
import re
import shutil
from dataclasses import replace

import pytest

from nemo_tiles import kit
from nemo_tiles.ac import SimulationError, library, run_ngspice
from nemo_tiles.analysis import core

from conftest import CASES

PRINTED = CASES / "analysis_core"
CROSSING = "ss_n40C_1v62"
SLOW = "ss_125C_1v62"

# Plan figures that the runs are held against (the architecture's Budgets and the design review's
# findings 2 and 8).
PLAN_REGULAR_V = 1.75       # nMOS VGS plus pMOS VSG at the crossing, regular devices, 160/320 um
PLAN_LVT_V = 1.37           # the same with the low-threshold flavours
PLAN_PAIR_OHM = 1700        # least differential output resistance of the pairs at ss
PLAN_TOLERANCE = 0.05

TRIAL = ("nfet_01v8_lvt", "pfet_01v8_lvt", 16, 32, 0.15, 0.35)
WIDE = ("nfet_01v8_lvt", "pfet_01v8_lvt", 160, 320, 0.15, 0.35)
REGULAR_WIDE = ("nfet_01v8", "pfet_01v8", 160, 320, 0.15, 0.15)
HEADROOM_TAIL_A = 1.44e-3   # 0.72 mA a side, as in finding 8


def _pairs(negative, output, capacitance=1e-12, name="ss_125C_1v62"):
    return core.Pairs(negative, negative, negative, output, capacitance, 2e-3, corner=name)


def _sizing(name, fingers, margin):
    return core.Sizing(name, fingers, 2 * fingers, 4.0 * fingers, 8.0 * fingers, _pairs(1e-2, 1e-3, name=name),
                       margin, 4e-3)


def _headroom(total, vdd=1.62, name=CROSSING):
    return core.Headroom(0.7, total - 0.9, 0.2, total, vdd, vdd - total, name)


# CORNERS
@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_27C_1v80", "tt", 1.80, 27),
    ("ss_125C_1v62", "ss", 1.62, 125),
    ("ff_n40C_1v98", "ff", 1.98, -40),
    ("ss_n40C_1v62", "ss", 1.62, -40),
])
def test_corners_match_the_locked_list(name, process, vdd, temp):
    assert core.corner(name) == core.Corner(name, process, vdd, temp)


@pytest.mark.parametrize("name", ["ss_n40C_1v98", "nokit", ""])
def test_unknown_corner_is_refused(name):
    with pytest.raises(core.CoreError, match="none of the locked corners.*ss_n40C_1v62"):
        core.corner(name)


# BAD DEVICES
@pytest.mark.parametrize("arguments, words", [
    (("nfet_nokit", 16, 0.15, 1e-3), ["nfet_nokit", "not a device of the kit"]),
    (("pfet_01v8_lvt", 32, 0.15, 1e-3), ["length = 0.15", "0.35", "poly.1b"]),
    (("nfet_01v8", 0.4, 0.15, 1e-3), ["width = 0.4", "0.42", "difftap.2"]),
    (("nfet_01v8", 16, 0.15, 0.0), ["drain current 0.0"]),
])
def test_bad_device_is_refused_before_a_run(tmp_path, arguments, words):
    with pytest.raises(core.CoreError) as error:
        core.pair_point(*arguments, "tt_27C_1v80", tmp_path / "run")
    for word in words:
        assert word in str(error.value)
    assert not (tmp_path / "run").exists()


def test_model_missing_from_the_kit_fails_in_ngspice(tmp_path):
    device = kit.Mosfet("sky130_fd_pr__nokit", "n", 0.42, 0.15, "difftap.2", "poly.1a")
    request = core._Request(device, 2.0, 0.15, 1, 1e-4, None)
    with pytest.raises(SimulationError, match="nokit"):
        core._points([request], core.corner("tt_27C_1v80"), tmp_path, "nokit")


# PRINTED OUTPUT
def test_printed_output_is_read():
    values = core.read_output((PRINTED / "printed.txt").read_text(), 2)
    assert values[0]["vg"] == 0.738211
    assert values[1]["id"] == -6.25e-5
    assert values[1]["yddi"] == 5.10e-6


@pytest.mark.parametrize("case, words", [
    ("garbled.txt", "vdsat = 0.28-6013, not a number"),
    ("nan.txt", "ydgr = nan, not a finite number"),
    ("field_missing.txt", "no yddr"),
    ("no_ac.txt", "no ac result for bench 1"),
    ("twice.txt", "op of bench 1 twice"),
    ("empty.txt", "no op result for bench 0, 1"),
])
def test_bad_output_fails(case, words):
    with pytest.raises(core.CoreError, match=re.escape(words)):
        core.read_output((PRINTED / case).read_text(), 2)


def test_more_benches_printed_than_run_fail():
    with pytest.raises(core.CoreError, match="bench 1 of 1"):
        core.read_output((PRINTED / "printed.txt").read_text(), 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="cannot start"):
        core.pair_point("nfet_01v8_lvt", 16, 0.15, 1e-3, "tt_27C_1v80", tmp_path / "run")


def test_cut_off_ngspice_output_fails(tmp_path, monkeypatch):
    shim = tmp_path / "shim"
    shim.mkdir()
    shutil.copy(PRINTED / "ngspice", shim / "ngspice")
    (shim / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{shim}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(core.CoreError, match="no vdsat.*pair_point.log"):
        core.pair_point("nfet_01v8_lvt", 16, 0.15, 1e-3, "tt_27C_1v80", tmp_path / "run")


# LIMITS AND PICKS
def test_margin_just_over_is_met_and_just_under_is_not():
    tank = 4e-3
    under = _pairs(2.49 * tank, 0.0)
    over = _pairs(2.51 * tank, 0.0)
    assert core.least_size([(6, over)], tank)[0] == 6
    with pytest.raises(core.CoreError, match=r"ss_125C_1v62: .*the best is 2\.490 at 4"):
        core.least_size([(4, under)], tank, name="ss_125C_1v62")


def test_margin_counts_the_pairs_own_output_conductance():
    pairs = _pairs(10e-3, 1e-3)
    assert core.margin_of(pairs, 3e-3) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_least_size_takes_the_fewest_fingers_in_either_order(order):
    tank = 4e-3
    candidates = [(2, _pairs(8e-3, 0.0)), (4, _pairs(10.4e-3, 0.0)), (6, _pairs(12e-3, 0.0)),
                  (8, _pairs(11e-3, 0.0))]
    fingers, _, reached = core.least_size(candidates[::order], tank)
    assert (fingers, reached) == (4, pytest.approx(2.6))


@pytest.mark.parametrize("order", [1, -1])
def test_failed_size_names_the_best_margin_in_either_order(order):
    candidates = [(2, _pairs(8e-3, 0.0)), (4, _pairs(9.6e-3, 0.0)), (6, _pairs(9e-3, 0.0))]
    with pytest.raises(core.CoreError, match=r"the best is 2\.400 at 4 unit fingers"):
        core.least_size(candidates[::order], 4e-3, name=SLOW)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_size_sets_the_pairs_in_either_order(order):
    sizings = [_sizing("tt_27C_1v80", 20, 3.1), _sizing(SLOW, 32, 2.6), _sizing("ff_n40C_1v98", 32, 2.55)]
    assert core.largest_size(sizings[::order]).corner == "ff_n40C_1v98"


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    results = [_headroom(1.40, name="tt_27C_1v80"), _headroom(1.55, name=CROSSING), _headroom(1.50, name=SLOW)]
    assert core.least_margin(results[::order]).corner == CROSSING


def test_headroom_just_under_vdd_holds_and_just_over_fails():
    assert "1.619 V against VDD 1.62 V" in core.check_headroom(_headroom(1.619))
    with pytest.raises(core.CoreError, match="headroom fails"):
        core.check_headroom(_headroom(1.621))


def test_growth_just_under_the_budget_holds_and_just_over_fails():
    assert "29.90 ns" in core.check_growth(29.9e-9)
    with pytest.raises(core.CoreError, match="30.10 ns against 30 ns"):
        core.check_growth(30.1e-9)


@pytest.mark.parametrize("negative, loss", [(4e-3, 4e-3), (3e-3, 4e-3)])
def test_growth_needs_a_negative_net_conductance(negative, loss):
    with pytest.raises(core.CoreError, match="is not negative"):
        core.growth_time(negative, loss, 2.78e-12, 3e-6, 1.2, 240)


# DEVICES AGAINST A SECOND SIMULATION
def test_gm_matches_the_slope_of_two_operating_points(tmp_path):
    drain = 0.9
    point = core.pair_point("nfet_01v8_lvt", 16, 0.15, 1e-3, "tt_27C_1v80", tmp_path / "point", vds=drain)
    step = 2e-3
    text = "\n".join([
        "slope: drain current of nfet_01v8_lvt 16 um at two gate voltages",
        f".lib \"{library('tt')}\" tt",
        ".temp 27",
        f"Vd d 0 dc {drain}",
        f"Vlow gl 0 dc {point.vgs - step}",
        f"Vhigh gh 0 dc {point.vgs + step}",
        "Vdl d dl 0",
        "Vdh d dh 0",
        "Xlow dl gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=8",
        "Xhigh dh gh 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=8",
        ".control", "op", "let slope = (i(vdh) - i(vdl)) / " + f"{2 * step}",
        "echo \"slope = $&slope\"", ".endc", ".end", ""])
    code, output = run_ngspice(tmp_path / "slope", "slope", text)
    assert code == 0
    slope = float(re.search(r"^slope = (\S+)", output, re.M).group(1))
    assert point.gm == pytest.approx(slope, rel=0.02)
    assert point.drain_current == pytest.approx(1e-3, rel=1e-3)


def _stack_deck(where, device_n, device_p, width_n, width_p, length_n, length_p, tail):
    """Both pairs cross-coupled on an ideal tail; the tank nodes join through chokes at DC and are
    driven in opposite phase through blocking capacitors at 2.44 GHz."""
    model_n, model_p = kit.mosfet(device_n).name, kit.mosfet(device_p).name
    fingers_n, fingers_p = round(width_n / 2), round(width_p / 2)
    return "\n".join([
        "stack: cross-coupled nMOS and pMOS pairs on an ideal tail",
        f".lib \"{library(where.process)}\" {where.process}",
        f".temp {where.temp}",
        f"Vdd vdd 0 dc {where.vdd}",
        f"Itail vdd s dc {tail}",
        f"Xna p n 0 0 {model_n} w=2 l={length_n} m={fingers_n}",
        f"Xnb n p 0 0 {model_n} w=2 l={length_n} m={fingers_n}",
        f"Xpa p n s s {model_p} w=2 l={length_p} m={fingers_p}",
        f"Xpb n p s s {model_p} w=2 l={length_p} m={fingers_p}",
        "Lp p cm 1e6", "Ln n cm 1e6", "Cp p ap 1", "Cn n an 1",
        "Vp ap 0 dc 0 ac 0.5", "Vn an 0 dc 0 ac 0.5 180",
        ".control", "op", "let vcm = v(cm)", "let vsg = v(s) - v(cm)",
        "echo \"vcm = $&vcm vsg = $&vsg\"",
        f"ac lin 1 {core.FREQUENCY} {core.FREQUENCY}",
        "let y = (i(vn) - i(vp)) / 2",
        "let g = real(y)", f"let c = imag(y) / (2 * pi * {core.FREQUENCY})",
        "echo \"g = $&g c = $&c\"", ".endc", ".end", ""])


def _run_stack(folder, where, *sizes):
    code, output = run_ngspice(folder, "stack", _stack_deck(where, *sizes))
    assert code == 0, output[-2000:]
    dc = re.search(r"^vcm = (\S+) vsg = (\S+)", output, re.M)
    ac = re.search(r"^g = (\S+) c = (\S+)", output, re.M)
    return float(dc.group(1)), float(dc.group(2)), float(ac.group(1)), float(ac.group(2))


def test_cross_coupled_matches_an_ac_run_of_both_pairs(tmp_path):
    where = core.corner(SLOW)
    pairs = core.cross_coupled(*TRIAL, 2e-3, SLOW, tmp_path / "analysis")
    vcm, vsg, conductance, capacitance = _run_stack(tmp_path / "stack", where, *TRIAL, 2e-3)
    assert pairs.negative_conductance_s == pytest.approx((pairs.gm_n + pairs.gm_p) / 2)
    assert pairs.net_conductance_s == pytest.approx(conductance, rel=0.03)
    assert pairs.capacitance_f == pytest.approx(capacitance, rel=0.03)
    assert pairs.n.vgs == pytest.approx(vcm, abs=2e-3)
    assert pairs.p.vgs == pytest.approx(vsg, abs=2e-3)


# FINDINGS
@pytest.fixture(scope="module")
def crossing(tmp_path_factory):
    """Headroom at the crossing for both flavours of 160/320 um, over a tail of 24 mirror units of
    8 um at L = 0.5 um."""
    folder = tmp_path_factory.mktemp("crossing")
    vdsat = core.tail_vdsat("pfet_01v8_lvt", 192, 0.5, HEADROOM_TAIL_A, CROSSING, folder / "tail")
    regular = core.headroom(*REGULAR_WIDE, HEADROOM_TAIL_A, vdsat, CROSSING, folder / "regular")
    lvt = core.headroom(*WIDE, HEADROOM_TAIL_A, vdsat, CROSSING, folder / "lvt")
    return regular, lvt


def _pair_sum(result):
    return result.vgs_n + result.vsg_p


def test_regular_devices_need_more_headroom_than_lvt_at_the_crossing(crossing):
    regular, lvt = crossing
    assert _pair_sum(regular) > _pair_sum(lvt) + 0.25
    assert _pair_sum(regular) == pytest.approx(PLAN_REGULAR_V, rel=PLAN_TOLERANCE)
    assert _pair_sum(lvt) == pytest.approx(PLAN_LVT_V, rel=PLAN_TOLERANCE)


def test_headroom_adds_the_tail(crossing):
    for result in crossing:
        assert 0.05 < result.vdsat_tail < 0.5
        assert result.total == pytest.approx(_pair_sum(result) + result.vdsat_tail, abs=1e-9)
        assert result.margin == pytest.approx(1.62 - result.total, abs=1e-9)


def test_regular_devices_leave_the_tail_no_room_at_the_crossing(crossing):
    regular, _ = crossing
    with pytest.raises(core.CoreError, match="headroom fails"):
        core.check_headroom(replace(regular, vdsat_tail=0.0, total=_pair_sum(regular)))


@pytest.mark.xfail(strict=True, raises=core.CoreError,
                   reason="miss: at the crossing the lvt pairs of 160/320 um leave about 0.23 V, and the model's "
                          "saturation voltage of a 192 um tail at 1.44 mA is about 0.27 V")
def test_lvt_pairs_over_a_192_um_tail_hold_at_the_crossing(crossing):
    _, lvt = crossing
    core.check_headroom(lvt)


def test_lvt_headroom_matches_an_operating_point_of_the_stack(crossing, tmp_path):
    _, lvt = crossing
    vcm, vsg, _, _ = _run_stack(tmp_path, core.corner(CROSSING), *WIDE, HEADROOM_TAIL_A)
    assert _pair_sum(lvt) == pytest.approx(vcm + vsg, abs=3e-3)


@pytest.mark.parametrize("flavour, words", [("nfet_01v8_lvt", "p-channel"), ("pfet_nokit", "pfet_nokit")])
def test_tail_must_be_a_p_channel_kit_device(tmp_path, flavour, words):
    with pytest.raises(core.CoreError, match=words):
        core.tail_vdsat(flavour, 192, 0.5, 1e-3, CROSSING, tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.xfail(strict=True, reason="miss: the lvt pairs of 160/320 um at 2 mA give about 1.36 kohm of "
                                       "differential output resistance at ss_125C_1v62, under the plan's 1.7 kohm")
def test_pair_output_resistance_at_ss_meets_the_plan(tmp_path):
    pairs = core.cross_coupled(*WIDE, 2e-3, SLOW, tmp_path)
    assert 1 / pairs.output_conductance_s >= PLAN_PAIR_OHM


# SIZING
def test_size_for_a_240_ohm_tank_at_ss_fails_within_320_um(tmp_path):
    with pytest.raises(core.CoreError, match=r"ss_125C_1v62: .* the best is 2\.3\d\d at 80 unit fingers"):
        core.size_pairs(1 / 240, 2e-3, SLOW, tmp_path)


def test_size_for_a_240_ohm_tank_at_ss_with_less_margin(tmp_path):
    sizing = core.size_pairs(1 / 240, 2e-3, SLOW, tmp_path, margin=2.0, fingers=range(24, 41, 4))
    table = dict(sizing.table)
    assert list(table) == [24, 28, 32, 36, 40]
    assert (sizing.fingers_n, sizing.fingers_p, sizing.width_n_um, sizing.width_p_um) == (32, 64, 128, 256)
    assert table[28] <= 2.0 < table[32] == sizing.margin
    assert core.margin_of(sizing.pairs, 1 / 240) == pytest.approx(sizing.margin)


# START-UP
def test_growth_time_matches_a_transient_of_an_ideal_tank(tmp_path):
    negative, loss, capacitance, seed, final = 8e-3, 4.5e-3, 2.78e-12, 3e-6, 1.2
    resistance = 1 / loss
    expected = core.growth_time(negative, loss, capacitance, seed, final, resistance)
    inductance = 1 / ((2 * math.pi * core.FREQUENCY) ** 2 * capacitance)
    start = 15e-9
    step = 1 / core.FREQUENCY / 80
    target = core.GROWTH_FRACTION * final / 2
    text = "\n".join([
        "growth: ideal tank with a switched negative conductance and a lasting seed",
        f"C1 x 0 {capacitance}",
        f"L1 x 0 {inductance}",
        f"R1 x 0 {resistance}",
        f"Iseed 0 x sin(0 {seed} {core.FREQUENCY})",
        f"Bneg x 0 I = -{negative} * v(x) * u(time - {start})",
        ".control",
        f"tran {step} {start + 2 * expected} 0 {step}",
        f"meas tran reach when v(x) = {target} rise = 1",
        "let growth = reach - " + f"{start}",
        "echo \"growth = $&growth\"",
        ".endc", ".end", ""])
    code, output = run_ngspice(tmp_path, "growth", text)
    assert code == 0
    measured = float(re.search(r"^growth = (\S+)", output, re.M).group(1))
    assert measured == pytest.approx(expected, abs=1 / core.FREQUENCY)
    assert 5e-9 < expected < 20e-9
