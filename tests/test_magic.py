import os
import subprocess
import sys

import pytest

from nemo_tiles import kit, magic
from nemo_tiles.primitives.catalog import PAIRS

from conftest import ROOT, real_magic, shim_path

REQUEST = magic.Request.make("sky130_fd_pr__nfet_01v8", w=2.0, l=0.15, nf=6, guard=0)


def _build(out, env):
    return subprocess.run([sys.executable, "-m", "nemo_tiles.build", "--out", str(out), PAIRS[0].name, PAIRS[3].name],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_warm_cache_starts_magic_zero_times(tmp_path):
    count = tmp_path / "starts"
    env = dict(os.environ, PATH=shim_path(tmp_path, "counting.sh"), MAGIC_COUNT_FILE=str(count),
               MAGIC_REAL=real_magic())
    first = _build(tmp_path / "out", env)
    assert first.returncode == 0, first.stderr
    assert count.read_text().count("start") == 1    # one batch for both cells
    second = _build(tmp_path / "out", env)
    assert second.returncode == 0, second.stderr
    assert count.read_text().count("start") == 1
    assert (tmp_path / "out" / "gds" / f"{PAIRS[3].name}.gds").is_file()


def test_one_magic_run_draws_a_batch(tmp_path, monkeypatch):
    count = tmp_path / "starts"
    monkeypatch.setenv("MAGIC_REAL", real_magic())
    monkeypatch.setenv("MAGIC_COUNT_FILE", str(count))
    monkeypatch.setenv("PATH", shim_path(tmp_path, "counting.sh"))
    other = magic.Request.make("sky130_fd_pr__pfet_01v8", w=2.0, l=0.15, nf=6, guard=0)
    views = magic.draw(kit.load(), [REQUEST, other, REQUEST], tmp_path / "devices")
    assert count.read_text().count("start") == 1
    assert len(views) == 2
    assert all(view.gds.is_file() for view in views.values())


def test_failing_magic_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", shim_path(tmp_path, "fails.sh"))
    with pytest.raises(magic.MagicError, match="not drawn"):
        magic.draw(kit.load(), [REQUEST], tmp_path / "devices")
    assert not any((tmp_path / "devices").glob("*/view.json"))


def test_magic_without_gds_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", shim_path(tmp_path, "no_gds.sh"))
    with pytest.raises(magic.MagicError, match="no GDS written"):
        magic.draw(kit.load(), [REQUEST], tmp_path / "devices")


def test_generator_error_is_reported(tmp_path):
    bad = magic.Request.make("sky130_fd_pr__nfet_01v8", w=2.0, l=0.15, nf="x", guard=0)
    with pytest.raises(magic.MagicError, match="generator failed"):
        magic.draw(kit.load(), [bad], tmp_path / "devices")


def test_terminals_come_from_extraction(tmp_path):
    view = magic.draw(kit.load(), [REQUEST], ROOT / "build" / "devices")[REQUEST]
    assert len(view.devices) == 6
    _, shapes = magic.terminal_shapes(view)
    gates = [shapes[device["gate"]] for device in view.devices]
    strips = {name for device in view.devices for name in device["terminals"]}
    assert len(strips) == 7
    assert all(len(pads) == 1 for pads in gates)    # alternate pads at l = 0.15
    assert all(len(shapes[name]) == 1 for name in strips)


def test_garbled_extraction_fails(tmp_path):
    path = tmp_path / "broken.ext"
    path.write_text("tech sky130A\nnode \"a\" 0 0 1 1 ndif\n")
    with pytest.raises(magic.MagicError, match="scale"):
        magic.parse_ext(path)
    path.write_text("scale 1000 1 500000\nnode \"a\" 0 0 1 1 ndif\n")
    with pytest.raises(magic.MagicError, match="no device"):
        magic.parse_ext(path)
