"""Point symmetry of a pair: one half turned by 180 degrees about the cell centre must cover the other."""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .gds import CheckError, Verdict, read_top, region, report
from ..kit import LAYERS, ROUTING_LAYERS

DEVICE_LAYERS = ("diff", "tap", "poly", "licon")
COMPARED_LAYERS = ROUTING_LAYERS + ("via3", "met4", "via4", "met5")
LABEL_LAYERS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3",
                "met4_label": "met4", "met5_label": "met5"}
CONNECTIONS = (
    ("diffusion", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
    ("met4", "via4"), ("via4", "met5"),
)
SHOWN_PIECES = 3


@dataclass
class Miss:
    layer: str
    pieces: int
    boxes: list         # first differing pieces, as DBox in um


@dataclass
class Result(Verdict):
    centre: tuple = None
    misses: list = field(default_factory=list)


# CONNECTIVITY
def _extract(layout, cell):
    regions = {name: region(layout, cell, name) for name in DEVICE_LAYERS + COMPARED_LAYERS}

    # Diffusion runs unbroken under the gates, so a source or drain is diff outside poly;
    # taken whole, diff would join every strip of a row into one net.
    regions["diffusion"] = regions.pop("diff") - regions["poly"]

    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, layer_region in regions.items():
        netlist.register(layer_region, name)
        netlist.connect(layer_region)
    for lower, upper in CONNECTIONS:
        netlist.connect(regions[lower], regions[upper])
    netlist.extract_netlist()
    return netlist, regions


# LABELS
def _labels(layout, cell, text):
    found = []
    for label_layer, drawn in LABEL_LAYERS.items():
        index = layout.find_layer(*LAYERS[label_layer])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == text:
                found.append((drawn, db.Point() + shape.text_trans.disp))
    return found


def _net_of(netlist, regions, layout, cell, text):
    labels = _labels(layout, cell, text)
    if not labels:
        layers = ", ".join("/".join(map(str, LAYERS[name])) for name in LABEL_LAYERS)
        raise CheckError(f"no label {text} on {layers} in {cell.name}")
    nets = {}
    for drawn, point in labels:
        net = netlist.probe_net(regions[drawn], point)
        if net is None:
            where = _point_text(point, layout.dbu)
            raise CheckError(f"label {text} at {where} lands on no {drawn} shape")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise CheckError(f"labels {text} mark {len(nets)} different nets")
    return next(iter(nets.values()))


def _point_text(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


# COMPARISON
def _routing(netlist, regions, net, text):
    shapes = {name: netlist.shapes_of_net(net, regions[name], True).merged() for name in COMPARED_LAYERS}
    if all(region.is_empty() for region in shapes.values()):
        raise CheckError(f"net {text} has no shapes on {', '.join(COMPARED_LAYERS)}")
    return shapes


def _compare(first, second, turn, dbu):
    misses = []
    for name in COMPARED_LAYERS:
        difference = first[name].transformed(turn) ^ second[name]
        if difference.is_empty():
            continue
        pieces = sorted((polygon.bbox() for polygon in difference.merged().each()),
                        key=lambda box: (box.bottom, box.left, box.top, box.right))
        misses.append(Miss(name, len(pieces), [box.to_dtype(dbu) for box in pieces[:SHOWN_PIECES]]))
    return misses


def check(path, halves=("P", "N"), cell=None):
    """Net halves[0] turned by 180 degrees about the centre of the cell's bounding box, compared
    layer by layer with net halves[1] on the routing layers."""
    try:
        first_name, second_name = halves
        if first_name == second_name:
            raise CheckError(f"the halves name one label twice ({first_name})")
        layout, top = read_top(path, cell)
    except CheckError as error:
        return Result(False, str(error), path=str(path), cell=cell)

    result = Result(False, "", path=str(path), cell=top.name)
    try:
        box = top.bbox()
        if box.empty():
            raise CheckError(f"{top.name} is empty")
        dbu = layout.dbu
        result.centre = ((box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2)

        netlist, regions = _extract(layout, top)
        first_net = _net_of(netlist, regions, layout, top, first_name)
        second_net = _net_of(netlist, regions, layout, top, second_name)
        if first_net.cluster_id == second_net.cluster_id:
            raise CheckError(f"labels {first_name} and {second_name} are on one net")
        first = _routing(netlist, regions, first_net, first_name)
        second = _routing(netlist, regions, second_net, second_name)
    except CheckError as error:
        result.reason = str(error)
        return result

    # Twice the centre is a whole number of database units, so the turn is exact.
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    result.misses = _compare(first, second, turn, dbu)
    centre = f"({result.centre[0]:.3f}, {result.centre[1]:.3f})"
    if not result.misses:
        result.ok = True
        result.reason = f"{first_name} turned about {centre} covers {second_name} on {len(COMPARED_LAYERS)} layers"
        return result

    miss = result.misses[0]
    shown = ", ".join(_box_text(piece.to_itype(dbu), dbu) for piece in miss.boxes)
    more = f" and {miss.pieces - len(miss.boxes)} more" if miss.pieces > len(miss.boxes) else ""
    others = [other.layer for other in result.misses[1:]]
    also = f"; also {', '.join(others)}" if others else ""
    result.reason = (f"{first_name} turned about {centre} misses {second_name} on {miss.layer} "
                     f"at {shown}{more}{also}")
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemo_tiles.checks.symmetry", description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check (default: the top cell of each file)")
    parser.add_argument("--halves", nargs=2, metavar=("P", "N"), default=("P", "N"),
                        help="labels of the two nets that the half turn exchanges")
    args = parser.parse_intermixed_args(argv)

    results = [check(path, tuple(args.halves), args.cell) for path in args.gds]
    return report(results, "SYMMETRY")


if __name__ == "__main__":
    sys.exit(main())
