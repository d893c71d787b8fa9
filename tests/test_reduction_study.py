from pathlib import Path

import pytest

from nemo_tiles import ac
from nemo_tiles.studies import reduction

ACCT = """Transient timepoints = 2008
Accepted timepoints = 2008
Transient analysis time = 37.308
"""


def _timing(cell, name, seconds=1.0, points=2000, failure=""):
    return reduction.Timing(cell, name, Path(f"{name}.spice"), 10, 2, reduction.STEPS, points, seconds, failure)


# STATISTICS
def test_statistics_of_a_run():
    assert ac.transient_statistics(ACCT, 2000, "log") == (2008, pytest.approx(37.308))


@pytest.mark.parametrize("text, words", [
    ("Transient analysis time = 37.308\n", "no transient statistics"),
    ("Transient timepoints = 2008\n", "no transient statistics"),
    (ACCT.replace("2008\nAccepted", "20x8\nAccepted"), "unreadable"),
    (ACCT.replace("37.308", "3.7.308"), "unreadable"),
    (ACCT.replace("37.308", "0"), "analysis time of 0"),
])
def test_missing_or_garbled_statistics_fail(text, words):
    with pytest.raises(ac.StatisticsError, match=words):
        ac.transient_statistics(text, 2000, "log")


@pytest.mark.parametrize("points, ok", [(2000, True), (1999, False)])
def test_time_points_just_under_the_steps_fail(points, ok):
    text = ACCT.replace("timepoints = 2008", f"timepoints = {points}")
    if ok:
        assert ac.transient_statistics(text, 2000, "log")[0] == points
    else:
        with pytest.raises(ac.StatisticsError, match="under the 2000"):
            ac.transient_statistics(text, 2000, "log")


# DECKS
@pytest.mark.parametrize("case", [reduction.MIM, *reduction.VARACTORS])
def test_every_deck_asks_for_klu_and_the_fixed_step(case, monkeypatch, tmp_path):
    monkeypatch.setattr(reduction.ac, "library", lambda corner: tmp_path / "sky130.lib.spice")
    text = reduction.deck(case, tmp_path / "cell.spice", reduction.STEPS)
    assert ".options klu acct" in text
    assert ".tran 5p 10n 0 5p" in text


# REPORT
def test_report_gives_each_cell_its_ratio():
    text = reduction.report([_timing("a", "full", 10.0), _timing("a", "reduced", 0.1),
                             _timing("b", "full", 4.0), _timing("b", "reduced", 0.2)])
    assert "| a | full | 2 | 10 | 2000 | 2000 | 10.000 | 5.000 |" in text
    assert "100 times faster" in text and "20 times faster" in text
    assert "KLU" in text


def test_report_names_a_failed_run_and_gives_it_no_figure():
    text = reduction.report([_timing("a", "full", failure="timestep too small, initial timepoint"),
                             _timing("a", "reduced", 0.1)])
    assert "| failed | failed | none |" in text
    assert "gave no figure" in text and "times faster" not in text


def test_report_without_a_cells_pair_fails():
    with pytest.raises(reduction.StudyError, match="1 timings of a"):
        reduction.report([_timing("a", "full")])


def test_failed_timing_has_no_time_a_step():
    with pytest.raises(reduction.StudyError, match="no time a step"):
        _ = _timing("a", "full", failure="timestep too small").ms_per_step
