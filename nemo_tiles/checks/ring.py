"""Every device of a primitive lies wholly inside the hole of one closed, contacted tap ring."""

import argparse
import os
import string
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .gds import CheckError, Verdict, read_top, region, report

GATE_LAYERS = ("diff", "tap")                   # poly over either is a gate or a varactor
MARKER_LAYERS = ("capm", "cap2m", "poly_res", "pnp", "npn", "diode")
CONTACT_REACH = 1.0     # um; a stretch of tap farther than this from every licon does not count as ring
SHOWN_DEVICES = 3


@dataclass
class Result(Verdict):
    rings: int = 0
    devices: int = 0


def _holes(region):
    holes = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def _box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


# RINGS AND DEVICES
def rings(layout, cell):
    """Holes of the tap loops that stay closed when only tap near a licon is kept; also the count
    of holes in the tap as drawn, and whether there is any tap."""
    tap = region(layout, cell, "tap").merged()
    reach = int(round(CONTACT_REACH / layout.dbu))
    contacted = (tap & region(layout, cell, "licon").sized(reach)).merged()
    return _holes(contacted), len(_holes(tap)), tap.is_empty()


def devices(layout, cell):
    poly = region(layout, cell, "poly")
    found = db.Region()
    for name in GATE_LAYERS:
        found += poly & region(layout, cell, name)
    for name in MARKER_LAYERS:
        found += region(layout, cell, name)
    return found.merged()


def check_cell(layout, cell, path=None):
    result = Result(False, "", path=str(path) if path else None, cell=cell.name)
    dbu = layout.dbu
    holes, drawn_loops, no_tap = rings(layout, cell)
    found = devices(layout, cell)
    result.rings, result.devices = len(holes), found.count()

    if not holes:
        if no_tap:
            result.reason = "no tap at all, so no ring"
        elif drawn_loops:
            result.reason = (f"{drawn_loops} closed tap loop(s), but none stays closed with a licon "
                             f"within {CONTACT_REACH} um along its whole length")
        else:
            result.reason = "no closed tap ring: no tap shape encloses a hole"
        return result

    outside = found
    for hole in holes:
        outside = outside.not_inside(db.Region(hole))
    if not outside.is_empty():
        pieces = sorted((polygon.bbox() for polygon in outside.each()), key=lambda box: (box.left, box.bottom))
        shown = ", ".join(_box_text(box, dbu) for box in pieces[:SHOWN_DEVICES])
        more = f" and {len(pieces) - SHOWN_DEVICES} more" if len(pieces) > SHOWN_DEVICES else ""
        result.reason = (f"{len(pieces)} of {result.devices} devices lie outside every closed ring, "
                         f"at {shown}{more}")
        return result

    result.ok = True
    if result.devices:
        result.reason = f"{result.devices} devices inside {len(holes)} closed ring(s)"
    else:
        result.reason = f"{len(holes)} closed ring(s), no device"
    return result


def check(path, cell=None):
    try:
        layout, top = read_top(path, cell)
        if top.bbox().empty():
            raise CheckError(f"{path}: cell {top.name} is empty")
    except CheckError as error:
        return Result(False, str(error), path=str(path), cell=cell)
    return check_cell(layout, top, path)


# CONFIGURATION
def _expand(text, names):
    expanded = string.Template(text).safe_substitute(names)
    if "$" in expanded:
        raise CheckError(f"layout path {text}: a $ name is neither in [vars] nor in the environment")
    return expanded


def listed_cells(config, root="."):
    """(cell, layout path) for every cell that a signoff configuration lists."""
    config = Path(config)
    if not config.is_file():
        raise CheckError(f"{config}: no such file")
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{config}: not TOML ({error})") from error

    library = data.get("library")
    if not isinstance(library, dict):
        raise CheckError(f"{config}: no [library] section")
    pattern = library.get("layout")
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise CheckError(f"{config}: [library].cells is not a list of names")
    layouts = {name: pattern for name in names}
    for entry in data.get("cell", []):
        if "name" not in entry:
            raise CheckError(f"{config}: a [[cell]] has no name")
        layouts[entry["name"]] = entry.get("layout", layouts.get(entry["name"], pattern))
    if not layouts:
        raise CheckError(f"{config}: lists no cell")

    substitutions = {**os.environ, **{key: str(value) for key, value in data.get("vars", {}).items()}}
    cells = []
    for name, layout in layouts.items():
        if not layout:
            cells.append((name, None))
            continue
        path = Path(_expand(layout.replace("{cell}", name), substitutions))
        cells.append((name, path if path.is_absolute() else Path(root) / path))
    return cells


def check_config(config, root="."):
    results = []
    for name, path in listed_cells(config, root):
        if path is None:
            results.append(Result(False, "listed with no layout", cell=name))
        else:
            result = check(path, name)
            result.cell = name
            results.append(result)
    return results


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.checks.ring", description=__doc__)
    parser.add_argument("inputs", nargs="+", help="signoff configurations (.toml) or GDS files")
    parser.add_argument("--cell", help="cell of each GDS file to check (default: its top cell)")
    parser.add_argument("--root", default=".", help="project root for a configuration's paths")
    args = parser.parse_args(argv)

    results = []
    for item in args.inputs:
        if item.endswith(".toml"):
            try:
                results.extend(check_config(item, args.root))
            except CheckError as error:
                results.append(Result(False, str(error), path=item))
        else:
            results.append(check(item, args.cell))

    return report(results, "RING")


if __name__ == "__main__":
    sys.exit(main())
