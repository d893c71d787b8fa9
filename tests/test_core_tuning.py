import json
import math

import numpy as np
import pytest

from nemo_tiles import ac, measure
from nemo_tiles.studies import core_bench, core_tuning
from nemo_tiles.studies.core_tuning import StudyError

from conftest import CASES

TUNING = CASES / "core_studies" / "tuning.json"
NS = 1e-9


def point(code, v_tune, frequency, swing=1.5, reason=None):
    if frequency is None:
        return {"code": code, "v_tune": v_tune, "frequency_mhz": None, "swing_vpp": None,
                "reason": reason or "no oscillation"}
    return {"code": code, "v_tune": v_tune, "frequency_mhz": frequency, "swing_vpp": swing, "reason": None}


def line(code, frequencies, swings=None, step=0.3):
    swings = swings or [1.5] * len(frequencies)
    return [point(code, round(step * index, 6), frequency, swing)
            for index, (frequency, swing) in enumerate(zip(frequencies, swings))]


# TUNE VOLTAGES
def test_tune_voltages_run_from_zero_to_vdd():
    assert core_tuning.tune_voltages(1.62) == pytest.approx([0, 0.27, 0.54, 0.81, 1.08, 1.35, 1.62])
    with pytest.raises(StudyError, match="at least 2"):
        core_tuning.tune_voltages(1.8, 1)


# ONE-SHOT
def pulse(fall_ns, stop_ns=320, step_ns=0.5, vdd=1.8):
    time = np.arange(0, stop_ns + step_ns / 2, step_ns) * NS
    values = np.where((time >= 10 * NS) & (time < fall_ns * NS), vdd, 0.0)
    return time, values


def test_one_shot_end_is_the_last_fall_through_half_vdd():
    time = np.array([0, 10, 20, 30, 40]) * NS
    values = np.array([0, 1.8, 1.8, 0.6, 0.0])
    # 0.9 V is three quarters of the way from 1.8 V to 0.6 V
    assert core_tuning.one_shot_end(time, values, 1.8) == pytest.approx(27.5 * NS)


def test_one_shot_still_high_at_the_end_never_ends():
    time, values = pulse(400)
    assert math.isinf(core_tuning.one_shot_end(time, values, 1.8))


def test_one_shot_that_never_fires_fails():
    time = np.arange(0, 100) * NS
    with pytest.raises(StudyError, match="never rises"):
        core_tuning.one_shot_end(time, np.full(100, 0.1), 1.8)


@pytest.mark.parametrize("values, words", [
    (np.array([0.0, 1.8, float("nan"), 0.0]), "not a number"),
    (np.array([0.0, 1.8, 0.0]), "3 samples against 4"),
])
def test_garbled_one_shot_fails(values, words):
    with pytest.raises(StudyError, match=words):
        core_tuning.one_shot_end(np.arange(4) * NS, values, 1.8)


def waveform(fall_ns, stop_ns=320):
    time, values = pulse(fall_ns, stop_ns)
    return measure.Waveform("synthetic", time, {"v(xdut.p)": values})


def test_one_shot_just_inside_the_margin_passes():
    end, reason = core_tuning.one_shot_reason(waveform(259.5), 1.8)
    assert reason is None
    assert end == pytest.approx(259.25 * NS)


def test_one_shot_just_past_the_margin_fails():
    _, reason = core_tuning.one_shot_reason(waveform(260.5), 1.8)
    assert "ends at 260.2 ns, less than 60 ns before the run's end at 320.0 ns" in reason


def test_one_shot_not_ended_is_named():
    end, reason = core_tuning.one_shot_reason(waveform(400), 1.8)
    assert math.isinf(end) and "has not ended" in reason


def test_run_without_the_one_shot_column_fails():
    time = np.arange(10) * NS
    with pytest.raises(measure.MeasureError, match="no column 'v\\(xdut.p\\)'"):
        core_tuning.one_shot_reason(measure.Waveform("synthetic", time, {"v(tankp)": time}), 1.8)


# SPANS
def test_range_is_taken_against_the_centre():
    item = core_tuning.span(line(3, [2340, 2400, 2520]), 3)
    assert (item.fmin, item.fmax, item.centre) == (2340, 2520, 2430)
    assert item.range_pct == pytest.approx(200 * 180 / 4860)
    assert item.margin_mhz == pytest.approx(40)


def test_span_skips_points_with_no_value_and_counts_them():
    points = line(1, [2500, 2550, 2600]) + [point(1, 0.9, None)]
    item = core_tuning.span(points, 1)
    assert (item.fmin, item.fmax, item.missing) == (2500, 2600, 1)


def test_span_of_one_valid_point_fails():
    with pytest.raises(StudyError, match="1 tune points with a value"):
        core_tuning.span([point(2, 0.0, 2500), point(2, 0.3, None)], 2)


@pytest.mark.parametrize("points, words", [
    ([point(0, 0.0, 2500), point(0, 0.3, float("nan"))], "not a number"),
    ([point(0, 0.0, 2500), point(0, 0.0, 2510)], "two points at one VTUNE"),
])
def test_garbled_curve_fails(points, words):
    with pytest.raises(StudyError, match=words):
        core_tuning.span(points, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_range_and_band_margin_pick_in_either_order(order):
    narrow = core_tuning.Span(3, 2390, 2500, 0)     # 4.5 %, margin 10
    wide = core_tuning.Span(2, 2300, 2485, 0)       # 7.7 %, margin 5
    spans = [narrow, wide][::order]
    assert core_tuning.least_range(spans) is narrow
    assert core_tuning.band_margin(spans) is narrow


def test_band_margin_of_no_code_fails():
    with pytest.raises(StudyError, match="no code"):
        core_tuning.band_margin([])
    with pytest.raises(StudyError, match="no code"):
        core_tuning.least_range([])


# INTERPOLATION
def test_at_frequency_interpolates_vtune_and_swing():
    rows = [(0.0, 2340.0, 1.8), (0.3, 2370.0, 1.7), (0.6, 2420.0, 1.5)]
    v_tune, swing = core_tuning.at_frequency(rows, 2400)
    assert v_tune == pytest.approx(0.48)
    assert swing == pytest.approx(1.58)


def test_at_frequency_on_a_tune_point_is_that_point():
    rows = [(0.0, 2340.0, 1.8), (0.3, 2400.0, 1.7), (0.6, 2420.0, 1.5)]
    assert core_tuning.at_frequency(rows, 2400) == pytest.approx((0.3, 1.7))


@pytest.mark.parametrize("target", [2339.9, 2420.1])
def test_at_frequency_just_outside_the_curve_has_none(target):
    rows = [(0.0, 2340.0, 1.8), (0.3, 2370.0, 1.7), (0.6, 2420.0, 1.5)]
    assert core_tuning.at_frequency(rows, target) is None


def test_at_frequency_of_a_curve_crossing_twice_fails():
    rows = [(0.0, 2390.0, 1.8), (0.3, 2410.0, 1.7), (0.6, 2395.0, 1.5)]
    with pytest.raises(StudyError, match="crosses 2400 MHz at VTUNE 0.150, 0.500"):
        core_tuning.at_frequency(rows, 2400)


# BAND CODE
def test_band_code_needs_both_edges():
    points = line(3, [2340, 2400, 2479.9]) + line(2, [2400.1, 2450, 2560])
    band = core_tuning.band_code(points)
    assert band.code is None and band.holders == ()
    assert band.v_tune == {"2400": None, "2480": None}


def test_band_edges_exactly_on_the_curve_hold():
    band = core_tuning.band_code(line(3, [2400, 2440, 2480]))
    assert band.code == 3
    assert band.v_tune == pytest.approx({"2400": 0.0, "2480": 0.6})


@pytest.mark.parametrize("swings, chosen", [((1.40, 1.30), 2), ((1.30, 1.40), 3)])
def test_band_code_takes_the_least_swing_at_2400(swings, chosen):
    points = (line(3, [2350, 2450, 2550], [swings[0]] * 3)
              + line(2, [2380, 2420, 2500], [swings[1]] * 3))
    band = core_tuning.band_code(points)
    assert band.code == chosen
    assert sorted(code for code, _ in band.holders) == [2, 3]
    assert band.swing_vpp == pytest.approx(min(swings))


def test_band_code_vtune_comes_from_its_own_curve():
    points = line(3, [2350, 2450, 2550], [1.5, 1.4, 1.3]) + line(2, [2380, 2420, 2500], [1.6] * 3)
    band = core_tuning.band_code(points)
    assert band.code == 3
    assert band.v_tune["2400"] == pytest.approx(0.15)
    assert band.v_tune["2480"] == pytest.approx(0.39)
    assert band.swing_vpp == pytest.approx(1.45)


# THE FILE THAT THE OTHER STUDIES READ
def test_reads_the_tuning_case():
    data = core_tuning.read_json(TUNING)
    record = data["corners"]["tt_27C_1v80"]
    assert record["band_code"] == 3
    band = core_tuning.band_code(record["points"])
    assert band.code == 3
    assert band.v_tune == pytest.approx({"2400": 0.6, "2480": 1.4})


def test_corner_record_keeps_the_stable_keys():
    corner = core_bench.corner("tt")
    results = [core_tuning.Result(core_bench.Point(corner, 3, v, 0.7e-3, 320e-9), f, 1.5, 2.1)
               for v, f in ((0.0, 2340.0), (0.9, 2440.0), (1.8, 2530.0))]
    results.append(core_tuning.Result(core_bench.Point(corner, 2, 0.0, 0.7e-3, 320e-9), reason="decays"))
    record, spans, band = core_tuning.corner_record(corner, results)
    assert {"points", "band_code", "v_tune"} <= set(record)
    assert record["band_code"] == 3 and band.code == 3
    assert record["v_tune"]["2400"] == pytest.approx(0.54)
    assert record["points"][-1] == {"code": 2, "v_tune": 0.0, "frequency_mhz": None, "swing_vpp": None,
                                    "reason": "decays"}
    assert [item.code for item in spans] == [3]


def garble(tmp_path, edit):
    data = json.loads(TUNING.read_text())
    edit(data)
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(data))
    return path


def drop(key):
    return lambda data: data["corners"]["tt_27C_1v80"].pop(key)


@pytest.mark.parametrize("edit, words", [
    (drop("band_code"), "lacks points, band_code or v_tune"),
    (drop("v_tune"), "lacks points"),
    (lambda data: data.pop("corners"), "no corners"),
    (lambda data: data["corners"]["tt_27C_1v80"].update(band_code=4), "band code 4"),
    (lambda data: data["corners"]["tt_27C_1v80"]["v_tune"].pop("2480"), "no VTUNE for 2480 MHz"),
    (lambda data: data["corners"]["tt_27C_1v80"]["v_tune"].update({"2400": "0.6"}), "no VTUNE for 2400 MHz"),
    (lambda data: data["corners"]["tt_27C_1v80"]["points"][0].pop("reason"), "a point without"),
    (lambda data: data["corners"]["tt_27C_1v80"]["points"][0].update(reason="late"), "both a value and a reason"),
    (lambda data: data["corners"]["tt_27C_1v80"]["points"][3].update(reason=None), "or neither"),
])
def test_garbled_tuning_file_fails(tmp_path, edit, words):
    with pytest.raises(StudyError, match=words):
        core_tuning.read_json(garble(tmp_path, edit))


def test_tuning_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "tuning.json"
    path.write_text(TUNING.read_text()[:-40])
    with pytest.raises(StudyError, match="not JSON"):
        core_tuning.read_json(path)


def test_missing_tuning_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        core_tuning.read_json(tmp_path / "tuning.json")


# RUN FOLDERS
def test_jobs_cover_every_code_tune_point_and_corner(tmp_path):
    jobs = core_tuning.jobs(tmp_path, ["tt", "ss", "ff"], core_bench.CORE_NETLIST, False)
    extracted = [job for job in jobs if job[2] == "extracted"]
    assert len(extracted) == 3 * 4 * 7
    assert len({job[0] for job in jobs}) == len(jobs)
    ss = [job[1] for job in extracted if job[1].corner.process == "ss"]
    assert sorted({point.v_tune for point in ss}) == pytest.approx(core_tuning.tune_voltages(1.62))
    assert {point.t_stop for point in ss} == {360e-9}
    assert [job[1].v_tune for job in jobs if job[2] == "schematic"] == [0.0, 1.8]


def test_reuse_needs_the_same_point_and_core(tmp_path):
    corner = core_bench.corner("tt")
    point = core_bench.Point(corner, 3, 0.9, 0.7e-3, 320e-9)
    core = tmp_path / "core.spice"
    core.write_text(".subckt vco_core\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "params.spice").write_text(point.params())
    (folder / "core.spice").write_text(core.read_text())
    assert not core_tuning.reusable(folder, point, core)
    (folder / "wave.txt").write_text("time v(tankp)\n0 0\n")
    assert core_tuning.reusable(folder, point, core, "schematic")
    assert not core_tuning.reusable(folder, point, core, "extracted")
    assert not core_tuning.reusable(folder, core_bench.Point(corner, 3, 1.2, 0.7e-3, 320e-9), core, "schematic")
    (folder / "core.spice").write_text(".subckt vco_core\n* changed\n.ends\n")
    assert not core_tuning.reusable(folder, point, core, "schematic")


def test_reuse_of_the_extracted_view_needs_the_same_varactor(tmp_path, monkeypatch):
    corner = core_bench.corner("tt")
    point = core_bench.Point(corner, 3, 0.9, 0.7e-3, 320e-9)
    varactor = tmp_path / "varactor_u2048.spice"
    varactor.write_text(".subckt varactor_u2048 VP VN W B\n.ends\n")
    monkeypatch.setitem(core_bench.VARACTOR_VIEWS, "extracted", varactor)
    core = tmp_path / "core.spice"
    core.write_text(".subckt vco_core\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, text in (("params.spice", point.params()), ("core.spice", core.read_text()),
                       ("wave.txt", "time v(tankp)\n0 0\n"), ("varactor.spice", varactor.read_text())):
        (folder / name).write_text(text)
    assert core_tuning.reusable(folder, point, core, "extracted")
    (folder / "varactor.spice").write_text(".subckt varactor_u2048 VP VN W B\n* older\n.ends\n")
    assert not core_tuning.reusable(folder, point, core, "extracted")


def test_time_step_is_a_parameter_of_the_point():
    corner = core_bench.corner("tt")
    assert "t_step=3.5e-12" in core_bench.Point(corner, 0, 0.0, 0.7e-3, 320e-9, t_step=3.5e-12).params()
    assert "t_step=5e-12" in core_bench.Point(corner, 0, 0.0, 0.7e-3, 320e-9).params()
    for step in (0.0, 400e-9):
        with pytest.raises(ac.SimulationError, match="time step"):
            core_bench.Point(corner, 0, 0.0, 0.7e-3, 320e-9, t_step=step).params()


# RUN RECORD
def results(reused):
    corner = core_bench.corner("tt")
    point = core_bench.Point(corner, 3, 0.0, 0.7e-3, 320e-9)
    return [core_tuning.Result(point, 2400.0, 1.5, 2.1, seconds=60.0, reused=flag) for flag in reused]


def previous(tmp_path, text=None):
    path = tmp_path / "tuning.json"
    path.write_text(text if text is not None else json.dumps(
        {"run": {"date": "2026-01-02", "workers": 3, "wall_s": 1800.0, "simulated": 2}}))
    return path


def test_a_rewrite_from_reused_runs_keeps_the_first_run_figures(tmp_path):
    record = core_tuning.run_record(results([True, True]), 5.0, 1, previous(tmp_path))
    assert (record["date"], record["wall_s"], record["workers"], record["simulated"]) == ("2026-01-02", 1800.0, 3, 2)
    assert record["run_s"] == 120.0 and "rewritten" in record
    assert "written again from the runs' folders" in core_tuning.run_line("make x", record, "build/x")


def test_a_run_that_simulated_anything_keeps_its_own_figures(tmp_path):
    record = core_tuning.run_record(results([True, False]), 5.0, 1, previous(tmp_path))
    assert (record["wall_s"], record["simulated"]) == (5.0, 1) and "rewritten" not in record


@pytest.mark.parametrize("text", ["{", json.dumps({"run": {"date": "2026-01-02"}}), json.dumps([1])])
def test_a_garbled_earlier_record_is_not_carried(tmp_path, text):
    record = core_tuning.run_record(results([True]), 5.0, 1, previous(tmp_path, text))
    assert record["wall_s"] == 5.0 and "rewritten" not in record
