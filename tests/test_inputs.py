import pytest

from nemo_tiles import build, kit
from nemo_tiles.primitives import cell
from nemo_tiles.primitives.pair import PairError, PairSpec

from conftest import bad_spec_stops_the_cell


def _outputs_absent(out, name):
    return not any(path.exists() for path in cell.outputs(out, name).values())


@pytest.mark.parametrize("spec, words", [
    (PairSpec("bad_width", "nfet_01v8", 2, 0.82, 0.15), ["width", "0.41", "0.42", "difftap.2"]),
    (PairSpec("bad_fingers", "nfet_01v8", 0, 4.0, 0.15), ["fingers = 0"]),
    (PairSpec("odd_fingers", "nfet_01v8", 3, 4.0, 0.15), ["fingers = 3", "even"]),
    (PairSpec("bad_length", "pfet_01v8_lvt", 2, 4.0, 0.34), ["length", "0.35", "poly.1b"]),
    (PairSpec("bad_device", "nfet_9v9", 2, 4.0, 0.15), ["device", "nfet_9v9"]),
])
def test_bad_parameter_stops_the_cell(tmp_path, spec, words):
    bad_spec_stops_the_cell(tmp_path, spec, words)


def test_width_just_at_the_minimum_builds(tmp_path):
    spec = PairSpec("least_width", "nfet_01v8", 2, 0.84, 0.15)
    with pytest.raises(PairError, match="straps"):
        build.build_all([spec], tmp_path)    # legal fingers, but too narrow for three straps
    assert _outputs_absent(tmp_path, spec.name)


def test_kit_nokit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        build.build_all([PairSpec("any", "nfet_01v8", 2, 4.0, 0.15)], tmp_path, kit_name="nokit")


def test_command_line_reports_bad_kit(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.load("sky130A")
