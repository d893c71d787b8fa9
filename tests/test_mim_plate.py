import math
import os
import subprocess
from pathlib import Path

import pytest

from nemo_tiles.capacitance import FigureError
from nemo_tiles.studies import mim_plate

NGSPICE_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "ngspice"
TT = mim_plate.Corner("tt_27C_1v80", "tt", 1.8, 27)
FINGER_DECK = """finger: drain capacitance of one off switch finger by AC and by transient
.include "corner.spice"
Xs d 0 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15
Vd d 0 dc 0 ac 1 sin(0 10m 250meg)
.control
ac lin 1 250e6 250e6
let c = 1e15 * imag(-i(vd)) / (2 * pi * 250e6)
echo "ac_ff = $&c"
tran 0.01n 8n 0 0.01n
meas tran ipp pp i(vd) from=4n to=8n
let c = 1e15 * ipp / (0.02 * 2 * pi * 250e6)
echo "tran_ff = $&c"
.endc
.end
"""


def _result(before, ac):
    capacitance = dict.fromkeys(mim_plate.POINTS, before)
    plate = dict.fromkeys(capacitance, 0.0)
    return mim_plate.Result(TT, plate, capacitance, ac)


# HAND FIGURES
def test_probe_capacitance_of_one_picofarad():
    current = 2 * 0.01 * 2 * math.pi * 250e6 * 1e-12
    assert mim_plate.probe_capacitance(current) == pytest.approx(1e-12)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_no_probe_current_fails(current):
    with pytest.raises(mim_plate.StudyError):
        mim_plate.probe_capacitance(current)


def test_falling_capacitance_raises_the_frequency():
    assert mim_plate.frequency_shift(-95e-15) == pytest.approx(95e-15 / (4 * 2.78e-12))
    assert mim_plate.frequency_shift(95e-15) < 0


# AGREEMENT WITH THE AC ANALYSIS
@pytest.mark.parametrize("first, second", [(1.199, 1.0), (1.0, 1.199)])
def test_agreement_just_inside_passes_in_either_order(first, second):
    assert mim_plate.ac_check(_result(first * 1e-13, second * 1e-13))[0]


@pytest.mark.parametrize("first, second", [(1.201, 1.0), (1.0, 1.201), (2.0, 1.0), (1.0, 2.0)])
def test_agreement_just_outside_fails_in_either_order(first, second):
    assert not mim_plate.ac_check(_result(first * 1e-13, second * 1e-13))[0]


def test_report_marks_a_corner_outside_the_agreement():
    text = mim_plate.report([_result(2e-13, 1e-13)])
    assert "OUTSIDE" in text


# BAD INPUT
def test_missing_figure_fails():
    with pytest.raises(mim_plate.StudyError, match="ipp_end_a"):
        mim_plate.figures_of("c_ac_ff = 400\nipp_before_a = 1e-5\n", ("c_ac_ff", "ipp_end_a"), "tt")


def test_garbled_figure_fails():
    with pytest.raises(FigureError):
        mim_plate.figures_of("c_ac_ff = 4x0\n", ("c_ac_ff",), "tt")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(mim_plate.StudyError, match="no model file"):
        mim_plate.corner_text(TT, tmp_path)


def test_deck_without_its_tokens_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.end\n")
    monkeypatch.setattr(mim_plate, "DECK", deck)
    with pytest.raises(mim_plate.StudyError, match="@STOP@"):
        mim_plate.deck_text()


def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in mim_plate.corners()]
    assert names == ["tt_27C_1v80", "ss_125C_1v62", "ff_n40C_1v98"]


# ONE SHORT RUN AT TT
@pytest.fixture(scope="module")
def short_run(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_plate")
    points = ("before", "wake", "start")
    names = ("c_ac_ff",) + tuple(f"ipp_{point}_a" for point in points) + tuple(f"plate_{point}_v" for point in points)
    figures = mim_plate.run(TT, built[1][mim_plate.CELL]["spice"], folder, NGSPICE_DIR,
                            stop="340n", end_window=("320n", "336n"), names=names)
    result = mim_plate.analyse(TT, figures, points)
    return result


def test_transient_capacitance_agrees_with_the_ac_analysis(short_run):
    good, off = mim_plate.ac_check(short_run)
    assert good, f"transient and AC capacitance differ by {100 * off:.1f} %"


@pytest.mark.xfail(strict=True, reason="miss: ngspice's transient and AC analyses of the off switch "
                   "differ by about 11 % at tt, so the array's two capacitances do not agree within 5 %")
def test_transient_capacitance_agrees_with_the_ac_analysis_within_five_percent(short_run):
    assert mim_plate.ac_check(short_run, tolerance=0.05)[0]


def test_one_switch_finger_differs_between_transient_and_ac(tmp_path):
    folder = tmp_path / "finger"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "corner.spice").write_text(mim_plate.corner_text(TT, NGSPICE_DIR))
    (folder / "finger.spice").write_text(FINGER_DECK)
    result = subprocess.run(["ngspice", "-b", "finger.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    figures = mim_plate.figures_of(result.stdout, ("ac_ff", "tran_ff"), "finger")
    assert 1.08 < figures["tran_ff"] / figures["ac_ff"] < 1.16


def test_plate_follows_the_edge_by_the_capacitive_divider(short_run):
    # At 0 V each unit is the MIM (296 fF from the kit's coefficients) in series with the
    # plate's own capacitance to VSS. The divider from that sets the least jump, because the
    # junction shrinks as the plate rises.
    mim = 296e-15
    series = short_run.capacitance["before"] / 4
    plate = mim * series / (mim - series)
    least = 0.9 * mim / (mim + plate)
    assert least < short_run.plate["wake"] < 0.9
