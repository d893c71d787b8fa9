import pytest

from nemo_tiles import extract, reduce, wiring
from nemo_tiles.primitives import varactor
from nemo_tiles.studies import varactor_wiring as study

MAGIC = """* a "c" netlist
.subckt cell VP VN W B
X0 VP W B sky130_fd_pr__cap_var_lvt w=1 l=0.18
C0 VN W 5f
C1 VP W 5f
C2 VN VP 4f
C3 VP VN 1f
C4 VN B 2f
C5 VP B 2f
C6 W B 16f
.ends
"""


def _write(tmp_path, text):
    path = tmp_path / "magic.spice"
    path.write_text(text)
    return path


def _points(values):
    return [study.Point(-0.9 + 0.9 * index, c_ff, 10.0) for index, c_ff in enumerate(values)]


# MAGIC'S COUPLINGS
def test_couplings_sum_each_pair_of_ports(tmp_path):
    found = study.couplings(_write(tmp_path, MAGIC))
    assert found[("VP", "VN")] == pytest.approx(5e-15)
    assert found[("W", "B")] == pytest.approx(16e-15)


def test_fixed_capacitance_by_hand(tmp_path):
    # 5 fF across, a quarter of 5 + 5 fF to W and of 2 + 2 fF to B
    found = study.couplings(_write(tmp_path, MAGIC))
    assert study.fixed_capacitance(found) == pytest.approx((5 + 2.5 + 1) * 1e-15)


@pytest.mark.parametrize("old, new, words", [
    ("C6 W B 16f", "C6 W a_1_2# 16f", "not two ports"),
    ("C6 W B 16f", "C6 W B 16f\nR0 W B 3", "resistors"),
    ("C6 W B 16f", "C6 W B x16f", "x16f"),
    (".subckt cell VP VN W B", ".subckt cell VP VN W", "ports"),
])
def test_garbled_magic_netlist_fails(tmp_path, old, new, words):
    with pytest.raises((study.StudyError, reduce.ReductionError), match=words):
        study.couplings(_write(tmp_path, MAGIC.replace(old, new)))


def test_missing_magic_netlist_fails(tmp_path):
    with pytest.raises(reduce.ReductionError, match="no such file"):
        study.couplings(tmp_path / "none.spice")


# SWEEP
def test_sweep_rows_are_read():
    points = study.parse("x\ncv_point -0.900000 1.5 20\ncv_point 0.9 3.0 40\n", "log", 2)
    assert points == [study.Point(-0.9, 1.5, 20.0), study.Point(0.9, 3.0, 40.0)]


@pytest.mark.parametrize("text, words", [
    ("", "no cv_point"),
    ("cv_point -0.9 1.5\n", "needs the bias"),
    ("cv_point -0.9 1x5 20\n", "not a number"),
    ("cv_point -0.9 nan 20\n", "finite and positive"),
    ("cv_point -0.9 1.5 -20\n", "finite and positive"),
])
def test_missing_or_garbled_sweep_fails(text, words):
    with pytest.raises(study.StudyError, match=words):
        study.parse(text, "log")


def test_short_sweep_fails():
    with pytest.raises(study.StudyError, match="1 cv_point rows, not 73"):
        study.parse("cv_point -0.9 1.5 20\n", "log", len(study.biases()))


def test_sweep_must_span_the_bias_range():
    study.check_sweep(_points([1.0, 2.0, 3.0]), "sweep")
    with pytest.raises(study.StudyError, match="runs from"):
        study.check_sweep(_points([1.0, 2.0]), "sweep")


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_picks_in_either_order(values):
    picks = study.pick(_points(values), "sweep")
    assert (picks["cmin"].c_ff, picks["cmid"].c_ff, picks["cmax"].c_ff) == (1.0, 2.0, 3.0)


def test_pick_too_far_from_the_middle_fails():
    with pytest.raises(study.StudyError, match="too coarse"):
        study.pick(_points([1.0, 1.1, 3.0]), "sweep")


def test_flat_sweep_fails():
    with pytest.raises(study.StudyError, match="no tuning range"):
        study.pick(_points([2.0, 2.0, 2.0]), "sweep")


# MAGIC'S COUPLINGS AGAINST THE AC RUN
def test_fixed_capacitance_matches_the_extracted_netlist_at_cmin(tmp_path):
    # At -0.9 V the extracted netlist must exceed the schematic by the couplings combined by
    # hand. 5 % catches a factor of 2 on the W or B share as well as on VP-VN.
    paths = study.build_arrays([1.0], tmp_path)[study.cell_name(1.0)]
    cell = study.cell_name(1.0)
    magic_c = extract.extract(paths["gds"], cell, tmp_path / "extract", "c", varactor.PORTS)
    full = wiring.full(paths["wiring"], magic_c, tmp_path / "full.spice")
    model = study.run(paths["spice"], cell, tmp_path / "model", [-0.9])[0]
    extracted = study.run(full, cell, tmp_path / "extracted", [-0.9])[0]
    hand = study.fixed_capacitance(study.couplings(magic_c)) * 1e15
    assert extracted.c_ff - model.c_ff == pytest.approx(hand, rel=0.05)
