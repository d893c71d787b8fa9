"""Ratioed pMOS mirror: interleaved legs in two rows, the lower the point mirror of the upper, so
every leg's centroid is the array's centre."""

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

GATE = "G"
SOURCE = "S"
BULK = "B"
REFERENCE = "DR"
FINGERS_PER_UNIT = 4                   # two fingers around one drain strip in each row
RING_GAP = 0.5
CENTRE_TOLERANCE = 0.001               # um


class MirrorError(ValueError):
    pass


@dataclass(frozen=True)
class MirrorSpec:
    name: str
    flavour: str        # pfet_01v8 or pfet_01v8_lvt
    units: int          # every leg together
    ratio: tuple        # units of each leg per step, the reference leg first
    width: float        # unit width, um; drawn as four fingers of a quarter of it, two in each row
    length: float       # um

    @property
    def finger_width(self):
        return self.width / FINGERS_PER_UNIT

    @property
    def legs(self):
        return leg_names(self.ratio)

    @property
    def ports(self):
        return tuple(self.legs) + (GATE, SOURCE, BULK)

    def leg_units(self):
        step = self.units // sum(self.ratio)
        return dict(zip(self.legs, (share * step for share in self.ratio)))

    def requests(self, kit):
        return [request(self, kit)]

    def build(self, kit, views):
        return build(self, kit, views[0])


def leg_names(ratio):
    """DR for the reference leg and D followed by its share for each other leg (D3, D4);
    a share that repeats takes a letter (D2A, D2B)."""
    names = [REFERENCE]
    shares = list(ratio[1:])
    for position, share in enumerate(shares):
        name = f"D{share}"
        if shares.count(share) > 1:
            name += "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[shares[:position].count(share)]
        names.append(name)
    return names


def check(spec, kit):
    device = kitmod.mosfet(spec.flavour)
    if device.polarity != "p":
        raise MirrorError(f"{spec.name}: flavour = {spec.flavour}; the mirror sits in an n-well inside an "
                          "n-tap ring, so it takes a p-channel device (pfet_01v8 or pfet_01v8_lvt)")
    if not isinstance(spec.units, int) or spec.units < 1:
        raise MirrorError(f"{spec.name}: units = {spec.units}; the array needs at least one unit")
    ratio = tuple(spec.ratio)
    if len(ratio) < 2 or any(not isinstance(share, int) or share < 1 for share in ratio):
        raise MirrorError(f"{spec.name}: ratio = {ratio}; a mirror needs a reference and at least one "
                          "more leg, each a whole number of units of at least 1")
    if spec.units % sum(ratio):
        raise MirrorError(f"{spec.name}: ratio = {ratio} takes units in steps of {sum(ratio)}, which "
                          f"does not divide units = {spec.units}, so the legs cannot keep the ratio")
    check_size(spec, device, MirrorError)
    return device


def pattern(spec):
    """Legs of the upper row's groups, left to right; each unit is one group in each row."""
    return place.interleaved(spec.leg_units())


def request(spec, kit):
    """The one device that Magic draws for both rows: every finger of a row, dummies included."""
    device = check(spec, kit)
    return magic.Request.make(device.name, w=spec.finger_width, l=spec.length, nf=2 * spec.units + 2, guard=0)


def build(spec, kit, view):
    device = check(spec, kit)
    groups = pattern(spec)
    upper = place.grouped_row_nets(groups, GATE, SOURCE)
    lower = place.grouped_row_nets(list(reversed(groups)), GATE, SOURCE)
    legs = spec.legs
    straps = (legs[0], SOURCE) + tuple(legs[1:])
    nets = (GATE,) + tuple(legs) + (SOURCE,)
    slots = {net: [-index, index] for index, net in enumerate(nets, start=1)}
    try:
        rows = point_mirrored(view, db.Layout(), upper, straps, slots)
    except RowError as error:
        raise MirrorError(f"{spec.name}: {error}") from error

    fingers = _finger_centres(view, rows, upper)
    for leg in legs:
        points = fingers[leg]
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        if abs(x) > CENTRE_TOLERANCE or abs(y) > CENTRE_TOLERANCE:
            raise MirrorError(f"{spec.name}: ratio = {tuple(spec.ratio)} puts the centroid of {leg} at "
                              f"({x:.4f}, {y:.4f}) um, off the array's centre")

    drawing = rows.drawing
    inner = enclosure(rows, RING_GAP)
    outer = tap_ring(drawing, inner, BULK, "ntap", well=True)

    pins = [Pin(net, "met3", db.DBox(rows.trunks[net][0] - TRUNK_WIDTH / 2, -0.5,
                                     rows.trunks[net][0] + TRUNK_WIDTH / 2, 0.5)) for net in nets]
    pins.append(Pin(BULK, "met1", db.DBox(outer.left, -0.5, inner.left, 0.5)))

    spice = subcircuit(spec.name, spec.ports, _instances(spec, device, upper, lower),
                       comment=f"written by nemo_tiles.primitives.mirror from the placement of {spec.name}")
    notes = {"rows": [" ".join(upper.letters), " ".join(lower.letters)], "nf_row": len(upper.letters),
             "units": spec.leg_units(), "fingers": {leg: [(point.x, point.y) for point in points]
                                                    for leg, points in fingers.items()}}
    return Primitive(spec.name, drawing, rows.placed, pins, spice, notes=notes)


def _finger_centres(view, rows, upper):
    """Centre of each finger in the top cell, by leg, from the gate positions that Magic extracted."""
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    centres = {}
    for placed in rows.placed:
        for entry, letter in zip(gates, upper.letters):
            point = placed.trans * db.DPoint(entry["x"], entry["y"])
            centres.setdefault(letter, []).append(point)
    return centres


def _instances(spec, device, *rows):
    instances = []
    counts = {}
    for row in rows:
        for index, letter in enumerate(row.letters):
            ends = row.diffusions[index], row.diffusions[index + 1]
            drain = next((net for net in ends if net != SOURCE), SOURCE)
            tag = "DUMMY" if letter == place.DUMMY else letter
            counts[tag] = counts.get(tag, 0) + 1
            instances.append(Instance(f"X{tag}_{counts[tag]}", device.name,
                                      (drain, row.gates[index], SOURCE, BULK),
                                      (("w", spec.finger_width), ("l", spec.length))))
    return instances
