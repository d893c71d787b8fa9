import json
import math
from dataclasses import asdict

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
def start_up_waveform(stop=340e-9, step=5e-12, tau=1.1e-9, steady_from=185e-9):
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - EDGE, 0, None)
    swing = np.minimum(2e-3 * np.exp(after / tau), 1.8)
    frequency = np.where(time < EDGE + steady_from, F0 * 1.003, F0)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    differential = swing / 2 * np.sin(phase)
    cs = 1.2 + 0.3 * np.exp(-after / 30e-9) * (time >= EDGE) + 0.1 * np.sin(phase)
    on = time >= EDGE
    columns = {"v(tankp)": 0.9 + differential / 2, "v(tankn)": 0.9 - differential / 2,
               "v(outp)": 1.0 + 0.25 * differential, "v(outn)": 1.0 - 0.25 * differential,
               "i(vdd)": np.where(on, -2.9e-3, -38e-9), "i(vddc)": np.where(on, -2.1e-3, 0.0),
               "v(iref)": np.full_like(time, 1.0), "v(xdut.ns)": 0.12 * on, "v(xdut.cs)": cs}
    for name, level in (("bp0", 0.004), ("bn0", 0.004), ("bp1", 0.0), ("bn1", 0.0)):
        columns[f"v(xdut.{name})"] = level + 0.02 * np.sin(phase)
    columns["v(xdut.gbp)"] = columns["v(xdut.gbn)"] = np.zeros_like(time)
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
    assert run.figure("core_ma") == pytest.approx(2.1)
    assert run.final_mhz == pytest.approx(2400, rel=1e-5)
    assert run.growth_ns == pytest.approx(1.1, rel=0.02)
    assert run.amplitude_ns == pytest.approx(1.1 * math.log(0.9 * 1.8 / 2e-3), abs=0.5)
    assert run.output_ns < run.amplitude_ns
    assert run.idd_before_a == pytest.approx(38e-9)
    assert run.seed_vpp == pytest.approx(2e-3, rel=1e-3)
    assert [node["name"] for node in run.bias] == list(core_startup.BIAS_NODES)
    cs = run.bias[7]
    assert cs["name"] == "v(xdut.cs)" and cs["final_v"] == pytest.approx(1.2, abs=1e-3)
    assert cs["settle_ns"][0] == pytest.approx(30 * math.log(0.3 / 5e-3), abs=0.6)
    assert cs["settle_ns"][1] == pytest.approx(30 * math.log(0.3 / 1e-3), abs=0.6)
    assert run.bias[0]["final_v"] == pytest.approx(0.004, abs=1e-5) and run.bias[0]["settle_ns"] == (0.0, 0.0)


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
    del columns["v(xdut.gbn)"]
    write_wave(tmp_path / "wave.txt", time, columns)
    point = core_bench.Point(core_bench.corner("tt"), 3, 1.35, 0.7e-3, 40e-9)
    with pytest.raises(measure.MeasureError, match="no column 'v\\(xdut.gbn\\)'"):
        core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 1.0, 2400)
    (tmp_path / "wave.txt").write_text("time v(tankp)\n0 0.9\n1e-12 zero\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 1.0, 2400)


# PLATE LIFT
CORE = """.subckt vco_core VDD VSS EN B0 B1 VTUNE TANKP TANKN OUTP OUTN IREF VDDC
XRP0P BP0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1
XRP0N BN0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1
XRP1P BP1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1
XRP1N BN1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1
XRNS VSS NS VSS sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2
.ends
"""


def test_lift_returns_one_bits_resistors_to_a_held_net():
    text = core_startup.lift_plates(CORE, 1)
    assert "XRP1P BP1 LIFT VSS sky130_fd_pr__res_xhigh_po_0p35 L=2" in text
    assert "XRP1N BN1 LIFT VSS sky130_fd_pr__res_xhigh_po_0p35 L=2" in text
    assert "XRP0P BP0 VSS VSS" in text and "XRP0N BN0 VSS VSS" in text
    assert text.endswith("XRNS VSS NS VSS sky130_fd_pr__res_high_po_5p73 L=1 mult=2 m=2\nVLIFT LIFT VSS 0.1\n.ends\n")
    assert core_startup.lift_plates(CORE, 0).count("LIFT VSS") == 3


@pytest.mark.parametrize("text, words", [
    (CORE.replace("XRP0N BN0 VSS", "XRP0N BN0 VDD"), "0 lines 'XRP0N BN0 VSS VSS"),
    (CORE.replace("XRP0P BP0 VSS", "XRP0P BP1 VSS"), "0 lines 'XRP0P BP0 VSS VSS"),
    (CORE.replace("XRNS", "XRP0P BP0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2\nXRNS"), "2 lines 'XRP0P BP0"),
    (CORE.replace(".ends", "*"), "0 .ends lines"),
    (CORE.replace("XRNS VSS", "XRNS LIFT"), "already names a net LIFT"),
])
def test_lift_of_a_netlist_without_each_line_once_fails(text, words):
    with pytest.raises(StudyError, match=words):
        core_startup.lift_plates(text, 0)


# SENSITIVITY AND DRIFT
def lift(bit, frequency_mhz, reason=None):
    return core_startup.Lift(bit, f"/runs/tt_27C_1v80/2400_lift_b{bit}", 41.0, frequency_mhz, reason)


def test_each_plate_takes_half_its_pairs_sensitivity():
    lifted = 2400 * 1.00025 / 0.99975      # 0.005/V over the 0.1 V lift
    found = core_startup.plate_sensitivities(2400, [lift(0, lifted), lift(1, 2400.0)])
    assert found == pytest.approx({"v(xdut.bp0)": 0.0025, "v(xdut.bn0)": 0.0025, "v(xdut.bp1)": 0.0,
                                   "v(xdut.bn1)": 0.0}, abs=1e-12)


def synthetic_run(tmp_path, code=2):
    time, columns = start_up_waveform()
    write_wave(tmp_path / "wave.txt", time, columns)
    point = core_bench.Point(core_bench.corner("tt"), code, 1.35, 0.62e-3, 340e-9)
    return core_startup.analyse(tmp_path / "wave.txt", point, tmp_path, 41.0, 2400)


def test_drift_table_of_a_synthetic_run(tmp_path):
    # the B0 plates sit 4 mV over their return, 0.0025/V each: -0.001 % apiece
    run = synthetic_run(tmp_path)
    base = measure.steady(measure.read_waveform(tmp_path / "wave.txt"), floor=False).frequency_mhz
    run = core_startup.plate_drift(run, [lift(0, base * 1.00025 / 0.99975), lift(1, base)])
    assert run.steady_mhz == base == pytest.approx(2400, rel=1e-6)
    assert run.drift_pct == pytest.approx(-0.002, abs=1e-6) and run.drift["largest"] in ("v(xdut.bp0)", "v(xdut.bn0)")
    text = "\n".join(core_startup.drift_section([run]))
    assert "| tt_27C_1v80 | 2400 | 2 | 2400.000 | 2401.200 | 2400.000 | +0.005 | +0 | -0.002 | BP0 | +0.04800 | " \
        "2400_lift_b0, 2400_lift_b1 |" in text
    assert "| BP0 | B0 off | 4.000 | 0.000 | +0.0025 | -0.001 |" in text
    assert "| BN1 | B1 on | 0.000 | 0.000 | +0 | +0 |" in text
    assert "| Sum | | | | | -0.002 |" in text and "| Margin to 0.05 % | | | | | +0.04800 |" in text
    assert "at the latest (CS at tt_27C_1v80 2400 MHz)" in text


def test_a_run_with_no_value_gives_no_drift():
    run = core_startup.plate_drift(run_of(reason="no oscillation"), [])
    assert run.drift_pct is None and run.drift["reason"] == "the start-up run gives no value"
    text = "\n".join(core_startup.drift_section([run]))
    assert "| not run | not run | no value | no value | no value | none | no value | none |" in text
    assert "- tt_27C_1v80 at 2400 MHz has no projected drift: the start-up run gives no value." in text


def test_a_lifted_run_with_no_frequency_gives_no_drift(tmp_path):
    run = core_startup.plate_drift(synthetic_run(tmp_path), [lift(0, None, "no oscillation"), lift(1, 2400.0)])
    assert run.drift_pct is None and run.sensitivity == {}
    assert run.drift["reason"] == "the B0 lifted run gives no frequency (no oscillation)"


# REPORT
def run_of(corner="tt_27C_1v80", target=2400, settle=189.0, core_ma=2.05, swing=1.78, out=0.9, reason=None,
           seed=3e-6, seconds=41.0, stop=340e-9, drift=-0.0202):
    startup = {"settle_ns": settle, "swing_vpp": swing, "core_ma": core_ma, "frequency_mhz": target * 1.0005,
               "outp_vpp": out / 2, "outn_vpp": out / 2, "out_swing_vpp": out, "reason": reason}
    if reason:
        startup = {name: None for name in startup} | {"reason": reason}
    bias = [{"name": name, "final_v": 1.0, "settle_ns": (20.0, None), "samples": tuple([1.0] * 8)}
            for name in core_startup.BIAS_NODES]
    run = core_startup.Run(corner, target, 3, 1.35, seed, stop, f"/runs/{corner}/{target}_0", seconds, startup,
                           final_mhz=target * 1.0005, swing_vpp=swing, amplitude_ns=5.0, half_ns=3.0,
                           wobble_pct=0.004, output_ns=4.0, growth_ns=1.1, bias=bias, idd_before_a=38e-9)
    if not reason:
        run.steady_mhz = target * 1.0005
        run.lifted = [asdict(lift(bit, target * (1.0005 + 0.00005 * bit))) for bit in (0, 1)]
        run.sensitivity = {"v(xdut.bp0)": 0.0005, "v(xdut.bn0)": 0.0005, "v(xdut.bp1)": 0.025, "v(xdut.bn1)": 0.025}
        run.drift = {"drift_pct": drift, "largest": "v(xdut.bp1)", "reason": None, "contributions": [
            ("v(xdut.bp0)", 0.002, 0.0, -0.0001), ("v(xdut.bn0)", 0.002, 0.0, -0.0001),
            ("v(xdut.bp1)", 0.004, 0.0, -0.01), ("v(xdut.bn1)", 0.004, 0.0, -0.01)]}
    else:
        run.drift = {"drift_pct": None, "largest": None, "contributions": (),
                     "reason": "the start-up run gives no value"}
    return run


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
    assert "| tt_27C_1v80 | 2400 | 189.0 | 5.0 | 2.0500 | 1.780 | 2401.20 | 0.450 | 0.450 | 0.900 | -0.0202 |" in text
    assert "| ss_125C_1v62 | 2400 | no value | 5.0 | no value |" in text and "| no value | no value |\n" in text
    assert "| tt_27C_1v80 | 2480 | +111.0 | -0.1000 | +0.580 | +0.300 | 4.0 | +0.02980 |" in text
    assert "- ss_125C_1v62 at 2400 MHz: the frequency still drifts by +0.0075 %." in text
    assert "- core_current fails at tt_27C_1v80 2480 MHz (2.2000), ss_125C_1v62 2400 MHz (no value)." in text
    assert "| 20.0 / not settled |" in text
    assert "| tt_27C_1v80 | 2400 | 189.0 | 20.0 / not settled |" in text
    assert "Among the switched plates, BP0 at tt_27C_1v80 2400 MHz is still more than 1 mV from its final" in text
    assert "a bit's plates move only where the bit is low: in none of these runs." in text
    assert "| tt_27C_1v80 | 2480 | 3 | 2481.240 | 2481.240 | 2481.364 | +0.001 | +0.05 | -0.0202 | BP1 | " \
        "+0.02980 | 2400_lift_b0, 2400_lift_b1 |" in text
    assert "| BN1 | B1 on | 4.000 | 0.000 | +0.025 | -0.01 |" in text
    assert "- ss_125C_1v62 at 2400 MHz has no projected drift: the start-up run gives no value." in text
    assert "- The projected drift has no value at ss_125C_1v62 2400 MHz." in text
    assert "once with the B0 plates' resistors returned to 0.1 V" in text and "10 runs in all" in text
    assert "moves the half swing by -2.50 ns, against ln(10) growth time constants of the 3 uA run, 2.53 ns" in text
    assert "settle_ns moves by -1.00 ns" in text
    assert "reaches half its final value +3.00 ns from the 3 uA run" in text
    assert "ran alone in this study on one thread in 41.0 s of wall time, so one start-up run fits the 90 " \
        "core-seconds" in text
    assert "ff_n40C_1v98 has no run: no code holds the band in the tuning study." in text
    assert "The study's 10 runs took 5.0 minutes of wall time." in text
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
    assert "a bit's plates move only where the bit is low: B0 at ff_n40C_1v98 2400 MHz." in text
    runs[1].code = 0
    text = "\n".join(core_startup.bias_section([chain_of(run) for run in runs]))
    assert "B0 at ff_n40C_1v98 2400 MHz, B1 at ff_n40C_1v98 2400 MHz." in text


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
    assert "- The projected drift stays under 0.05 % in magnitude in every run." in good
    over = "\n".join(core_startup.verdict_lines([run_of(drift=0.05), run_of(target=2480, drift=-0.0499)], rows(), 300))
    assert "- The projected drift reaches 0.05 % in magnitude at tt_27C_1v80 2400 MHz (+0.05 %)." in over


# VTUNE'S SOURCE RESISTANCE
def test_vtune_through_its_source_resistance():
    deck = core_bench.DECK.read_text()
    assert core_bench.vtune_source(deck, 0.0) == deck
    edited = core_bench.vtune_source(deck, 1000.0)
    assert "Vtune vtsrc 0 {v_tune}\nRtune vtsrc vtune {r_tune}" in edited and "Vtune vtune 0" not in edited
    with pytest.raises(core_bench.ac.SimulationError, match="no single line"):
        core_bench.vtune_source(deck.replace("Vtune vtune 0 {v_tune}", "Vtune vtune 0 0.3"), 1000.0)


def test_vtune_source_resistance_in_the_parameters():
    ideal = core_bench.Point(core_bench.corner("tt"), 1, 0.17, 0.62e-3, 340e-9)
    driven = core_bench.Point(core_bench.corner("tt"), 1, 0.17, 0.62e-3, 340e-9, vtune_ohm=1000.0)
    assert "r_tune" not in ideal.params()
    assert driven.params().rstrip().endswith(" r_tune=1000")
    with pytest.raises(core_bench.ac.SimulationError, match="must not be negative"):
        core_bench.Point(core_bench.corner("tt"), 1, 0.17, 0.62e-3, 340e-9, vtune_ohm=-1.0).params()


def test_a_point_of_a_run_keeps_its_vtune_source():
    run = core_startup.Run("tt_27C_1v80", 2400, 1, 0.17, 3e-6, 340e-9, "f", 1.0, {}, vtune_ohm=1000.0)
    assert core_startup.point_of(run).vtune_ohm == 1000.0


def test_study_refuses_an_unknown_target(tmp_path):
    with pytest.raises(StudyError, match="targets"):
        core_startup.study(tmp_path, targets=(2440,))
