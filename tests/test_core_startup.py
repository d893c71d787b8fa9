import json
import math

import numpy as np
import pytest

from nemo_tiles import measure
from nemo_tiles.studies import core_bench, core_startup, spec_rows
from nemo_tiles.studies.core_startup import StudyError

from conftest import CASES

TUNING = CASES / "core_startup" / "tuning.json"
F0 = 2.4e9
EDGE = 10e-9
NS = 1e-9


def crossings_at(frequency=F0, start=0.0, stop=100e-9):
    return np.arange(start, stop, 1 / frequency)


def write_json(tmp_path, data):
    path = tmp_path / "tuning.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def good_tuning():
    return json.loads(TUNING.read_text())


# TUNING
def test_reads_band_code_voltages_and_the_codes_curve():
    tuning = core_startup.read_tuning(TUNING)
    tt = tuning["tt_27C_1v80"]
    assert tt.code == 3
    assert tt.v_tune == {2400: 1.35, 2480: 1.65}
    assert tt.curve == ((0.0, 2336.0), (0.9, 2350.0), (1.5, 2430.0), (1.8, 2531.0))


def test_a_corner_without_band_code_has_no_point():
    ss = core_startup.read_tuning(TUNING)["ss_125C_1v62"]
    assert ss.code is None and ss.v_tune == {} and ss.curve == ()


def test_missing_tuning_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        core_startup.read_tuning(tmp_path / "absent.json")


@pytest.mark.parametrize("text, words", [
    ("{\"corners\": {", "not JSON"),
    ("[]", "no corners"),
    ("{\"corners\": {}}", "no corners"),
    ("{\"corners\": {\"tt_27C_1v80\": {\"band_code\": 3}}}", "lacks band_code"),
])
def test_garbled_tuning_file_fails(tmp_path, text, words):
    with pytest.raises(StudyError, match=words):
        core_startup.read_tuning(write_json(tmp_path, text))


@pytest.mark.parametrize("change, words", [
    (lambda tt: tt.update(band_code=4), "band code 4"),
    (lambda tt: tt.update(band_code=True), "band code True"),
    (lambda tt: tt["v_tune"].pop("2480"), "no VTUNE for 2480"),
    (lambda tt: tt["v_tune"].update({"2400": "1.3"}), "no VTUNE for 2400"),
    (lambda tt: tt["v_tune"].update({"2400": float("nan")}), "no VTUNE for 2400"),
    (lambda tt: tt.update(v_tune=[1.3, 1.6]), "not a table"),
    (lambda tt: tt.update(points={}), "not a list"),
    (lambda tt: tt["points"][3].pop("v_tune"), "lacks code, v_tune"),
    (lambda tt: tt["points"][3].update(frequency_mhz="fast"), "not a number"),
    (lambda tt: tt["points"][6].update(v_tune=1.5), "two points at one VTUNE"),
    (lambda tt: tt.update(points=tt["points"][:3]), "1 tune points"),
])
def test_bad_tuning_entries_fail(tmp_path, change, words):
    data = good_tuning()
    change(data["corners"]["tt_27C_1v80"])
    with pytest.raises(StudyError, match=words):
        core_startup.read_tuning(write_json(tmp_path, data))


# REFINEMENT
@pytest.mark.parametrize("frequency, inside", [
    (2400 * 1.0019, True), (2400 * 1.0021, False), (2400 * 0.9981, True), (2400 * 0.9979, False), (2400.0, True),
])
def test_target_tolerance_is_two_tenths_of_a_percent(frequency, inside):
    assert core_startup.on_target(frequency, 2400) is inside


CURVE = ((0.0, 2336.0), (0.9, 2350.0), (1.5, 2430.0), (1.8, 2531.0))


@pytest.mark.parametrize("v_tune, slope", [
    (1.2, 80 / 0.6), (1.5, 80 / 0.6), (1.6, 101 / 0.3), (0.3, 14 / 0.9), (-0.1, 14 / 0.9), (1.9, 101 / 0.3),
])
def test_curve_slope_of_the_segment_holding_vtune(v_tune, slope):
    assert core_startup.curve_slope(CURVE, v_tune) == pytest.approx(slope)


def test_first_refinement_steps_along_the_curve():
    v_tune = core_startup.next_v_tune(2400, [(1.2, 2390.0)], CURVE, 1.8)
    assert v_tune == pytest.approx(1.2 + 10 / (80 / 0.6))


def test_second_refinement_is_a_secant_through_both_runs():
    v_tune = core_startup.next_v_tune(2400, [(1.2, 2390.0), (1.3, 2398.0)], CURVE, 1.8)
    assert v_tune == pytest.approx(1.3 + 2 / 80)


def test_runs_against_the_curves_sense_fall_back_to_the_curve():
    v_tune = core_startup.next_v_tune(2400, [(1.2, 2398.0), (1.3, 2390.0)], CURVE, 1.8)
    assert v_tune == pytest.approx(1.3 + 10 / (80 / 0.6))


@pytest.mark.parametrize("tries, expected", [([(1.75, 2500.0)], 1.8), ([(0.2, 2300.0)], 0.0)])
def test_refinement_stays_within_the_supply(tries, expected):
    target = 2600 if expected else 2200
    assert core_startup.next_v_tune(target, tries, CURVE, 1.8) == expected


def test_flat_curve_or_no_run_cannot_be_refined():
    with pytest.raises(StudyError, match="flat"):
        core_startup.next_v_tune(2400, [(1.0, 2390.0)], ((0.0, 2390.0), (1.8, 2390.0)), 1.8)
    with pytest.raises(StudyError, match="no run"):
        core_startup.next_v_tune(2400, [], CURVE, 1.8)
    with pytest.raises(StudyError, match="no slope"):
        core_startup.curve_slope(CURVE[:1], 1.0)


# FINAL FREQUENCY AND SWING
def test_final_frequency_over_the_last_window():
    times = np.concatenate((crossings_at(2.3e9, 0, 80e-9), crossings_at(F0, 80e-9, 100e-9)))
    time = np.array([0.0, 100e-9])
    assert core_startup.final_frequency(time, times) == pytest.approx(2400, rel=1e-6)


@pytest.mark.parametrize("cycles, ok", [(11, True), (10, False)])
def test_final_frequency_needs_ten_whole_cycles(cycles, ok):
    end = 100e-9
    times = end - np.arange(cycles)[::-1] * 1.5e-9 - 0.1e-9
    time = np.array([0.0, end])
    if ok:
        assert core_startup.final_frequency(time, times) == pytest.approx(1e3 / 1.5)
    else:
        with pytest.raises(measure.NoValue, match="9 whole cycles"):
            core_startup.final_frequency(time, times)


def test_stays_from_takes_the_cycle_after_the_last_low_one():
    times = np.arange(12) * NS
    swings = np.array([0.1, 0.5, 1.0, 0.95, 0.6, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert core_startup.stays_from(times, swings, 0.9, 0.5 * NS) == pytest.approx(4.5 * NS)
    assert core_startup.stays_from(times, swings, 0.6, 0.5 * NS) == pytest.approx(1.5 * NS)
    assert core_startup.stays_from(times, swings, 0.6 + 1e-9, 0.5 * NS) == pytest.approx(4.5 * NS)


def test_stays_from_is_none_when_the_last_cycle_is_low_and_zero_when_none_is():
    times = np.arange(5) * NS
    assert core_startup.stays_from(times, np.array([1.0, 1.0, 1.0, 0.5]), 0.9, 0.0) is None
    assert core_startup.stays_from(times, np.ones(4), 0.9, 2 * NS) == 0.0
    with pytest.raises(StudyError, match="3 cycle swings against 5 crossings"):
        core_startup.stays_from(times, np.ones(3), 0.9, 0.0)


def test_first_reaches_takes_the_first_cycle_after_the_edge():
    times = np.arange(8) * NS
    swings = np.array([1.0, 0.1, 0.4, 0.5, 0.3, 0.9, 1.0])
    assert core_startup.first_reaches(times, swings, 0.5, 0.5 * NS) == pytest.approx(2.5 * NS)
    assert core_startup.first_reaches(times, swings, 0.5 + 1e-9, 0.5 * NS) == pytest.approx(4.5 * NS)
    assert core_startup.first_reaches(times, swings, 1.1, 0.0) is None
    with pytest.raises(StudyError, match="6 cycle swings against 8"):
        core_startup.first_reaches(times, swings[:-1], 0.5, 0.0)


def test_wobble_of_a_frequency_beating_with_the_seed():
    phase = lambda t: F0 * t + 1e5 / (2 * np.pi * 40e6) * np.sin(2 * np.pi * 40e6 * t)
    fine = np.arange(0, 340e-9, 1e-13)
    cycles = phase(fine)
    times = np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1])), cycles, fine)
    assert 100 * core_startup.wobble(times, F0) == pytest.approx(100 * 2e5 / F0, rel=0.05)
    steady = crossings_at(F0, 0, 340e-9)
    assert core_startup.wobble(steady, F0) == pytest.approx(0, abs=1e-9)


def test_wobble_needs_cycles_in_its_window():
    with pytest.raises(measure.NoValue, match="ten-cycle frequencies"):
        core_startup.wobble(crossings_at(F0, 0, 4e-9), F0)
    with pytest.raises(StudyError, match="final frequency 0"):
        core_startup.wobble(crossings_at(), 0.0)


def test_growth_time_constant_of_an_exponential_swing():
    tau = 1.1 * NS
    times = crossings_at(F0, 0, 60e-9)
    middles = (times[:-1] + times[1:]) / 2
    swings = np.minimum(2e-3 * np.exp(np.clip(middles - EDGE, 0, None) / tau), 1.8)
    assert core_startup.growth_time(times, swings, 1.8, EDGE) == pytest.approx(tau, rel=1e-6)


def test_growth_ignores_cycles_after_the_swing_first_passes_the_upper_share():
    tau = 1.1 * NS
    times = crossings_at(F0, 0, 60e-9)
    middles = (times[:-1] + times[1:]) / 2
    swings = np.minimum(2e-3 * np.exp(np.clip(middles - EDGE, 0, None) / tau), 1.8)
    late = middles > 40e-9
    swings[late] = 0.2          # a later dip into the window
    assert core_startup.growth_time(times, swings, 1.8, EDGE) == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("swings, words", [
    (np.full(20, 1.8), "0 cycles grow"),
    (np.concatenate((np.full(5, 1e-4), [0.1, 0.2], np.full(13, 1.8))), "2 cycles grow"),
    (np.concatenate((np.full(5, 1e-4), [0.2, 0.1, 0.08], np.full(12, 1.8))), "does not grow"),
])
def test_growth_without_enough_growing_cycles_has_no_value(swings, words):
    times = crossings_at(F0, 0, (len(swings) + 0.5) / F0)
    with pytest.raises(measure.NoValue, match=words):
        core_startup.growth_time(times, swings, 1.8, 0.0)


def test_growth_of_no_oscillation_fails():
    with pytest.raises(StudyError, match="final swing 0"):
        core_startup.growth_time(crossings_at(), np.ones(239), 0.0, 0.0)


# BIAS NODES
def sampled(function, stop=200e-9, step=5e-12):
    time = np.arange(0.0, stop + step / 2, step)
    return time, function(time)


def test_cycle_average_removes_the_tank_ripple():
    time, values = sampled(lambda t: 1.2 + 0.4 * np.sin(2 * np.pi * F0 * t + 0.3))
    times = crossings_at(F0, 0.1e-9, 199e-9) + 0.3e-9
    middles, averages = core_startup.cycle_average(time, values, times)
    assert np.allclose(averages, 1.2, atol=2e-5)
    assert middles == pytest.approx((times[:-1] + times[1:]) / 2)


def test_cycle_average_of_a_ramp_is_its_value_at_the_middle():
    time, values = sampled(lambda t: 1e6 * t)
    times = np.array([1.0001e-9, 3.0003e-9, 7.77e-9])
    middles, averages = core_startup.cycle_average(time, values, times)
    assert averages == pytest.approx(1e6 * middles)


@pytest.mark.parametrize("times, words", [
    (np.array([1e-9]), "no whole cycle"),
    (np.array([1e-9, 300e-9]), "outside the samples"),
])
def test_cycle_average_needs_cycles_inside_the_run(times, words):
    time, values = sampled(lambda t: t)
    with pytest.raises(StudyError, match=words):
        core_startup.cycle_average(time, values, times)


def test_cycle_average_refuses_a_garbled_node():
    time, values = sampled(lambda t: t)
    values[10] = np.nan
    with pytest.raises(StudyError, match="not a number"):
        core_startup.cycle_average(time, values, crossings_at(F0, 0, 100e-9))
    with pytest.raises(StudyError, match="samples against"):
        core_startup.cycle_average(time, values[:-1], crossings_at(F0, 0, 100e-9))


def test_final_average_weights_whole_cycles_after_the_start():
    times = np.array([0.0, 1.0, 2.0, 4.0, 5.0]) * NS
    averages = np.array([9.0, 1.0, 2.0, 4.0])
    assert core_startup.final_average(times, averages, 1.0 * NS) == pytest.approx((1 + 4 + 4) / 4)
    assert core_startup.final_average(times, averages, 1.5 * NS) == pytest.approx((4 + 4) / 3)
    with pytest.raises(StudyError, match="no whole cycle"):
        core_startup.final_average(times, averages, 4.5 * NS)


def test_settling_of_an_exponential_to_5_and_1_mv():
    tau = 20 * NS
    middles = np.arange(0, 400e-9, 0.4e-9)
    averages = 1.0 + 0.1 * np.exp(-np.clip(middles - EDGE, 0, None) / tau)
    for tolerance in (5e-3, 1e-3):
        found = core_startup.settled_from(middles, averages, 1.0, tolerance, EDGE)
        assert found == pytest.approx(tau * math.log(0.1 / tolerance), abs=0.4e-9)


def test_settling_just_past_the_tolerance():
    middles = np.arange(10) * NS
    averages = np.array([1.0, 1.0, 1.0051, 1.0049, 1.0, 0.9949, 1.0, 1.0, 1.0, 1.0])
    assert core_startup.settled_from(middles, averages, 1.0, 5e-3, 0.0) == pytest.approx(6 * NS, abs=1e-15)
    assert core_startup.settled_from(middles, averages[::-1], 1.0, 5e-3, 0.0) == pytest.approx(8 * NS, abs=1e-15)
    assert core_startup.settled_from(middles, averages, 1.0, 5.2e-3, 0.0) == 0.0


def test_a_node_still_outside_at_the_end_never_settles():
    middles = np.arange(5) * NS
    assert core_startup.settled_from(middles, np.array([1.0, 1.0, 1.0, 1.0, 1.01]), 1.0, 5e-3, 0.0) is None
    with pytest.raises(StudyError, match="4 cycle averages against 5"):
        core_startup.settled_from(middles, np.ones(4), 1.0, 5e-3, 0.0)


def test_one_shot_rise_and_fall_after_the_edge():
    time, pulse = sampled(lambda t: 1.8 * ((t >= EDGE + 0.2e-9) & (t < EDGE + 185e-9)), stop=340e-9, step=0.1e-9)
    shot = core_startup.one_shot(time, pulse, 1.8, EDGE)
    assert shot.rise_ns == pytest.approx(0.15, abs=0.06)
    assert shot.fall_ns == pytest.approx(184.95, abs=0.06)


def test_one_shot_high_at_the_end_or_never_high():
    time, pulse = sampled(lambda t: 1.62 * (t >= EDGE + 1e-9), stop=340e-9, step=0.1e-9)
    shot = core_startup.one_shot(time, pulse, 1.62, EDGE)
    assert shot.rise_ns == pytest.approx(0.95, abs=0.06) and shot.fall_ns is None
    assert core_startup.one_shot(time, 0.8 * np.ones_like(time), 1.62, EDGE) == core_startup.OneShot(None, None)
    assert core_startup.one_shot(time, 0.82 * np.ones_like(time), 1.62, EDGE) == core_startup.OneShot(None, None)


def test_one_shot_before_the_edge_is_not_taken():
    time, pulse = sampled(lambda t: 1.8 * (((t > 2e-9) & (t < 4e-9)) | ((t > 12e-9) & (t < 50e-9))), stop=100e-9,
                          step=0.1e-9)
    shot = core_startup.one_shot(time, pulse, 1.8, EDGE)
    assert shot.rise_ns == pytest.approx(2.05, abs=0.06)
    assert shot.fall_ns == pytest.approx(39.95, abs=0.06)


def test_garbled_one_shot_fails():
    time, pulse = sampled(lambda t: t, stop=10e-9)
    pulse[3] = np.inf
    with pytest.raises(StudyError, match="not a number"):
        core_startup.one_shot(time, pulse, 1.8, EDGE)
    with pytest.raises(StudyError, match="samples against"):
        core_startup.one_shot(time, pulse[:-1], 1.8, EDGE)


def test_supply_current_before_the_edge():
    time = np.arange(0.0, 20e-9, 5e-12)
    current = np.where(time < EDGE, -38e-9, -2e-3)
    waveform = measure.Waveform("synthetic", time, {"i(vdd)": current})
    assert core_startup.before_edge(waveform, EDGE) == pytest.approx(38e-9)
    with pytest.raises(StudyError, match="starts"):
        core_startup.before_edge(waveform, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="no column"):
        core_startup.before_edge(measure.Waveform("synthetic", time, {"i(vcore)": current}), EDGE)


def test_tank_swing_before_the_edge():
    time = np.arange(0.0, 20e-9, 5e-12)
    differential = np.where(time < EDGE, 2e-3, 1.0) * np.sin(2 * np.pi * F0 * time)
    columns = {"v(tankp)": 0.9 + differential / 2, "v(tankn)": 0.9 - differential / 2}
    waveform = measure.Waveform("synthetic", time, columns)
    assert core_startup.swing_before(waveform, EDGE) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(StudyError, match="starts"):
        core_startup.swing_before(waveform, 5e-9)


# WHOLE RUN ON A SYNTHETIC WAVEFORM
def start_up_waveform(stop=340e-9, step=5e-12, tau=1.1e-9, shot_end=185e-9, vdd=1.8):
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - EDGE, 0, None)
    swing = np.minimum(2e-3 * np.exp(after / tau), 1.8)
    frequency = np.where(time < EDGE + shot_end, F0 * 1.003, F0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    differential = swing / 2 * np.sin(phase)
    vp = 1.78 + 0.3 * np.exp(-after / 30e-9) * (time >= EDGE) + 0.45 * np.sin(phase)
    on = time >= EDGE
    columns = {"v(tankp)": 0.9 + differential / 2, "v(tankn)": 0.9 - differential / 2,
               "v(outp)": 1.0 + 0.25 * differential, "v(outn)": 1.0 - 0.25 * differential,
               "i(vdd)": np.where(on, -2.9e-3, -38e-9), "v(iref)": np.full_like(time, 1.0),
               "v(xdut.vp)": vp, "v(xdut.vn)": vp, "v(xdut.bp0)": np.zeros_like(time), "v(xdut.bp1)": np.zeros_like(time),
               "v(xdut.p)": vdd * (on & (time < EDGE + shot_end)), "i_core": np.where(on, -2.1e-3, 0.0)}
    return time, columns


def write_wave(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_analyse_a_synthetic_start_up(tmp_path):
    time, columns = start_up_waveform()
    write_wave(tmp_path / "wave.txt", time, columns)
    point = core_bench.Point(core_bench.corner("tt"), 3, 1.35, 0.7e-3, 340e-9)
    run = core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 41.0, 2400)
    assert run.valid
    assert run.figure("settle_ns") == pytest.approx(185, abs=1.0)
    assert run.final_mhz == pytest.approx(2400, rel=1e-5)
    assert run.growth_ns == pytest.approx(1.1, rel=0.02)
    assert run.amplitude_ns == pytest.approx(1.1 * math.log(0.9 * 1.8 / 2e-3), abs=0.5)
    assert run.output_ns < run.amplitude_ns
    assert run.one_shot["fall_ns"] == pytest.approx(185, abs=0.01)
    assert run.idd_before_a == pytest.approx(38e-9)
    assert run.seed_vpp == pytest.approx(2e-3, rel=1e-3)
    vp = run.bias[0]
    assert vp["name"] == "v(xdut.vp)" and vp["final_v"] == pytest.approx(1.78, abs=1e-3)
    assert vp["settle_ns"][0] == pytest.approx(30 * math.log(0.3 / 5e-3), abs=0.6)
    assert vp["settle_ns"][1] == pytest.approx(30 * math.log(0.3 / 1e-3), abs=0.6)
    assert run.bias[2]["settle_ns"] == (0.0, 0.0)


def test_analyse_a_run_with_no_oscillation(tmp_path):
    time, columns = start_up_waveform()
    for name in ("v(tankp)", "v(tankn)"):
        columns[name] = np.full_like(time, 0.9)
    write_wave(tmp_path / "wave.txt", time, columns)
    point = core_bench.Point(core_bench.corner("tt"), 3, 1.35, 0.7e-3, 340e-9)
    run = core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 41.0, 2400)
    assert not run.valid and run.final_mhz is None and run.final_reason
    assert run.bias == [] and run.growth_ns is None


def test_analyse_a_garbled_waveform_fails(tmp_path):
    time, columns = start_up_waveform(stop=40e-9)
    del columns["v(xdut.p)"]
    write_wave(tmp_path / "wave.txt", time, columns)
    point = core_bench.Point(core_bench.corner("tt"), 3, 1.35, 0.7e-3, 40e-9)
    with pytest.raises(measure.MeasureError, match="no column 'v\\(xdut.p\\)'"):
        core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 1.0, 2400)
    (tmp_path / "wave.txt").write_text("time v(tankp)\n0 0.9\n1e-12 zero\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 1.0, 2400)


# REPORT
def run_of(corner="tt_27C_1v80", target=2400, settle=189.0, core_ma=2.05, swing=1.78, out=0.9, reason=None,
           seed=3e-6, seconds=41.0, stop=340e-9):
    startup = {"settle_ns": settle, "swing_vpp": swing, "core_ma": core_ma, "frequency_mhz": target * 1.0005,
               "outp_vpp": out / 2, "outn_vpp": out / 2, "out_swing_vpp": out, "reason": reason}
    if reason:
        startup = {name: None for name in startup} | {"reason": reason}
    bias = [{"name": name, "final_v": 1.0, "settle_ns": (20.0, None), "samples": tuple([1.0] * 8)}
            for name in core_startup.BIAS_NODES]
    return core_startup.Run(corner, target, 3, 1.35, seed, stop, f"/runs/{corner}/{target}_0", seconds, startup,
                            final_mhz=target * 1.0005, swing_vpp=swing, amplitude_ns=5.0, half_ns=3.0,
                            wobble_pct=0.004, output_ns=4.0, growth_ns=1.1,
                            one_shot={"rise_ns": 0.2, "fall_ns": 188.0}, bias=bias, idd_before_a=38e-9)


def rows():
    return [spec_rows.row(name) for name in core_startup.ROWS]


def test_failures_pick_each_failing_row_with_no_value_failing():
    runs = [run_of(core_ma=2.2), run_of("ss_125C_1v62", reason="the frequency still drifts"),
            run_of("ff_n40C_1v98", settle=300.0, swing=1.2, core_ma=2.1)]
    found = {(row.name, run.corner) for row, run in core_startup.failures(runs, rows())}
    assert found == {("core_current", "tt_27C_1v80"), ("startup", "ss_125C_1v62"),
                     ("core_current", "ss_125C_1v62"), ("swing", "ss_125C_1v62")}
    just_past = [run_of(settle=300.01, swing=1.1999, core_ma=2.1001)]
    assert {row.name for row, _ in core_startup.failures(just_past, rows())} == {"startup", "swing", "core_current"}


def study_of(chains, seeds=(), unseeded=(), skipped=()):
    return core_startup.Study(chains, list(seeds), list(unseeded), chains[0].runs[0], list(skipped), 300.0, 3)


def chain_of(run, start=1.35, runs=None):
    return core_startup.Chain(run.corner, run.target_mhz, 3, start, runs or [run])


def test_report_gives_figures_margins_and_no_value_reasons():
    base = run_of()
    chains = [chain_of(base), chain_of(run_of(target=2480, core_ma=2.2)),
              chain_of(run_of("ss_125C_1v62", reason="the frequency still drifts by +0.0075 %"))]
    seeds = [run_of(seed=30e-6, settle=188.0), run_of(seed=0.0, settle=190.0)]
    seeds[0].half_ns = 0.5
    seeds[1].half_ns = 6.0
    unseeded = [run_of("ss_125C_1v62", seed=0.0, settle=270.0)]
    unseeded[0].wobble_pct = 0.0002
    text = core_startup.report(study_of(chains, seeds, unseeded,
                                        [("ff_n40C_1v98", "no code holds the band in the tuning study")]),
                               rows(), "build/studies/core_startup", "tuning.json", "2026-01-01")
    assert "| tt_27C_1v80 | 2400 | 189.0 | 2.0500 | 1.780 |" in text
    assert "| tt_27C_1v80 | 2480 | +111.0 | -0.1000 | +0.580 | +0.300 | 4.0 |" in text
    assert "- ss_125C_1v62 at 2400 MHz: the frequency still drifts by +0.0075 %." in text
    assert "- core_current fails at tt_27C_1v80 2480 MHz (2.2000), ss_125C_1v62 2400 MHz (no value)." in text
    assert "| 20.0 / not settled |" in text
    assert "| 0.2 to 188.0 | 1.0 |" in text and "settle_ns lies +1.0 to +1.0 ns from the one-shot's fall" in text
    assert "a plate moves only where its bit is low: in none of these runs." in text
    assert "falls latest at tt_27C_1v80, 188.0 ns after the edge, 102.0 ns before the latest settling" in text
    assert "moves the half swing by -2.50 ns, against ln(10) growth time constants of the 3 uA run, 2.53 ns" in text
    assert "settle_ns moves by -1.00 ns" in text
    assert "reaches half its final value +3.00 ns from the 3 uA run" in text
    assert "ran alone in this study on one thread in 41.0 s of wall time, so one start-up run fits the 90 " \
        "core-seconds" in text
    assert "ff_n40C_1v98 has no run: no code holds the band in the tuning study." in text
    assert "## Runs without the seed" in text and "| ss_125C_1v62 | 2400 | 270.0 | 2.050 | 1.780 | 2401.20 | " \
        "0.0040 | 0.0002 | 2400_0 |" in text


def test_report_of_a_run_over_the_budget_says_so():
    base = run_of(seconds=90.5)
    text = core_startup.report(study_of([chain_of(base)]), rows(), "out", "tuning.json", "2026-01-01")
    assert "does not fit the 90 core-seconds" in text
    assert "The seed cases were not run, because the first chain is not tt at 2400 MHz." in text
    assert "## Runs without the seed" not in text


def test_cost_gives_the_load_at_the_end_of_the_first_run():
    study = study_of([chain_of(run_of())])
    assert "load average" not in "\n".join(core_startup.cost_section(study))
    study.load = 5.25
    assert "one-minute load average was 5.2 on" in "\n".join(core_startup.cost_section(study))


def test_refinements_count_the_reruns_of_a_chain():
    runs = [run_of(), run_of(), run_of()]
    assert chain_of(runs[-1], runs=runs).refinements == 2
    assert chain_of(runs[0]).refinements == 0


def test_plates_with_their_switch_off_are_named():
    runs = [run_of(), run_of("ff_n40C_1v98")]
    runs[1].code = 2
    text = "\n".join(core_startup.bias_section([chain_of(run) for run in runs]))
    assert "a plate moves only where its bit is low: BP0 at ff_n40C_1v98 2400 MHz." in text
    runs[1].code = 0
    text = "\n".join(core_startup.bias_section([chain_of(run) for run in runs]))
    assert "BP0 at ff_n40C_1v98 2400 MHz, BP1 at ff_n40C_1v98 2400 MHz." in text


def test_output_condition_no_value_low_and_late_in_turn():
    late = run_of("ff_n40C_1v98", out=0.7)
    late.output_ns = 300.1
    runs = [run_of(reason="no oscillation"), run_of("ss_125C_1v62", out=0.5999), late,
            run_of("ff_n40C_1v98", target=2480, out=0.6)]
    text = "\n".join(core_startup.verdict_lines(runs, rows(), 300))
    assert "- OUTP minus OUTN has no value at tt_27C_1v80 2400 MHz." in text
    assert "- OUTP minus OUTN stays under 0.6 Vpp at ss_125C_1v62 2400 MHz." in text
    assert "- OUTP minus OUTN reaches 0.6 Vpp later than 300 ns at ff_n40C_1v98 2400 MHz." in text
    assert "2480" not in text
    good = "\n".join(core_startup.verdict_lines([run_of(), run_of(target=2480)], rows(), 300))
    assert "stays at or above 0.6 Vpp within 300 ns of the edge in every run" in good
    assert "- startup, core_current, swing hold in every run." in good
