import subprocess

import pytest

from nemo_tiles import kit

from conftest import CASES, real_magic

CASE = CASES / "magic_rc_crash"
TIMEOUT_S = 300
SEGFAULT = -11


def _run(folder, script):
    command = [real_magic(), "-dnull", "-noconsole", "-rcfile", str(kit.load().magicrc), script]
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic: no answer to {script} in {TIMEOUT_S} s")


def _extract(folder, labels=None):
    """Draw the case into folder, with labels in place of its own if given, and run signoff's
    extraction on it. Returns Magic's result and the count of resistors in the netlist."""
    folder.mkdir()
    settings = f"set labels {{{' '.join(labels)}}}\n" if labels is not None else ""
    (folder / "draw.tcl").write_text(f"{settings}source {{{CASE / 'case.tcl'}}}\n")
    (folder / "extract.tcl").write_text((CASE / "extract.tcl").read_text())

    drawn = _run(folder, "draw.tcl")
    if drawn.returncode != 0 or not (folder / "flat.gds").is_file():
        pytest.fail(f"magic: the case was not drawn (exit {drawn.returncode})\n{drawn.stdout}{drawn.stderr}")

    result = _run(folder, "extract.tcl")
    if result.returncode not in (0, SEGFAULT):
        pytest.fail(f"magic: extraction exit {result.returncode}\n{result.stdout}{result.stderr}")
    netlist = folder / "out.spice"
    resistors = 0
    if netlist.is_file():
        resistors = sum(1 for line in netlist.read_text().splitlines() if line.startswith("R"))
    return result, resistors


# Only an assertion counts as the expected failure, so a missing tool or a failed drawing is
# reported as a failure.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Magic 8.3.629 exits on signal 11 in extresist all when the p-tap that is the "
                          "substrate terminal of a cap_var_lvt carries a port label (B): "
                          "ResFixUpConnections reads the substrate terminal past the end of the "
                          "varactor's three-terminal list")
def test_varactor_with_labelled_tap_extracts_resistance(tmp_path):
    result, resistors = _extract(tmp_path / "run")
    assert result.returncode == 0, f"magic exit {result.returncode} in extresist"
    assert resistors > 0


def test_varactor_without_tap_label_extracts_resistance(tmp_path):
    result, resistors = _extract(tmp_path / "run", labels=["VP", "W"])
    assert result.returncode == 0, f"magic exit {result.returncode}\n{result.stdout}{result.stderr}"
    assert resistors > 0
