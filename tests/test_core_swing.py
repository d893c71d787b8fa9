import math
import xml.etree.ElementTree as ElementTree

import pytest

from nemo_tiles.studies import core_bench, core_swing, core_tuning
from nemo_tiles.studies.core_swing import NoValue, StudyError

from conftest import CASES

ANALYSIS = CASES / "core_studies" / "analysis.md"
TUNING = CASES / "core_studies" / "tuning.json"

# Linear at 0.8 Vpp/mA up to 1.5 mA, then 0.2 and 0.1 Vpp/mA.
CURRENTS = [0.5, 1.0, 1.5, 2.0, 2.5]
SWINGS = [0.4, 0.8, 1.2, 1.3, 1.35]


# SATURATION
def test_saturation_interpolates_the_slope_between_segment_middles():
    found = core_swing.saturation(CURRENTS, SWINGS)
    # slope 0.8 at 1.25 mA and 0.2 at 1.75 mA; 0.4 lies two thirds of the way
    assert found.current_ma == pytest.approx(1.25 + 0.5 * 0.4 / 0.6)
    assert found.swing_vpp == pytest.approx(1.2 + (found.current_ma - 1.5) * 0.2)
    assert found.reference_slope == pytest.approx(0.8)
    assert found.slope == pytest.approx(0.2)


def test_saturation_ignores_the_order_of_the_points():
    order = [3, 0, 4, 2, 1]
    found = core_swing.saturation([CURRENTS[i] for i in order], [SWINGS[i] for i in order])
    assert found.current_ma == pytest.approx(1.25 + 0.5 * 0.4 / 0.6)


def test_slope_exactly_at_half_is_not_yet_saturated():
    # slopes 1, 0.5 and 0.125, exact in binary
    found = core_swing.saturation([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 2.5, 2.625])
    assert found.current_ma == pytest.approx(2.5)
    assert found.slope == pytest.approx(0.125)


def test_slope_just_under_half_saturates():
    found = core_swing.saturation([1.0, 2.0, 3.0], [0.8, 1.6, 1.999])
    assert found.current_ma == pytest.approx(1.5 + 1.0 * 0.4 / 0.401)


def test_slope_just_over_half_has_no_saturation():
    with pytest.raises(NoValue, match="stays at or above 0.5"):
        core_swing.saturation([1.0, 2.0, 3.0], [0.8, 1.6, 2.001])


def test_steep_rise_past_the_start_up_threshold_is_not_the_reference():
    # ratios 0.1, 0.3, 0.467, 0.4375 and slopes 0.5, 0.8, 0.35, 0.05
    found = core_swing.saturation([1.0, 2.0, 3.0, 4.0, 5.0], [0.1, 0.6, 1.4, 1.75, 1.8])
    assert found.reference_slope == pytest.approx(1.4 / 3)
    assert found.current_ma == pytest.approx(3.5 + (0.35 - 0.7 / 3) / 0.3)


@pytest.mark.parametrize("swings, reference, current", [
    ([1.0, 1.6, 2.1, 2.2], 1.0, 2.5),       # ratios 1.0, 0.8: the first is the largest
    ([0.5, 1.6, 2.1, 2.2], 0.8, 2.75),      # ratios 0.5, 0.8: the second is the largest
])
def test_reference_is_the_largest_ratio_in_either_order(swings, reference, current):
    found = core_swing.saturation([1.0, 2.0, 3.0, 4.0], swings)
    assert found.reference_slope == pytest.approx(reference)
    assert found.current_ma == pytest.approx(current)
    assert found.slope == pytest.approx(0.1)


def test_sweep_saturated_from_its_first_segment_has_no_value():
    with pytest.raises(NoValue, match="between the sweep's first two points"):
        core_swing.saturation([1.0, 2.0, 3.0], [1.0, 0.9, 0.95])


@pytest.mark.parametrize("currents, swings, words", [
    ([], [], "0 points"),
    ([1.0, 2.0], [0.5, 1.0], "2 points"),
    ([1.0, 2.0, 3.0], [0.5, 1.0], "3 currents against 2 swings"),
    ([1.0, 2.0, float("nan")], [0.5, 1.0, 1.2], "not a pair of numbers"),
    ([1.0, 2.0, 3.0], [0.5, None, 1.2], "not a pair of numbers"),
    ([1.0, 2.0, 2.0], [0.5, 1.0, 1.2], "two points at one current"),
    ([0.0, 2.0, 3.0], [0.5, 1.0, 1.2], "not positive"),
    ([1.0, 2.0, 3.0], [0.5, -1.0, 1.2], "negative swing"),
])
def test_garbled_sweep_fails(currents, swings, words):
    with pytest.raises(StudyError, match=words):
        core_swing.saturation(currents, swings)


# CURRENT AT 1.2 VPP
def test_current_at_the_swing_row_interpolates():
    assert core_swing.current_at(CURRENTS, SWINGS, 1.0) == pytest.approx(1.25)
    assert core_swing.current_at(CURRENTS, SWINGS, 1.25) == pytest.approx(1.75)


def test_current_at_a_sweep_point_is_that_point():
    assert core_swing.current_at(CURRENTS, SWINGS, 1.2) == pytest.approx(1.5)


def test_current_at_takes_the_first_rise_through_the_target():
    assert core_swing.current_at([1, 2, 3, 4], [0.5, 1.3, 1.1, 1.4], 1.2) == pytest.approx(1 + 0.7 / 0.8)


def test_swing_just_short_of_the_target_has_no_current():
    with pytest.raises(NoValue, match="stays under 1.2 Vpp up to 2.500 mA"):
        core_swing.current_at(CURRENTS, [0.4, 0.8, 1.0, 1.1, 1.1999])


def test_swing_already_over_the_target_has_no_current():
    with pytest.raises(NoValue, match="already 1.200 Vpp"):
        core_swing.current_at(CURRENTS, [1.2, 1.3, 1.4, 1.5, 1.6])


def test_current_at_of_garbled_sweep_fails():
    with pytest.raises(StudyError, match="1 points"):
        core_swing.current_at([1.0], [1.0])
    with pytest.raises(StudyError, match="not a pair"):
        core_swing.current_at([1.0, "2"], [1.0, 1.3])


def test_limited_swing_is_twice_four_over_pi_i_r():
    assert core_swing.limited_swing(2.0, 250.0) == pytest.approx(2 * 4 / math.pi * 2e-3 * 250)
    assert core_swing.limited_swing(1.0, 100.0) == pytest.approx(0.2546, abs=1e-4)


# SECANT
ROWS = [(0.9, 2360.0, 1.7), (1.2, 2390.0, 1.6), (1.5, 2450.0, 1.4), (1.8, 2530.0, 1.3)]


def test_secant_from_above_goes_through_the_nearest_point_below():
    # check at 1.3 V read 2410 MHz; nearest point under 2400 is 1.2 V at 2390 MHz
    assert core_swing.secant(1.3, 2410.0, ROWS) == pytest.approx(1.25)


def test_secant_from_below_goes_through_the_nearest_point_above():
    assert core_swing.secant(1.3, 2395.0, ROWS) == pytest.approx(1.3 + 5 * 0.2 / 55)


def test_secant_stays_inside_zero_to_vdd():
    rows = [(1.5, 2390.0, 1.5), (1.62, 2395.0, 1.4)]
    assert core_swing.secant(1.2, 2380.0, [(0.9, 2300.0, 1.8), (1.62, 2450.0, 1.4)], vdd=1.62) <= 1.62
    with pytest.raises(StudyError, match="other side"):
        core_swing.secant(1.6, 2380.0, rows, vdd=1.62)


def test_band_point_reads_the_tuning_file():
    tuning = core_tuning.read_json(TUNING)
    code, v_tune, rows = core_swing.band_point(tuning, core_bench.corner("tt"))
    assert (code, v_tune) == (3, pytest.approx(0.6))
    assert len(rows) == 7 and rows[2][1] == pytest.approx(2400)


def test_band_point_of_a_missing_corner_or_code_fails():
    tuning = core_tuning.read_json(TUNING)
    with pytest.raises(StudyError, match="no corner ss_125C_1v62"):
        core_swing.band_point(tuning, core_bench.corner("ss"))
    tuning["corners"]["tt_27C_1v80"]["band_code"] = None
    with pytest.raises(StudyError, match="no code for the band"):
        core_swing.band_point(tuning, core_bench.corner("tt"))


# LEDGER
def test_ledger_gives_the_tank_at_2400_mhz():
    assert core_swing.ledger_tank(ANALYSIS.read_text()) == {
        "tt_27C_1v80": pytest.approx(223.7), "ss_125C_1v62": pytest.approx(214.9),
        "ff_n40C_1v98": pytest.approx(210.3)}


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("Tank at 2400 / 2480 MHz (ohm)", "Tank (ohm)"), "no table"),
    (lambda text: text.replace("214.9 / 280.1", "214.9"), "'214.9' at ss_125C_1v62 is not two resistances"),
    (lambda text: text.replace("| 2.192 |", "|"), "holds 3 cells, not 4"),
    (lambda text: text.split("|---|")[0] + "|---|---|---|---|\n", "holds no corner"),
    (lambda text: "", "no table"),
])
def test_garbled_ledger_fails(edit, words):
    with pytest.raises(StudyError, match=words):
        core_swing.ledger_tank(edit(ANALYSIS.read_text()))


# PLOT
def setups():
    found = {}
    for process, scale in (("tt", 1.0), ("ss", 0.9)):
        corner = core_bench.corner(process)
        sweep = [core_tuning.Result(core_bench.Point(corner, 3, 1.2, current / 3e3, 320e-9), 2400.0,
                                    scale * swing, current) for current, swing in zip(CURRENTS, SWINGS)]
        sweep.append(core_tuning.Result(core_bench.Point(corner, 3, 1.2, 1e-3, 320e-9), reason="decays"))
        found[corner.name] = {"corner": corner, "code": 3, "sweep": sweep}
    return found


def test_plot_is_svg_with_a_polyline_per_corner():
    root = ElementTree.fromstring(core_swing.svg(setups()))
    space = "{http://www.w3.org/2000/svg}"
    lines = root.findall(f"{space}polyline")
    assert len(lines) == 2
    assert all(len(line.get("points").split()) == len(CURRENTS) for line in lines)
    assert len(root.findall(f"{space}circle")) == 2 * len(CURRENTS)


def test_plot_of_no_value_fails():
    empty = setups()
    for setup in empty.values():
        setup["sweep"] = [result for result in setup["sweep"] if not result.valid]
    with pytest.raises(StudyError, match="no corner has a point"):
        core_swing.svg(empty)


def test_figures_skip_points_with_no_value():
    found = core_swing.figures(setups()["tt_27C_1v80"])
    assert found["saturation"].current_ma == pytest.approx(1.25 + 0.5 * 0.4 / 0.6)
    assert found["at_limit"] == pytest.approx(1.5)
