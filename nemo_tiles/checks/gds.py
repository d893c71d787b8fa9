"""Reading a primitive's GDS for our own layout checks."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import LAYERS


class CheckError(ValueError):
    pass


@dataclass
class Verdict:
    ok: bool
    reason: str
    path: str = None
    cell: str = None

    def line(self):
        name = self.cell or self.path
        return f"{name}: {'pass' if self.ok else 'FAIL'}: {self.reason}"


# READING
def read_top(path, cell_name):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    if not path.is_file():
        raise CheckError(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckError(f"{path}: KLayout cannot read it ({first})") from error
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: holds no cell {cell_name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise CheckError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = " ".join(sorted(layout.cell(index).name for index in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, layout.cell(tops[0])


# VERDICT
def report(results, word):
    """Prints a line for each cell and the verdict line; returns the exit status."""
    for result in results:
        print(result.line())
    failed = [result.cell or result.path for result in results if not result.ok]
    if failed:
        print(f"{word} FAIL: {len(failed)} of {len(results)} cells ({' '.join(failed)})")
        return 1
    print(f"{word} PASS: {len(results)} of {len(results)} cells")
    return 0


def region(layout, cell, name):
    """Every shape of a kit layer in cell and below it."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
