import pytest

from nemo_tiles.analysis import cost
from nemo_tiles.analysis.cost import CostError

from conftest import ROOT

REDUCED = ROOT / "build" / "reduced"


def test_run_steps_hold_eighty_points_a_period():
    # 340 ns at 80 points a period of 2.44 GHz
    assert cost.step_s() == pytest.approx(5.1229e-12, rel=1e-4)
    assert cost.run_steps() == 66368


def test_scale_at_one_point():
    # 2000 steps in 2 s is 1 ms a step, so 66,368 steps take 66.4 core-seconds
    estimate = cost.scale(31, 2550, 2000, 2.0)
    assert estimate.ms_per_step == pytest.approx(1.0)
    assert estimate.core_seconds == pytest.approx(66.368)
    assert estimate.margin == pytest.approx(90 / 66.368)


@pytest.mark.parametrize("seconds, ok", [(90 / 66368 * 2000 * 0.99, True), (90 / 66368 * 2000 * 1.01, False)])
def test_budget_just_inside_and_past(seconds, ok):
    assert (cost.scale(31, 2550, 2000, seconds).margin >= 1) is ok


@pytest.mark.parametrize("points, seconds", [(0, 1.0), (2000, 0.0), (2000, -1.0)])
def test_no_timing_fails(points, seconds):
    with pytest.raises(CostError, match="no timing"):
        cost.scale(31, 2550, points, seconds)


def test_slice_counts_merged_instances_once():
    text = cost.deck(cost.Slice(), REDUCED)
    instances, units = cost.count(text, REDUCED, cost.Slice())
    assert instances == 6 + 5 + 2 * 10
    assert units > 2080


def test_missing_reduced_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="varactor_u2048"):
        cost.count(cost.deck(cost.Slice(), tmp_path), tmp_path, cost.Slice())


def test_timed_slice(tmp_path):
    estimate = cost.estimate(tmp_path / "slice", REDUCED)
    assert estimate.steps >= cost.SLICE_STEPS
    assert estimate.core_seconds > 0
