"""Common-centroid cross-coupled pair: two rows ABBA and BAAB, point-mirrored with A and B exchanged."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic, place
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import tap_ring
from ..route import TRUNK_WIDTH
from .cell import Primitive
from .rows import RowError, check_size, enclosure, point_mirrored

PORTS = ("P", "N", "S", "B")
DRAIN = {"A": "P", "B": "N"}          # P is A's drain and B's gate
GATE = {"A": "N", "B": "P"}
EXCHANGE = {"P": "N", "N": "P"}
TRUNK_SLOTS = {"P": [-1], "N": [1], "S": [-2, 2]}
RING_GAP = 0.5


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class PairSpec:
    name: str
    flavour: str        # nfet_01v8, pfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt
    fingers: int        # unit fingers on each side
    width: float        # unit finger width, um; drawn as two fingers of half the width, one in each row
    length: float       # um

    @property
    def finger_width(self):
        return self.width / 2

    def requests(self, kit):
        return [request(self, kit)]

    def build(self, kit, views):
        return build(self, kit, views[0])


def check(spec, kit):
    device = kitmod.mosfet(spec.flavour)
    if not isinstance(spec.fingers, int) or spec.fingers < 1:
        raise PairError(f"{spec.name}: fingers = {spec.fingers}; a side needs at least one unit finger")
    if spec.fingers % 2:
        raise PairError(f"{spec.name}: fingers = {spec.fingers}; each row holds ABBA groups, so the "
                        "count of unit fingers on a side must be even")
    check_size(spec, device, PairError)
    return device


def request(spec, kit):
    """The one device that Magic draws for both rows: every finger of a row, dummies included."""
    device = check(spec, kit)
    return magic.Request.make(device.name, w=spec.finger_width, l=spec.length, nf=2 * spec.fingers + 2, guard=0)


def build(spec, kit, view):
    device = check(spec, kit)
    first, second = place.centroid_rows(spec.fingers)
    upper_letters = place.with_dummies(first)
    lower_letters = place.with_dummies(second)
    nets = place.row_nets(upper_letters, DRAIN, GATE, "S")
    lower = place.row_nets(lower_letters, DRAIN, GATE, "S")
    try:
        rows = point_mirrored(view, db.Layout(), nets, ("P", "S", "N"), TRUNK_SLOTS, EXCHANGE)
    except RowError as error:
        raise PairError(f"{spec.name}: {error}") from error

    drawing = rows.drawing
    inner = enclosure(rows, RING_GAP)
    kind = "ptap" if device.polarity == "n" else "ntap"
    outer = tap_ring(drawing, inner, "B", kind, well=(kind == "ntap"))

    trunks = rows.trunks
    pins = [
        Pin("P", "met3", db.DBox(trunks["P"][0] - TRUNK_WIDTH / 2, -0.5, trunks["P"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("N", "met3", db.DBox(trunks["N"][0] - TRUNK_WIDTH / 2, -0.5, trunks["N"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("S", "met3", db.DBox(trunks["S"][0] - TRUNK_WIDTH / 2, -0.5, trunks["S"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("B", "met1", db.DBox(outer.left, -0.5, inner.left, 0.5)),
    ]

    spice = subcircuit(spec.name, PORTS, _instances(spec, device, nets, lower),
                       comment=f"written by nemo_tiles.primitives.pair from the placement of {spec.name}")
    return Primitive(spec.name, drawing, rows.placed, pins, spice,
                     notes={"rows": ["".join(upper_letters), "".join(lower_letters)], "nf_row": len(upper_letters)})


def _instances(spec, device, *rows):
    instances = []
    counts = {}
    for row in rows:
        for index, letter in enumerate(row.letters):
            drain, source = row.diffusions[index], row.diffusions[index + 1]
            tag = "D" if letter == place.DUMMY else letter
            counts[tag] = counts.get(tag, 0) + 1
            instances.append(Instance(f"X{tag}{counts[tag]}", device.name,
                                      (drain, row.gates[index], source, "B"),
                                      (("w", spec.finger_width), ("l", spec.length))))
    return instances
