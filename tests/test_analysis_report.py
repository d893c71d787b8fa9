import math

import pytest

from nemo_tiles.analysis import core, report, tank


def _ledger(resistance, frequency=2.4e9):
    line = tank.Line("tank part", 2.8e-12, resistance)
    return tank.Ledger(frequency, "ss_125C_1v62", (line,), 1.53e-9)


# MARGINS
@pytest.mark.parametrize("value, noted", [(1.889, False), (1.891, True)])
def test_current_margin_just_past_a_tenth(value, noted):
    assert (report.margin_note("Current", value, 2.1, "max", "cause") is not None) is noted


@pytest.mark.parametrize("value, noted", [(8.81, False), (8.79, True)])
def test_range_margin_just_past_a_tenth(value, noted):
    assert (report.margin_note("Range", value, 8.0, "min", "cause") is not None) is noted


# PICKS
class _Design:
    pass


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_code_takes_the_greater_worst_edge_in_either_order(monkeypatch, order):
    edges = {0: {2.40e9: _ledger(240.0), 2.48e9: _ledger(210.0)},
             1: {2.40e9: _ledger(230.0), 2.48e9: _ledger(225.0)}}
    monkeypatch.setattr(report, "band_edges", lambda design, corner, code: edges[code])

    class Tuning:
        band_codes = list(order)

    worst, code, _ = report.best_code(_Design(), "ss_125C_1v62", Tuning())
    assert (code, worst) == (1, 225.0)


def _pairs(negative, output, capacitance):
    return core.Pairs(0.0, 0.0, negative, output, capacitance, 2e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_pairs_of_greatest_margin_inside_the_budget_when_none_meets(monkeypatch, tmp_path, reverse):
    sweep = [(2, _pairs(4e-3, 0.2e-3, 0.1e-12)), (4, _pairs(6e-3, 0.4e-3, 0.3e-12)),
             (6, _pairs(9e-3, 0.6e-3, 0.9e-12))]
    if reverse:
        sweep = sweep[::-1]
    monkeypatch.setattr(core, "pair_sweep", lambda *args, **kwargs: list(sweep))
    monkeypatch.setattr(core, "cross_coupled", lambda *args, **kwargs: sweep[0][1])
    chosen = report.choose_pairs(4e-3, 2e-3, tmp_path)
    assert (chosen.fingers, chosen.met) == (4, False)
    assert chosen.margin == pytest.approx(6e-3 / 4.4e-3)


def test_least_pairs_that_meet_the_margin(monkeypatch, tmp_path):
    sweep = [(2, _pairs(4e-3, 0.2e-3, 0.1e-12)), (4, _pairs(12e-3, 0.4e-3, 0.3e-12)),
             (6, _pairs(20e-3, 0.6e-3, 0.5e-12))]
    monkeypatch.setattr(core, "pair_sweep", lambda *args, **kwargs: list(sweep))
    monkeypatch.setattr(core, "cross_coupled", lambda *args, **kwargs: sweep[0][1])
    chosen = report.choose_pairs(4e-3, 2e-3, tmp_path)
    assert (chosen.fingers, chosen.met) == (4, True)


def test_no_pairs_inside_the_budget_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(core, "pair_sweep", lambda *args, **kwargs: [(2, _pairs(4e-3, 0.2e-3, 0.8e-12))])
    with pytest.raises(report.AnalysisError, match="fits"):
        report.choose_pairs(4e-3, 2e-3, tmp_path)


# SECOND SIMULATION OF THE CURRENT
def test_idealised_core_swings_as_four_over_pi_i_r(tmp_path):
    # 2 mA into 248 ohm gives (8 / pi) I R = 1.263 Vpp peak to peak, differential
    swing = report.idealised_swing(248.0, 2.8e-12, 2e-3, tmp_path)
    assert swing == pytest.approx(8 / math.pi * 2e-3 * 248.0, rel=0.03)
    assert tank.core_current_a(swing, 248.0) == pytest.approx(2e-3, rel=0.03)


def test_search_fails_when_no_design_meets_the_range(tmp_path):
    units = {corner: tank.varactor_units([1.0], corner, tmp_path / corner)[1.0] for corner in report.CORNERS}
    figures = tank.primitive_figures()
    banks = {corner: {count: tank.bank(count, corner, figures) for count in report.BANK_UNITS}
             for corner in report.CORNERS}
    pairs = {corner: tank.shunt(0.7e-12, 1700.0) for corner in report.CORNERS}
    with pytest.raises(report.AnalysisError, match="range row"):
        report.search(units, banks, pairs, 50.0)
