import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nemo_tiles import build
from nemo_tiles.checks.gds import region
from nemo_tiles.kit import LAYERS
from nemo_tiles.primitives import cell
from nemo_tiles.primitives.catalog import CELLS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every catalogue cell built once into a folder of the session, reusing the project's device cache."""
    out = tmp_path_factory.mktemp("built")
    cache = ROOT / "build" / "devices"
    if cache.is_dir():
        shutil.copytree(cache, out / "devices", ignore=shutil.ignore_patterns("run.*"))
    paths = build.build_all(CELLS, out)
    return out, paths


def real_magic():
    path = shutil.which("magic")
    if path is None:
        pytest.fail("magic is not on PATH; the library cannot draw a device without it")
    return path


def shim_path(tmp_path, script):
    """A PATH whose first folder holds a stand-in for magic, from tests/cases/magic."""
    folder = tmp_path / "shim"
    folder.mkdir(exist_ok=True)
    target = folder / "magic"
    shutil.copy(CASES / "magic" / script, target)
    target.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def layer_region(layout, top, name):
    """Every shape of a kit layer in the top cell and below it."""
    return region(layout, top, name)


def bad_spec_stops_the_cell(tmp_path, spec, words):
    """The build of spec fails with each of words in its message and leaves no view of the cell."""
    stale = cell.outputs(tmp_path, spec.name)["gds"]
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"left from an earlier build")
    with pytest.raises(ValueError) as error:
        build.build_all([spec], tmp_path)
    for word in words:
        assert word in str(error.value)
    assert not any(path.exists() for path in cell.outputs(tmp_path, spec.name).values())


def labels_on_metal(paths, ports):
    """The pin list names exactly ports, and each port has one label on metal of its layer in the top cell."""
    layout, top = read_gds(paths["gds"])
    pins = json.loads(paths["pins"].read_text())["pins"]
    assert sorted(pin["name"] for pin in pins) == sorted(ports)
    for pin in pins:
        metal = db.Region(top.shapes(layout.find_layer(*LAYERS[pin["layer"]])))
        label = layout.find_layer(*LAYERS[f"{pin['layer']}_label"])
        texts = [shape for shape in top.shapes(label).each(db.Shapes.STexts) if shape.text_string == pin["name"]]
        assert len(texts) == 1, f"{pin['name']}: {len(texts)} labels"
        point = texts[0].text_trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not metal.interacting(probe).is_empty(), f"{pin['name']}: label is not on {pin['layer']}"
