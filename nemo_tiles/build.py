"""Builds the primitive cells into build/: GDS, SPICE subcircuit and pin list of each."""

import argparse
import sys
from pathlib import Path

from . import kit as kitmod
from . import magic
from .magic import MagicError
from .primitives import cell
from .primitives.catalog import CELLS


def build_all(specs, out_dir="build", kit_name="sky130A"):
    """Every spec must offer requests(kit), the Magic devices that it needs, and
    build(kit, views), which returns a Primitive from those devices' views."""
    kit = kitmod.load(kit_name)
    out_dir = Path(out_dir)
    for spec in specs:
        cell.remove_outputs(out_dir, spec.name)
    requests = {spec.name: list(spec.requests(kit)) for spec in specs}
    wanted = list(dict.fromkeys(request for entries in requests.values() for request in entries))
    views = magic.draw(kit, wanted, out_dir / "devices") if wanted else {}
    written = {}
    for spec in specs:
        try:
            primitive = spec.build(kit, [views[request] for request in requests[spec.name]])
            written[spec.name] = cell.write(primitive, out_dir)
        except Exception:
            cell.remove_outputs(out_dir, spec.name)
            raise
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.build", description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the catalogue)")
    args = parser.parse_args(argv)
    specs = CELLS
    if args.cells:
        known = {spec.name: spec for spec in CELLS}
        unknown = [name for name in args.cells if name not in known]
        if unknown:
            parser.error(f"unknown cell(s): {' '.join(unknown)}")
        specs = [known[name] for name in args.cells]
    try:
        written = build_all(specs, args.out, args.kit)
    except (ValueError, MagicError) as error:
        print(f"nemo_tiles: {error}", file=sys.stderr)
        return 1
    for name, paths in written.items():
        print(f"{name}: {paths['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
