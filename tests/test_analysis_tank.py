import math
from types import SimpleNamespace

import pytest

from nemo_tiles.ac import SimulationError
from nemo_tiles.analysis import tank
from nemo_tiles.analysis.tank import BiasPoint, Element, Parts, TankError, VaractorUnit

from conftest import CASES

TANK_CASES = CASES / "analysis_tank"
SS = "ss_125C_1v62"


@pytest.fixture(scope="module")
def figures():
    return tank.primitive_figures()


@pytest.fixture(scope="module")
def ss_parts(figures, tmp_path_factory):
    """The ss figures of a 1 um unit and of the bank, one kit run each."""
    folder = tmp_path_factory.mktemp("tank_ss")
    unit = tank.varactor_units([1], "ss", folder / "units")[1.0]
    off_q = tank.bank_off_q("ss", folder / "bank_off")
    return unit, off_q


def design(ss_parts, figures, varactor_units, bank_units):
    """A tank at ss with the pair given as 0.7 pF and 1.7 kohm and 30 fF of buffer input."""
    unit, off_q = ss_parts
    return tank.Design(varactor_units, unit, tank.bank(bank_units, "ss", figures, off_q),
                       pair=tank.shunt(0.7e-12, 1700.0), buffer=tank.shunt(30e-15))


# INDUCTOR
def test_inductor_series_and_parallel_resistance():
    inductor = tank.PLAN_INDUCTOR
    assert inductor.series_ohm == pytest.approx(1.2888, abs=1e-3)
    assert tank.inductor_parallel_ohm(2.44e9) == pytest.approx(428.2, abs=0.1)
    assert tank.inductor_parallel_ohm(2.40e9) == pytest.approx(414.3, abs=0.1)
    reactance = 2 * math.pi * 2.40e9 * 1.53e-9
    assert reactance ** 2 / inductor.series_ohm == pytest.approx(413.0, abs=0.1)


def test_comparison_inductor():
    inductor = tank.COMPARISON_INDUCTOR
    reactance = 2 * math.pi * 2.44e9 * 2.5e-9
    assert inductor.series_ohm == pytest.approx(reactance / 10.1)
    assert tank.inductor_parallel_ohm(2.44e9, inductor) == pytest.approx(reactance * 10.1 + reactance / 10.1)


# LEDGER
def test_ledger_against_a_hand_calculation():
    omega = 2 * math.pi * 2.44e9
    parts = Parts(varactor=tank.lossy(1e-12, 20.0), bank_on=Element(0.5e-12, 4000.0),
                  pair=tank.shunt(0.5e-12, 2000.0))
    ledger = tank.ledger(2.44e9, SS, parts)
    assert ledger.capacitance == pytest.approx(2e-12)
    assert ledger.line("varactor").resistance == pytest.approx(20 / (omega * 1e-12))
    wiring = 1 / (omega ** 2 * (2e-12) ** 2 * 0.1)
    assert ledger.line("wiring").resistance == pytest.approx(wiring)
    conductance = 1 / 428.195 + omega * 1e-12 / 20 + 1 / 4000 + 1 / 2000 + 1 / wiring
    assert ledger.resistance == pytest.approx(1 / conductance, rel=1e-4)


def test_ledger_scales_series_losses_with_frequency():
    parts = Parts(varactor=tank.lossy(1e-12, 20.0), bank_on=Element(0.5e-12, 4000.0),
                  pair=tank.shunt(0.5e-12, 2000.0))
    low = tank.ledger(2.40e9, SS, parts)
    assert low.line("varactor").resistance == pytest.approx(20 / (2 * math.pi * 2.44e9 * 1e-12) * (2.44 / 2.40) ** 2)
    assert low.line("bank on").resistance == pytest.approx(4000.0 * (2.44 / 2.40) ** 2)
    assert low.line("pair").resistance == 2000.0


def test_coupling_capacitor_in_series_with_the_varactor():
    parts = Parts(varactor=tank.lossy(1e-12, 20.0), coupling=1e-12)
    line = tank.ledger(2.44e9, SS, parts).line("varactor")
    assert line.capacitance == pytest.approx(0.5e-12)
    assert line.resistance == pytest.approx(4 * 20 / (2 * math.pi * 2.44e9 * 1e-12))


def test_bank_is_two_arrays_in_series(figures):
    bank = tank.bank(4, "ss", figures)
    assert bank.on_capacitance == pytest.approx(1394.66e-15 / 2)
    assert bank.on_resistance == pytest.approx(2 * 24.137 / (2 * math.pi * 2.44e9 * 1394.66e-15))
    on, off = tank.bank(4, "ss", figures).at_code(1)
    assert on.capacitance == pytest.approx(bank.on_capacitance / 3)
    assert off.capacitance == pytest.approx(bank.off_capacitance * 2 / 3)


# PICKS IN BOTH ORDERS
def _codes(ranges):
    return [SimpleNamespace(code=code, range_pct=value) for code, value in enumerate(ranges)]


@pytest.mark.parametrize("ranges, least", [((9.1, 8.7, 8.4, 7.6), 3), ((7.6, 8.4, 8.7, 9.1), 0)])
def test_least_code_in_both_orders(ranges, least):
    assert tank.least_range(_codes(ranges)).code == least


@pytest.mark.parametrize("resistances, worst", [({"tt": 247.0, "ss": 217.0, "ff": 262.0}, "ss"),
                                                ({"tt": 217.0, "ss": 247.0, "ff": 262.0}, "tt")])
def test_worst_corner_in_both_orders(resistances, worst):
    assert tank.worst_corner(resistances) == worst


def _unit(width, cmin, cmax, q_mid, fixed):
    points = (BiasPoint(-0.9, cmin, 100.0), BiasPoint(0.0, (cmin + cmax) / 2, q_mid), BiasPoint(0.9, cmax, 30.0))
    return VaractorUnit(width, SS, points, fixed)


@pytest.mark.parametrize("order", [1, -1])
def test_width_picked_in_both_orders(order):
    units = {1.0: _unit(1.0, 0.3e-15, 0.6e-15, 15.0, 0.45e-15),
             2.0: _unit(2.0, 0.4e-15, 1.0e-15, 13.0, 0.47e-15),
             5.0: _unit(5.0, 0.7e-15, 2.2e-15, 8.0, 0.55e-15)}
    units = dict(list(units.items())[::order])
    assert tank.pick_width(units, q_floor=10.0) == 2.0
    assert tank.pick_width(units, q_floor=10.0, greatest=False) == 1.0
    assert tank.pick_width(units, q_floor=5.0) == 5.0
    with pytest.raises(TankError, match="no unit width"):
        tank.pick_width(units, q_floor=20.0)


# CASES JUST PAST EACH LIMIT
def test_range_limit():
    assert not tank.range_holds(7.9)
    assert tank.range_holds(8.1)


def test_current_limit():
    under = tank.core_current_a(1.2, math.pi * 1.2 / (8 * 2.09e-3))
    over = tank.core_current_a(1.2, math.pi * 1.2 / (8 * 2.11e-3))
    assert under == pytest.approx(2.09e-3) and tank.current_holds(under)
    assert over == pytest.approx(2.11e-3) and not tank.current_holds(over)


def test_current_from_the_plan():
    assert tank.core_current_a(1.2, 257.0) == pytest.approx(1.834e-3, abs=2e-6)
    assert tank.core_current_a(1.2, 217.0) == pytest.approx(2.17e-3, abs=5e-6)


def test_tank_floor():
    assert not tank.floor_holds(234.0)
    assert tank.floor_holds(236.0)


def test_target_swing_at_the_least_resistance():
    swing = tank.target_swing({"tt": 262.0, "ss": 240.0, "ff": 270.0})
    assert swing.target_vpp == pytest.approx(1.248)
    assert swing.corner == "ss"
    assert swing.current_a == pytest.approx(math.pi * 1.248 / (8 * 240.0))
    assert swing.margin_a == pytest.approx(2.1e-3 - swing.current_a)


def test_limits_come_from_the_locked_file():
    rows = tank.limits()
    assert (rows.range_min_pct, rows.current_max_a, rows.swing_min_vpp) == (8.0, pytest.approx(2.1e-3), 1.2)
    assert rows.band_hz == (2.40e9, 2.48e9)
    assert tank.corner_named("ss").name == SS


# BAD INPUT
def test_missing_report(tmp_path):
    with pytest.raises(TankError, match="cannot read signoff's report"):
        tank.primitive_figures(tmp_path / "report.json")


def test_garbled_report():
    with pytest.raises(TankError, match="not JSON"):
        tank.primitive_figures(TANK_CASES / "garbled" / "report.json")


def test_report_without_the_spec_check():
    with pytest.raises(TankError, match="no spec check"):
        tank.primitive_figures(TANK_CASES / "no_spec" / "report.json")


def test_values_missing_a_row():
    with pytest.raises(TankError, match="q_full_u4"):
        tank.primitive_figures(TANK_CASES / "short" / "report.json")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="cannot start"):
        tank.varactor_units([1], "ss", tmp_path / "run")


# KIT RUNS
def test_varactor_unit_at_ss_stops_at_vdd(ss_parts):
    unit, _ = ss_parts
    assert unit.points[0].bias == pytest.approx(0.9 - 1.62)
    assert unit.points[-1].bias == pytest.approx(0.9)
    assert unit.cmax.capacitance / unit.cmin.capacitance == pytest.approx(1.9, abs=0.05)
    assert unit.fixed == pytest.approx(0.446e-15, abs=0.005e-15)


# FINDINGS 3 AND 13
# The plan's set: a 1 um array with 1.1 pF of extracted Cmin (1500 units), the pair at 0.7 pF and
# 1.7 kohm, and a bank of one mim_array_u4 a side (0.7 pF at full code).
# The trial set: 1975 units of 1 um and one bank unit a side, with the same pair.
def test_finding_3_code_3_is_least_and_short_at_ss(ss_parts, figures):
    tuning = tank.code_frequencies(design(ss_parts, figures, 1500, 4), "ss")
    assert tuning.least.code == 3
    assert not tank.range_holds(tuning.least.range_pct)
    needed, units = tank.change_for_range(design(ss_parts, figures, 1500, 4), "ss", 3, 8.0)
    assert needed > 0.4e-12 and units > 1500


def test_finding_13_trial_set_holds_range_and_current_at_ss(ss_parts, figures):
    trial = design(ss_parts, figures, 1975, 1)
    tuning = tank.code_frequencies(trial, "ss")
    assert tank.range_holds(tuning.least.range_pct)
    assert 3 in tuning.band_codes
    for frequency in tank.limits().band_hz:
        ledger = tank.ledger_at(trial, "ss", 3, frequency)
        assert tank.current_holds(tank.core_current_a(1.2, ledger.resistance))
    assert tank.floor_holds(tank.ledger_at(trial, "ss", 3, 2.40e9).resistance)


def test_finding_13_plan_set_misses_range_or_current(ss_parts, figures):
    plan = design(ss_parts, figures, 1500, 4)
    tuning = tank.code_frequencies(plan, "ss")
    ledger = tank.ledger_at(plan, "ss", 3, 2.40e9)
    assert not tank.range_holds(tuning.least.range_pct) or not tank.floor_holds(ledger.resistance)


@pytest.mark.xfail(strict=True, reason="at ss and 2480 MHz the trial tank is near 226 ohm, so the target "
                                       "1.248 Vpp needs about 2.17 mA")
def test_trial_set_holds_the_swing_target_at_the_least_resistance(ss_parts, figures):
    trial = design(ss_parts, figures, 1975, 1)
    resistances = {f"ss {frequency / 1e6:.0f} MHz": tank.ledger_at(trial, "ss", 3, frequency).resistance
                   for frequency in tank.limits().band_hz}
    assert tank.target_swing(resistances).margin_a >= 0


# SECOND SIMULATION
@pytest.mark.parametrize("switches_on", [True, False])
def test_ledger_against_an_ac_run_of_the_reduced_netlists(tmp_path, figures, switches_on):
    check = tank.ac_check(tmp_path, "ss", 2.40e9, switches_on=switches_on, figures=figures)
    assert check.frequency == pytest.approx(2.40e9, rel=0.01)
    assert not check.misses(), check.errors


def test_ac_check_refuses_a_netlist_without_wiring_resistance(tmp_path, figures):
    source = tank.REDUCED / "varactor_u2048.spice"
    bare = tmp_path / "varactor_u2048.spice"
    bare.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                            if not line.startswith("R")))
    with pytest.raises(TankError, match="no wiring resistance"):
        tank.ac_check(tmp_path / "run", "ss", figures=figures, varactor_netlist=bare)


@pytest.mark.parametrize("rows, factor, miss", [(("q_cmax_u2048", "q_full_u4"), 0.5, "resistance"),
                                                (("c_full_u4",), 0.5, "capacitance")])
def test_ac_check_catches_a_factor_of_two(tmp_path, figures, rows, factor, miss):
    wrong = dict(figures)
    for row in rows:
        wrong[(row, SS)] = factor * figures[(row, SS)]
    check = tank.ac_check(tmp_path, "ss", 2.40e9, figures=wrong)
    assert miss in check.misses()
