from dataclasses import asdict

import numpy as np
import pytest

from nemo_tiles.studies import bias_bench, bias_startup
from nemo_tiles.studies.bias_bench import BenchError

from conftest import CASES
from test_bias_bench import waveform_file

TT = bias_bench.corner("tt_27C_1v80")
POWERDOWN = bias_bench.read_powerdown("tt_27C_1v80", 0, (CASES / "bias_studies" / "powerdown.log").read_text(),
                                      "folder")


# CASES
def test_plans_at_tt():
    found = bias_startup.plans(TT, POWERDOWN.nodes)
    assert list(found) == ["edge", "ramp", "shallow", "deep", "zero"]
    for plan in found.values():
        plan.case.check()
        assert plan.case.t_stop == pytest.approx(plan.case.last_event + 1e-6)
        assert plan.case.t_step == 20e-12 and plan.case.seed is None
    assert found["ramp"].case.supply == ((0.0, 0.0), (20e-9, 0.0), (pytest.approx(1020e-9), 1.8))
    assert found["ramp"].case.enable == "high" and found["ramp"].valid_s == pytest.approx(1020e-9)
    shallow = found["shallow"]
    assert [point[1] for point in shallow.case.supply] == [1.8, 1.8, pytest.approx(1.3), pytest.approx(1.3), 1.8]
    assert [point[0] * 1e9 for point in shallow.case.supply] == pytest.approx([0, 400, 410, 1410, 1420])
    assert shallow.valid_s == pytest.approx(1420e-9) and shallow.case.enable == "edge"
    deep = found["deep"]
    assert [point[1] for point in deep.case.supply] == [1.8, 1.8, 1.0, 1.0, 1.8]
    assert [point[0] * 1e9 for point in deep.case.supply] == pytest.approx([0, 400, 410, 610, 620])
    assert found["zero"].start_s == 0.0 and found["zero"].case.enable == "high"
    assert "zero" not in bias_startup.plans(TT)
    assert all(plan.case.seed == 7 for plan in bias_startup.plans(TT, seed=7).values())


def test_cold_crossings_and_the_mismatch_corner():
    found = {name: bias_bench.corner(name) for name in (*bias_startup.COLD, bias_startup.MISMATCH_CORNER)}
    assert [(point.process, point.temp, point.vdd, point.res, point.cap) for point in found.values()] == [
        ("ff", -40, 1.98, "high", "high"), ("tt", -40, 1.98, "typical", "typical"),
        ("tt", -25, 1.98, "typical", "typical")]
    assert bias_startup.SEEDS == tuple(range(1, 41))


def test_zero_state_forces_every_node_but_the_logic():
    forced = dict(bias_startup.zero_state(POWERDOWN.nodes, 1.8))
    assert forced["xbias.vg"] == 1.8 and forced["xbias.pb"] == 1.8
    assert all(forced[name] == 0.0 for name in bias_startup.AT_ZERO)
    assert forced["xbias.xopa.sj"] == pytest.approx(POWERDOWN.nodes["xbias.xopa.sj"])
    assert not set(bias_startup.FREE_NODES) & set(forced)
    nodes = dict(POWERDOWN.nodes)
    del nodes["xbias.xref.e8"]
    with pytest.raises(BenchError, match="holds no xbias.xref.e8"):
        bias_startup.zero_state(nodes, 1.8)


# MEASUREMENTS
def cycling(tmp_path, share, end_s=1020e-9, stop_s=None):
    """0.7 mA from 60 ns with a square swing of share (peak to peak over the mean) from 700 ns to stop_s (to the
    end where None), in periods of 20 ns."""
    time = np.linspace(0, end_s, int(round(end_s / 0.1e-9)) + 1)
    current = np.where(time < 60e-9, 0.0, 0.7e-3)
    square = np.where(np.floor(time / 10e-9 + 0.5) % 2 == 0, 1.0, -1.0)
    swinging = (time >= 700e-9) & (time < (end_s if stop_s is None else stop_s))
    current = np.where(swinging, 0.7e-3 * (1 + share / 2 * square), current)
    columns = {"i(vsense)": current, "i(vbias)": current / 3, "v(vdd)": np.full_like(time, 1.8),
               "v(xbias.xref.b)": np.full_like(time, 0.7632), "v(xbias.xref.e8)": np.full_like(time, 0.7074),
               "v(xbias.su)": np.full_like(time, 1.745)}
    return bias_bench.read(waveform_file(tmp_path / "wave.txt", time, columns), end_s)


@pytest.mark.parametrize("share, holds", [(0.0199, True), (0.0201, False)])
def test_swing_just_inside_and_past_its_limit(tmp_path, share, holds):
    """The swing stops 100 ns before the end, so the current settles in time and the swing alone decides."""
    found = bias_startup.measure_case(cycling(tmp_path, share, stop_s=920e-9), bias_startup.plans(TT)["edge"], 2.0)
    assert found.swing_pct == pytest.approx(100 * share, rel=1e-2)
    assert found.reason is None
    assert found.from_start_ns == pytest.approx(40.0 if holds else 900.0, abs=0.2)
    assert found.holds is holds


def test_a_relaxation_gives_no_settling_and_fails(tmp_path):
    found = bias_startup.measure_case(cycling(tmp_path, 1.3), bias_startup.plans(TT)["edge"], 2.0)
    assert found.reason is not None and not found.holds
    assert found.swing_pct == pytest.approx(130.0, rel=1e-3)


def test_swing_of_a_run_too_short_fails():
    with pytest.raises(BenchError, match="holds no last 200 ns"):
        bias_startup.end_swing_pct(np.linspace(0, 150e-9, 11), np.full(11, 1e-3))


def dip_waveform(tmp_path, floor, after):
    """0.7 mA from 60 ns, a dip to floor from 410 ns with a low of 35 uA at 415 ns, and after the return at
    620 ns an overshoot that decays until after ns."""
    time = np.linspace(0, 1020e-9, 10201)
    current = np.where(time < 60e-9, 0.0, 0.7e-3)
    current = np.where((time >= 410e-9) & (time < 620e-9), floor, current)
    current = np.where((time >= 414e-9) & (time <= 416e-9), 35e-6, current)
    current = np.where((time >= 620e-9) & (time < after), 0.75e-3, current)
    columns = {"i(vsense)": current, "i(vbias)": current / 3, "v(vdd)": np.full_like(time, 1.8),
               "v(xbias.xref.b)": np.full_like(time, 0.7632), "v(xbias.xref.e8)": np.full_like(time, 0.7074),
               "v(xbias.su)": np.full_like(time, 1.745)}
    return bias_bench.read(waveform_file(tmp_path / "wave.txt", time, columns), 1020e-9)


def test_a_dip_that_recovers(tmp_path):
    plan = bias_startup.plans(TT)["deep"]
    found = bias_startup.measure_case(dip_waveform(tmp_path, 0.65e-3, 650e-9), plan, 2.0)
    assert found.final_ma == pytest.approx(0.7)
    assert found.from_valid_ns == pytest.approx(30.0, abs=0.2) and not found.held
    assert found.from_start_ns == pytest.approx(630.0, abs=0.2)
    assert found.least_pct == pytest.approx(5.0) and found.floor_pct == pytest.approx(100 * 0.65 / 0.7)
    assert found.ptat_mv == pytest.approx(55.8) and found.reason is None
    assert found.su_below_v == pytest.approx(0.055)


def test_a_dip_that_holds_the_current(tmp_path):
    plan = bias_startup.plans(TT)["deep"]
    waveform = dip_waveform(tmp_path, 0.7e-3, 620e-9)
    waveform.columns["i(vsense)"][(waveform.time >= 414e-9) & (waveform.time <= 416e-9)] = 0.7e-3
    found = bias_startup.measure_case(waveform, plan, 2.0)
    assert found.held and found.from_valid_ns == 0.0 and found.from_start_ns == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("idd, corner, holds", [(300e-9, "tt_27C_1v80", True), (300.1e-9, "tt_27C_1v80", False),
                                                (5e-6, "ff_n40C_1v98", True), (5.0001e-6, "ff_n40C_1v98", False),
                                                (50e-6, "ss_125C_1v62", True)])
def test_powerdown_just_past_each_limit(idd, corner, holds):
    found = bias_startup.powerdown_verdict(bias_bench.Powerdown(corner, idd, idd * 0.9, idd * 0.1, {}))
    assert found.holds is holds
    if corner.startswith("ss"):
        assert found.limit_na is None and found.margin_na is None
    else:
        assert found.margin_na == pytest.approx(found.limit_na - idd * 1e9)


# REPORT
def sample(seed, settle_ns, swing_pct, reason=None):
    return bias_startup.Result("tt_n25C_1v98", "edge", None if reason else 0.65, None if reason else settle_ns, None,
                               None, False, None, None, 0.08, 50.0, reason, 25.0, swing_pct, seed)


def record(edge_ns=68.4, reason=None, samples=()):
    results = [bias_startup.Result("tt_27C_1v80", "edge", 0.712, edge_ns, None, None, False, None, None, 0.08, 55.8,
                                   None, 1.5, 0.01, None, 0.045),
               bias_startup.Result("tt_27C_1v80", "deep", None if reason else 0.712, None if reason else 647.2,
                                   620.0, None if reason else 27.2, False, 0.5, 0.5, 0.08, 55.8, reason, 3.0,
                                   None if reason else 0.02),
               bias_startup.Result("tt_27C_1v80", "zero", 0.712, 68.2, None, None, False, None, None, 0.08, 55.79,
                                   None, 1.4, 0.0),
               *samples]
    downs = [bias_startup.Powerdown("tt_27C_1v80", 1.553, 1.47, 0.083, 300.0)]
    return {"date": "2026-01-01", "netlist": "bias.spice", "workers": 4, "wall_s": 9.0, "ngspice_s": 30.0, "runs": 3,
            "command": "python -m nemo_tiles.studies.bias_startup", "results": [asdict(item) for item in results],
            "mismatch_corner": "tt_n25C_1v98" if samples else None,
            "powerdown": [asdict(item) for item in downs]}


def test_report_of_cases_that_settle():
    text = bias_startup.report(record(), "runs")
    assert "| tt_27C_1v80 | deep | 0.7120 | 647.2 | 27.2 | 0.5 | 0.5 | 0.02 | 55.80 | no value |" in text
    assert "| tt_27C_1v80 | edge | 0.7120 | 68.4 |  |  |  | 0.01 | 55.80 | 0.045 |" in text
    assert "- Every case settles to 1 % of its final current and holds there." in text
    assert "## Mismatch samples" not in text
    assert "ends at 55.79 mV at tt_27C_1v80" in text
    assert "At t = 0 the zero-current cases carry 0.08 nA at tt_27C_1v80 of reference current." in text
    assert "| tt_27C_1v80 | 68.4 | +31.6 |" in text and "- The row holds at every locked corner." in text
    assert "| tt_27C_1v80 | 1.553 | 1.470 | 0.083 | 300 | +298.45 |" in text


def test_report_lists_a_case_without_value_and_a_late_edge():
    text = bias_startup.report(record(edge_ns=100.1, reason="the current ends at 0.01 uA, the zero-current state"),
                               "runs")
    assert "| tt_27C_1v80 | deep | no value | no value | no value | 0.5 | 0.5 | no value | 55.80 | no value |" in text
    assert "- Miss: tt_27C_1v80 deep gives no value, because the current ends at 0.01 uA" in text
    assert "- Miss: the row does not hold at tt_27C_1v80." in text


def test_again_fails_on_a_missing_record(tmp_path):
    assert bias_startup.main(["--out", str(tmp_path), "--again"]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_section_picks_the_slowest_and_widest_in_either_order(order):
    samples = [sample(3, 61.2, 0.05), sample(9, 88.4, 0.01), sample(12, None, 121.5,
                                                                    reason="the current is more than 1 % away")]
    text = bias_startup.report(record(samples=samples[::order]), "runs")
    assert "## Mismatch samples at tt_n25C_1v98" in text
    assert "| 9 | 0.6500 | 88.4 | 0.01 |" in text and "| 12 | no value | no value | 121.50 |" in text
    assert text.index("| 3 |") < text.index("| 9 |") < text.index("| 12 |")
    assert "- 2 of 3 samples settle and hold." in text
    assert "- The slowest that holds is seed 9, 88.4 ns after the edge." in text
    assert "- The widest peak to peak is seed 12, 121.50 %." in text
    assert "- Miss: tt_n25C_1v98 edge seed 12 gives no value, because the current is more than 1 % away." in text
    assert "seed 12" not in text.split("## Settling of the reference current")[1].split("## Mismatch")[0]


def test_report_lists_a_swing_past_its_limit():
    data = record()
    data["results"][0]["swing_pct"] = 2.5
    text = bias_startup.report(data, "runs")
    assert ("- Miss: tt_27C_1v80 edge swings by 2.50 % peak to peak over the run's last 200 ns, more than 2 %."
            in text)
