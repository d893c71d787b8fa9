import math
from dataclasses import asdict

import numpy as np
import pytest

from nemo_tiles import measure
from nemo_tiles.studies import tile_startup

from test_bias_bench import waveform_file

GMIN = ("Note: Starting dynamic gmin stepping\nError: -862.707 out of range for cosh\n    in line b.xdut.xvar.x3.bcg\n\n"
        "Note: Dynamic gmin stepping completed\n")


# NGSPICE'S OUTPUT
def test_an_error_inside_a_completed_gmin_stepping_is_left_behind():
    assert tile_startup.error_line("Circuit: tile\n" + GMIN + "No. of Data Rows : 100\n") is None


def test_an_error_outside_gmin_stepping_fails():
    assert tile_startup.error_line(GMIN + "Error: no such vector v(xbias.w)\n") == "Error: no such vector v(xbias.w)"


def test_a_range_error_of_the_direct_iterations_before_a_completed_stepping_is_left_behind():
    text = "Error: 2.3159e+222, 2 out of range for ^\n    in line b.xbias.xref.xrw2.x0.brbody\n\n" + GMIN
    assert tile_startup.error_line(text) is None


def test_another_error_before_a_completed_stepping_fails():
    text = "Error: unknown subckt: xbias\n\n" + GMIN
    assert tile_startup.error_line(text) == "Error: unknown subckt: xbias"


def test_a_range_error_with_no_stepping_after_it_fails():
    text = "Error: 2.3159e+222, 2 out of range for ^\n    in line b.xbias.xref.xrw2.x0.brbody\n\nNo. of Data Rows : 9\n"
    assert tile_startup.error_line(text) == "Error: 2.3159e+222, 2 out of range for ^"


def test_an_error_in_a_gmin_stepping_that_never_completed_fails():
    text = "Note: Starting dynamic gmin stepping\nError: -862.707 out of range for cosh\n"
    assert tile_startup.error_line(text) == "Error: -862.707 out of range for cosh"


# POINTS
def test_points_run_on_the_bias():
    found = tile_startup.point("ff_n40C_1v98_rc_high", 1, 0.3)
    assert (found.corner.res, found.corner.cap, found.corner.temp) == ("high", "high", -40)
    assert found.v_tune == 0.3 and found.i_ref == 0.0 and found.t_step == 4e-12
    assert found.vtune_ohm == 1000.0 and found.params().rstrip().endswith(" r_tune=1000")
    assert found.t_stop == pytest.approx(tile_startup.EDGE_S + 350e-9)
    assert [entry[0] for entry in tile_startup.POINTS[:2]] == ["ff_n40C_1v98_rc_high", "tt_n40C_1v98"]


# FREQUENCY MOVE, AGAINST A HAND CALCULATION
def tank(tmp_path, late_share, end_s=360e-9):
    """A 2.4 GHz differential tank whose frequency steps by late_share at 300 ns (phase kept)."""
    time = np.arange(0, end_s + 1e-15, 2e-12)
    frequency = np.where(time < 300e-9, 2.4e9, 2.4e9 * (1 + late_share))
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    half = 0.3 * np.sin(phase)
    columns = {"v(tankp)": 1.2 + half, "v(tankn)": 1.2 - half}
    return measure.read_waveform(waveform_file(tmp_path / "wave.txt", time, columns))


@pytest.mark.parametrize("share", [0.005, -0.002])
def test_frequency_move_over_the_last_100_ns(tmp_path, share):
    found = tile_startup.frequency_move_pct(tank(tmp_path, share))
    assert found == pytest.approx(100 * share, abs=0.01)


def test_frequency_move_of_a_run_without_oscillation_gives_no_value(tmp_path):
    time = np.arange(0, 360e-9, 2e-12)
    flat = measure.read_waveform(waveform_file(tmp_path / "wave.txt", time, {"v(tankp)": np.full_like(time, 1.2),
                                                                             "v(tankn)": np.full_like(time, 1.2)}))
    assert tile_startup.frequency_move_pct(flat) is None


# REPORT
def result(corner, settle_ns, core_ma, reason=None):
    return tile_startup.Result(corner, 1, 0.99, settle_ns, reason, 2440.0, 1.4, 0.7, core_ma, core_ma or 2.7,
                               0.01, 0.57, 55.5, 0.02, 100.0)


def record(results):
    return {"date": "2026-01-01", "core": "core.spice", "bias": "bias.spice", "workers": 2, "wall_s": 10.0,
            "vtune_ohm": 1000.0,
            "ngspice_s": 200.0, "command": "python -m nemo_tiles.studies.tile_startup",
            "results": [asdict(item) for item in results]}


def test_report_of_points_that_start():
    text = tile_startup.report(record([result("tt_n40C_1v98", 62.4, 1.9)]), "runs")
    assert "| tt_n40C_1v98 | 1 | 0.990 | 62.4 | +237.6 | 2440.0 | 0.010 | 1.400 | 0.700 | 1.900 | 0.5700 | 55.5 | 0.02 |" \
        in text
    assert "- The start-up row holds at 1 of 1 points." in text and "Miss" not in text
    assert "VTUNE through 1000 ohm from its source" in text
    assert "exceeds its row" not in text


def test_report_lists_a_point_without_start_up_and_one_over_the_current_row():
    text = tile_startup.report(record([result("tt_n40C_1v98", 299.9, 2.2),
                                       result("ff_n40C_1v98_rc_high", None, None, reason="no settling")]), "runs")
    assert "- Miss: ff_n40C_1v98_rc_high gives no start-up time, because no settling." in text
    assert "- The start-up row holds at 1 of 2 points." in text
    assert "tt_n40C_1v98 (2.200 mA)" in text and "ff_n40C_1v98_rc_high (2.700 mA)" in text


@pytest.mark.parametrize("vpp, listed", [(0.599, True), (0.6, False)])
def test_report_lists_outputs_under_their_condition(vpp, listed):
    point = result("ss_125C_1v62", 96.8, 1.9)
    point.out_swing_vpp = vpp
    text = tile_startup.report(record([point]), "runs")
    assert ("- Miss: OUTP minus OUTN lies under the tile's output condition of 0.6 Vpp at ss_125C_1v62 (0.599 Vpp)."
            in text) is listed


def test_report_lists_a_start_up_just_past_the_row():
    text = tile_startup.report(record([result("tt_n40C_1v98", 300.1, 1.9)]), "runs")
    assert "- Miss: tt_n40C_1v98 starts in 300.1 ns, over the row." in text


def test_again_fails_on_a_missing_record(tmp_path):
    assert tile_startup.main(["--out", str(tmp_path), "--again"]) == 1


def test_gmin_stepping_is_read_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: tile\n" + GMIN)
    assert tile_startup.gmin_stepped(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: tile\nNo. of Data Rows : 100\n")
    assert not tile_startup.gmin_stepped(tmp_path)


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(tile_startup.StudyError, match="cannot be read"):
        tile_startup.gmin_stepped(tmp_path)
