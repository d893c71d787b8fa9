import math
import re
from pathlib import Path

import numpy
import pytest

from nemo_tiles.ac import run_ngspice
from nemo_tiles.analysis import corners, drawn, tank

CASES = Path(__file__).parent / "cases" / "analysis_drawn"
DRAFT = Path(__file__).parent / "cases" / "xschem" / "vco_core_draft.spice"
CORNERS = {corner.name: corner for corner in corners.locked_corners()}
TT = CORNERS["tt_27C_1v80"]


# BOTTOM PLATES
@pytest.mark.parametrize("cap, area, perimeter", [("typical", 12.37, 40.99), ("high", 16.3, 47.38),
                                                  ("low", 10.2, 36.05)])
def test_plate_rules_of_each_capacitor_corner(cap, area, perimeter):
    for path in (CASES / "tech_good.tech", None):
        rules = drawn.plate_rules(cap, path)
        assert (rules.area_af_um2, rules.perimeter_af_um, rules.enclosure_um) == (area, perimeter, 0.14)


@pytest.mark.parametrize("case, cap", [("tech_no_low_perimeter", "low"), ("tech_garbled_area", "high"),
                                       ("tech_two_typical", "typical"), ("tech_no_enclosure", "typical"),
                                       ("no_such_file", "typical"), ("tech_good", "nominal")])
def test_plate_rules_fail_on_a_missing_double_or_garbled_line(case, cap):
    with pytest.raises(drawn.DrawnError):
        drawn.plate_rules(cap, CASES / f"{case}.tech")


def test_bottom_plate_against_a_hand_calculation():
    # 30 um capm, met3 0.14 um round it: 30.28 um square, 12.37 aF/um2 and 40.99 aF/um
    hand = (30.28 ** 2 * 12.37 + 4 * 30.28 * 40.99) * 1e-18
    rules = drawn.plate_rules("typical", CASES / "tech_good.tech")
    assert drawn.bottom_plate_f(30, 30, rules) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(16.31e-15, rel=1e-3)
    with pytest.raises(drawn.DrawnError):
        drawn.bottom_plate_f(0, 30, rules)


def test_coupling_plates_sit_on_the_gates():
    core = drawn.read_core(DRAFT)
    rules = drawn.plate_rules("typical", CASES / "tech_good.tech")
    plates = drawn.coupling_plates(core, rules)
    assert [(plate.node, plate.units) for plate in plates] == [("VP", 24), ("VN", 24)]
    assert plates[0].capacitance == pytest.approx(24 * drawn.bottom_plate_f(30, 30, rules))


# CORE NETLIST
def _netlist(tmp_path, change):
    path = tmp_path / "core.spice"
    path.write_text(change(DRAFT.read_text()))
    return path


def test_core_netlist_of_the_schematic_reads():
    core = drawn.read_core()
    assert core.ports[:2] == ("VDD", "VSS")
    assert {"XMN1", "XVAR", "XCCP", "XS1P"} <= set(core.instances)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends vco_core", "XEXTRA VDD VSS sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends vco_core"),
    lambda text: re.sub(r"^XCBN .*\n", "", text, flags=re.M),
    lambda text: text.replace(".subckt vco_core", "* no subcircuit"),
    lambda text: text.replace(".ends vco_core", "R1 TANKP TANKN 1k\n.ends vco_core"),
    lambda text: text.replace(" IREF\n", "\n", 1),
])
def test_core_netlist_with_a_stray_missing_or_unparsed_element_fails(tmp_path, change):
    with pytest.raises(drawn.DrawnError):
        drawn.read_core(_netlist(tmp_path, change))


def test_missing_core_netlist_fails(tmp_path):
    with pytest.raises(drawn.DrawnError):
        drawn.read_core(tmp_path / "none.spice")


def test_tail_source_moves_to_its_own_supply(tmp_path):
    text = drawn.part_subckt(drawn.read_core(DRAFT), "pair")
    assert re.search(r"^XMTAIL CS IREF VDDC VDD ", text, re.M)
    assert text.splitlines()[0].endswith(" IREF VDDC")
    broken = drawn.read_core(_netlist(tmp_path, lambda text: text.replace("XMTAIL CS IREF VDD", "XMTAIL CS IREF VSS")))
    with pytest.raises(drawn.DrawnError):
        drawn.part_subckt(broken, "pair")


def test_sizes_as_netlisted():
    sizes = {name: (device, width, length, count) for _, name, device, width, length, count
             in drawn.sizes(drawn.read_core(DRAFT))}
    assert sizes["XMN1"] == ("nfet_01v8_lvt", 4, 0.15, 42)
    assert sizes["XCCP"] == ("cap_mim_m3_1", 30, 30, 24)
    assert sizes["XS1P"] == ("nfet_01v8", 7, 0.15, 56)


# FUNDAMENTAL
def _wave(conductance, capacitance, frequency=2.4e9, amplitude=0.7, stop=30e-9, seed=1):
    rng = numpy.random.default_rng(seed)
    time = numpy.sort(numpy.concatenate([[0.0, stop], rng.uniform(0, stop, 6000)]))
    omega = 2 * math.pi * frequency
    current = amplitude * (conductance * numpy.sin(omega * time) + omega * capacitance * numpy.cos(omega * time))
    return time, current


def test_fundamental_recovers_a_small_conductance_beside_a_large_capacitance():
    time, current = _wave(0.5e-3, 2e-12)
    found = drawn.fundamental(time, current, 2.4e9, 0.7, 10e-9, 20)
    assert found.conductance == pytest.approx(0.5e-3, rel=0.01)
    assert found.capacitance == pytest.approx(2e-12, rel=0.001)


def test_fundamental_tells_a_conductance_from_a_capacitance():
    time, current = _wave(1e-3, 0.0)
    found = drawn.fundamental(time, current, 2.4e9, 0.7, 10e-9, 20)
    assert found.conductance == pytest.approx(1e-3, rel=0.005)
    assert abs(found.capacitance) < 1e-15


def test_fundamental_outside_the_waveform_fails():
    time, current = _wave(1e-3, 1e-12, stop=5e-9)
    with pytest.raises(drawn.DrawnError):
        drawn.fundamental(time, current, 2.4e9, 0.7, 1e-9, 20)


# DRIVE FILES
PARTS = ["pair", "varactor"]


def _drive_file(path, drift=0.0, columns=None, stop=25e-9, frequency=2.4e9, amplitude=0.7):
    step = 1 / (80 * frequency)
    time = numpy.arange(0, stop + step / 2, step)
    omega = 2 * math.pi * frequency
    conductances = {"pair": -3e-3, "varactor": 1e-3 * (1 + drift * time / stop)}
    data = [time, amplitude * numpy.sin(omega * time)]
    for part in PARTS:
        current = amplitude * (conductances[part] * numpy.sin(omega * time) + omega * 2e-12 * numpy.cos(omega * time))
        data += [-current, current]     # E sources: into TANKP is -i(ep), into TANKN is -i(en)
    data.append(numpy.full_like(time, -2e-3))
    table = numpy.array(data[:columns] if columns else data).T
    header = " ".join(["time", "v(drive)"] + [f"i(e{side}_{part})" for part in PARTS for side in "pn"] + ["i(vddc)"])
    numpy.savetxt(path, table, header=header, comments="")
    point = drawn.Point(TT, 2, 1.2, 0.6e-3, amplitude, frequency)
    return point, stop


def test_settled_drive_file_reads(tmp_path):
    point, stop = _drive_file(tmp_path / "drive.txt")
    found, tail = drawn.read_drive(tmp_path / "drive.txt", point, PARTS, stop)
    assert found["pair"].conductance == pytest.approx(-3e-3, rel=1e-3)
    assert found["varactor"].capacitance == pytest.approx(2e-12, rel=1e-3)
    assert tail == pytest.approx(2e-3)


@pytest.mark.parametrize("move, settled", [(0.008, True), (0.012, False)])
def test_drive_that_moves_across_the_window_fails(tmp_path, move, settled):
    # The window's halves are 5 ns apart in a 25 ns run, so a drift of d over the run moves d / 5 between
    # them; the varactor's 1 mS moves against the 4 mS that both parts draw.
    point, stop = _drive_file(tmp_path / "drive.txt", drift=move * 4 * 5)
    if settled:
        drawn.read_drive(tmp_path / "drive.txt", point, PARTS, stop)
    else:
        with pytest.raises(drawn.DrawnError):
            drawn.read_drive(tmp_path / "drive.txt", point, PARTS, stop)


@pytest.mark.parametrize("columns, stop, expect", [(5, 25e-9, 25e-9), (None, 12e-9, 25e-9)])
def test_short_or_cut_drive_file_fails(tmp_path, columns, stop, expect):
    point, _ = _drive_file(tmp_path / "drive.txt", columns=columns, stop=stop)
    with pytest.raises(drawn.DrawnError):
        drawn.read_drive(tmp_path / "drive.txt", point, PARTS, expect)


def test_garbled_drive_file_fails(tmp_path):
    point, stop = _drive_file(tmp_path / "drive.txt")
    text = (tmp_path / "drive.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "drive.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(drawn.DrawnError):
        drawn.read_drive(tmp_path / "drive.txt", point, PARTS, stop)


# LEDGER
def _result(pair, tail=2e-3, amplitude=0.8, frequency=2.4e9, varactor=1e-3, bank=0.1e-3, buffer=0.0):
    admittance = lambda conductance, capacitance: drawn.Admittance(conductance, capacitance)
    parts = {"pair": admittance(pair, 0.5e-12), "varactor": admittance(varactor, 2e-12),
             "bank": admittance(bank, 0.3e-12), "buffer": admittance(buffer, 10e-15),
             drawn.PLATED: admittance(varactor * 1.01, 2.15e-12)}
    return drawn.Drive(drawn.Point(TT, 2, 1.2, 0.6e-3, amplitude, frequency), parts, tail)


def test_ideal_switch_is_four_over_pi_of_the_tail():
    assert drawn.ideal_conductance(2e-3, 0.8) == pytest.approx(4 / math.pi * 2e-3 / 0.8)


def test_pair_that_switches_ideally_leaves_an_open_line():
    ledger = drawn.ledger(_result(-drawn.ideal_conductance(2e-3, 0.8)))
    assert math.isinf(ledger.line(drawn.PAIR_LINE).resistance)
    inductor = tank.PLAN_INDUCTOR.parallel_ohm(2.4e9)
    assert ledger.resistance == pytest.approx(1 / (1 / inductor + 1.1e-3))


@pytest.mark.parametrize("extra, sign", [(0.2e-3, -1), (-0.2e-3, 1)])
def test_pair_beyond_a_switch_has_the_sense_of_its_excess(extra, sign):
    ledger = drawn.ledger(_result(-drawn.ideal_conductance(2e-3, 0.8) - extra))
    assert math.copysign(1, ledger.line(drawn.PAIR_LINE).resistance) == sign
    assert ledger.line(drawn.PAIR_LINE).resistance == pytest.approx(-1 / extra)


def test_plated_ledger_adds_the_plates_difference():
    ledger = drawn.ledger(_result(-3e-3), plated=True)
    assert ledger.line("coupling bottom plates").capacitance == pytest.approx(0.15e-12)
    assert ledger.capacitance == pytest.approx(drawn.ledger(_result(-3e-3)).capacitance + 0.15e-12)


# SOLVER
@pytest.mark.parametrize("history, expected", [([(1.0, 2.0)], 1.0 + 1 / 0.5), ([(1.0, 2.0), (2.0, 4.0)], 1.5),
                                               ([(2.0, 4.0), (1.0, 2.0)], 1.5), ([(1.0, 2.0), (2.0, 1.0)], 6.0)])
def test_secant_takes_the_last_two_points_where_their_slope_has_the_guess_sign(history, expected):
    assert drawn._secant(history, 3.0, 0.5) == pytest.approx(expected)


@pytest.mark.parametrize("history, expected", [([(1.0, 2.0), (3.0, 4.0), (2.5, 5.0)], 1.5),
                                               ([(2.5, 5.0), (1.0, 2.0)], 1.0 + 1.5 / 3), ([(1.0, 2.0)], 3.0)])
def test_bracketed_secant_keeps_a_point_on_each_side(history, expected):
    assert drawn._bracketed(history, 3.0, 0.5) == pytest.approx(expected)


class _Core:
    """A current-limited core: the pairs give k (4/pi) I / A, the tank is fixed, the capacitance falls
    linearly with VTUNE, and the tail is three times IREF."""

    def __init__(self, k=1.1, passive=3.5e-3, oscillates=True):
        self.k, self.passive, self.oscillates, self.runs = k, passive, oscillates, 0

    def drive(self, core, point, folder, plates, varactor_netlist=None, parts=None):
        self.runs += 1
        tail = 3 * point.i_ref
        pair = -self.k * drawn.ideal_conductance(tail, point.amplitude) if self.oscillates else 1e-4
        varactor = self.passive - 1 / tank.PLAN_INDUCTOR.parallel_ohm(point.frequency)
        capacitance = 3.2e-12 - 0.4e-12 * point.v_tune
        admittance = drawn.Admittance
        return drawn.Drive(point, {"pair": admittance(pair, 0.0), "varactor": admittance(varactor, capacitance),
                                   "bank": admittance(0.0, 0.0), "buffer": admittance(0.0, 0.0),
                                   drawn.PLATED: admittance(varactor, capacitance)}, tail)


def test_solver_finds_the_swing_of_a_current_limited_core(monkeypatch, tmp_path):
    fake = _Core()
    monkeypatch.setattr(drawn, "drive", fake.drive)
    found = drawn.solve(None, TT, 2, tmp_path, i_ref=0.6e-3, frequency=2.4e9, start_tune=1.0)
    # balance: k (4/pi) I / A equals the tank's conductance
    assert found.point.amplitude == pytest.approx(1.1 * 4 / math.pi * 1.8e-3 / 3.5e-3, rel=0.005)
    assert found.frequency == pytest.approx(2.4e9, rel=3e-4)


def test_solver_finds_the_current_for_a_swing(monkeypatch, tmp_path):
    monkeypatch.setattr(drawn, "drive", _Core().drive)
    found = drawn.solve(None, TT, 2, tmp_path, vpp=1.2, v_tune=1.2)
    assert found.tail_a == pytest.approx(3.5e-3 * 0.6 * math.pi / 4 / 1.1, rel=0.005)


def test_solver_fails_on_a_core_that_cannot_oscillate(monkeypatch, tmp_path):
    monkeypatch.setattr(drawn, "drive", _Core(oscillates=False).drive)
    with pytest.raises(drawn.DrawnError):
        drawn.solve(None, TT, 2, tmp_path, i_ref=0.6e-3, v_tune=1.2)


def test_solver_fails_when_it_does_not_converge(monkeypatch, tmp_path):
    monkeypatch.setattr(drawn, "MAX_RUNS", 1)
    monkeypatch.setattr(drawn, "drive", _Core().drive)
    with pytest.raises(drawn.DrawnError):
        drawn.solve(None, TT, 2, tmp_path, i_ref=0.6e-3, v_tune=1.2, start_vpp=0.5)


def test_solver_needs_one_level_and_one_tuning(tmp_path):
    with pytest.raises(drawn.DrawnError):
        drawn.solve(None, TT, 2, tmp_path, i_ref=0.6e-3, vpp=1.2, v_tune=1.2)


# SECOND SIMULATION OF A DRIVEN PART
def test_driven_bank_matches_an_ac_run_of_the_same_part(tmp_path):
    """The bank is linear, so at a small drive its describing function is its AC admittance."""
    core = drawn.read_core()
    point = drawn.Point(TT, 2, 1.2, 0.6e-3, 0.05, 2.4e9)
    driven = drawn.drive(core, point, tmp_path / "drive", (), parts=["bank"]).parts["bank"]
    deck = "\n".join([
        "bank part at 2.4 GHz, AC", tank.header(TT),
        f".include \"{drawn.VARACTOR_NETLIST}\"",
        drawn.part_subckt(core, "bank"),
        "Vdd vdd 0 1.8", "Ven en 0 1.8", "Vb0 b0 0 0", "Vb1 b1 0 1.8", "Vtune vtune 0 1.2", "Iref iref 0 0.6m",
        "Vp tp cm dc 0 ac 0.5", "Vn tn cm dc 0 ac 0.5 180", "Vcm cm 0 0",
        "Xbank vdd 0 en b0 b1 vtune tp tn op on iref vdd vco_part_bank", "Rop op 0 1g", "Ron on 0 1g",
        ".control", "ac lin 1 2.4e9 2.4e9", "let y = (i(vn) - i(vp)) / 2",
        "let c = imag(y) / (2 * pi * 2.4e9)", "let g = real(y)", "echo \"bank_ac $&g $&c\"", ".endc", ".end"])
    status, output = run_ngspice(tmp_path / "ac", "bank_ac", deck + "\n")
    match = re.search(r"^bank_ac (\S+) (\S+)", output, re.M)
    assert status == 0 and match
    assert driven.conductance == pytest.approx(float(match.group(1)), rel=0.02)
    assert driven.capacitance == pytest.approx(float(match.group(2)), rel=0.02)
