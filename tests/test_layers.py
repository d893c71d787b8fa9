import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "nemo_tiles"


def imported(path, module=None):
    """Every module that a file imports, relative imports resolved against the file's own module."""
    parts = tuple(module.split(".")) if module else path.relative_to(PACKAGE.parent).with_suffix("").parts
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = list(parts[:len(parts) - node.level]) if node.level else []
            name = ".".join(base + ([node.module] if node.module else []))
            found.add(name)
            found.update(f"{name}.{alias.name}" for alias in node.names)
    return found


def studies(names):
    return [name for name in names if name.startswith("nemo_tiles.studies")]


@pytest.mark.parametrize("path", sorted((PACKAGE / "analysis").glob("*.py")), ids=lambda path: path.name)
def test_analysis_imports_no_study(path):
    assert not studies(imported(path))


@pytest.mark.parametrize("line", ["from ..studies.res_temperature import factor",
                                  "from .. import studies", "import nemo_tiles.studies.reduction"])
def test_a_study_import_is_seen(tmp_path, line):
    path = tmp_path / "sample.py"
    path.write_text(line + "\n")
    assert studies(imported(path, "nemo_tiles.analysis.sample"))
