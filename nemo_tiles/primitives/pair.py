"""Common-centroid cross-coupled pair: two rows ABBA and BAAB, point-mirrored with A and B exchanged."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic, place, route
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import tap_ring
from ..route import Drawing, TRACK_WIDTH, TRUNK_WIDTH, snap
from .cell import Placed, Primitive

PORTS = ("P", "N", "S", "B")
DRAIN = {"A": "P", "B": "N"}          # P is A's drain and B's gate
GATE = {"A": "N", "B": "P"}
EXCHANGE = {"P": "N", "N": "P"}
TRACK_PITCH = TRACK_WIDTH + 0.16
PATCH = 0.16                           # half height of a met1 via patch: via1 half plus 0.085
TRUNK_GAP = 0.6                        # row edge to the first trunk centre
TRUNK_PITCH = 0.8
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
    if spec.finger_width < device.w_min:
        raise PairError(f"{spec.name}: width = {spec.width} um draws fingers of {spec.finger_width} um, "
                        f"under the kit's least width {device.w_min} um for {spec.flavour} "
                        f"(rule {device.w_rule})")
    if spec.length < device.l_min:
        raise PairError(f"{spec.name}: length = {spec.length} um is under the least length "
                        f"{device.l_min} um for {spec.flavour} (rule {device.l_rule})")
    return device


def _terminals(view, layout):
    layout, shapes = magic.terminal_shapes(view, layout)
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    gate_pads = [shapes[entry["gate"]] for entry in gates]
    strips = {name for entry in view.devices for name in entry["terminals"]}
    columns = sorted((shapes[name] for name in strips), key=lambda boxes: boxes[0].center().x)
    for boxes in columns:
        if len(boxes) != 1:
            raise PairError(f"{view.cell}: a diffusion strip reaches {len(boxes)} met1 pieces, not one")
    return layout, gate_pads, [boxes[0] for boxes in columns]


def channel_order(nets):
    """Nets of a gate channel from the row outwards: the net with most pads takes the strap over
    the pads, so the fewest pads need a stub; a tie goes by name."""
    return sorted(set(nets), key=lambda net: (-nets.count(net), net))


def _upper_half(nets, gate_pads, columns, device_box):
    """Routing of the upper row in the row's own coordinates, with the trunk positions."""
    drawing = Drawing()
    buses = {}                              # net -> list of (left, right, y)

    # DIFFUSION STRAPS
    order = [net for net in ("P", "S", "N") if net in nets.diffusions]
    top, bottom = min(box.top for box in columns), max(box.bottom for box in columns)
    ys = {net: snap((len(order) - 1) / 2 * TRACK_PITCH - index * TRACK_PITCH) for index, net in enumerate(order)}
    if max(ys.values()) + PATCH > top or min(ys.values()) - PATCH < bottom:
        raise PairError(f"finger width: a strip of {top - bottom:.3f} um cannot hold {len(order)} straps")
    for net in order:
        xs = [box.center().x for box, owner in zip(columns, nets.diffusions) if owner == net]
        for x in xs:
            route.via1(drawing, x, ys[net], net)
        buses.setdefault(net, []).append((min(xs) - 0.2, max(xs) + 0.2, ys[net]))

    # GATE CHANNELS
    for sign in (1, -1):
        pads = [(box, net) for boxes, net in zip(gate_pads, nets.gates) for box in boxes
                if (box.center().y > 0) == (sign > 0)]
        if not pads:
            continue
        edge = min(box.bottom if sign > 0 else -box.top for box, _ in pads)
        present = channel_order([net for _, net in pads])
        levels = {net: snap(sign * (edge + PATCH + index * TRACK_PITCH)) for index, net in enumerate(present)}
        for box, net in pads:
            x = box.center().x
            route.via1(drawing, x, levels[net], net)
            if levels[net] != levels[present[0]]:
                reach = levels[net] + sign * PATCH
                drawing.rect("met1", x - 0.13, min(sign * edge, reach), x + 0.13, max(sign * edge, reach), net)
        for net in present:
            xs = [box.center().x for box, owner in pads if owner == net]
            buses.setdefault(net, []).append((min(xs) - 0.2, max(xs) + 0.2, levels[net]))

    reach = max(abs(device_box.left), abs(device_box.right))
    trunks = {"P": [-(reach + TRUNK_GAP)], "N": [reach + TRUNK_GAP],
              "S": [-(reach + TRUNK_GAP + TRUNK_PITCH), reach + TRUNK_GAP + TRUNK_PITCH]}
    return drawing, buses, trunks


def request(spec, kit):
    """The one device that Magic draws for both rows: every finger of a row, dummies included."""
    device = check(spec, kit)
    return magic.Request.make(device.name, w=spec.finger_width, l=spec.length, nf=2 * spec.fingers + 2, guard=0)


def build(spec, kit, view):
    device = check(spec, kit)
    fingers = 2 * spec.fingers + 2
    layout = db.Layout()
    layout, gate_pads, columns = _terminals(view, layout)
    if len(gate_pads) != fingers or len(columns) != fingers + 1:
        raise PairError(f"{spec.name}: Magic drew {len(gate_pads)} gates and {len(columns)} strips "
                        f"for nf = {fingers}")
    device_box = layout.cell(view.cell).dbbox()

    first, second = place.centroid_rows(spec.fingers)
    upper_letters = place.with_dummies(first)
    lower_letters = place.with_dummies(second)
    nets = place.row_nets(upper_letters, DRAIN, GATE, "S")
    lower = place.row_nets(lower_letters, DRAIN, GATE, "S")

    upper, buses, trunks = _upper_half(nets, gate_pads, columns, device_box)

    # ROW HEIGHT ABOVE THE CENTRE
    lowest = min(min(shape.box.bottom for shape in upper.shapes), device_box.bottom)
    rise = snap(-lowest + 0.1)
    shift = db.DTrans(0, rise)
    half = Drawing()
    for shape in upper.shapes:
        half.rect(shape.layer, *_edges(shape.box.transformed(shift)), shape.net)

    # BUSES OUT TO THE TRUNKS
    tops = {}
    for net, runs in buses.items():
        xs = trunks[net]
        for left, right, y in runs:
            y += rise
            route.track(half, min([left] + [x - 0.2 for x in xs]), max([right] + [x + 0.2 for x in xs]), y, net)
            for x in xs:
                route.via2(half, x, y, net)
            tops[net] = max(tops.get(net, y), y)
    for net, xs in trunks.items():
        for x in xs:
            route.trunk(half, x, 0, tops[net] + 0.2, net)

    # WHOLE CELL: THE UPPER HALF AND ITS POINT MIRROR
    drawing = Drawing()
    drawing.extend(half.shapes)
    drawing.extend(route.mirrored(half.shapes, EXCHANGE))
    extent = drawing.bbox()
    extent += device_box.transformed(shift)
    extent += device_box.transformed(db.DTrans(2, False, 0, -rise))
    span_x = max(abs(extent.left), abs(extent.right)) + RING_GAP
    span_y = max(abs(extent.bottom), abs(extent.top)) + RING_GAP
    inner = db.DBox(snap(-span_x), snap(-span_y), snap(span_x), snap(span_y))
    kind = "ptap" if device.polarity == "n" else "ntap"
    outer = tap_ring(drawing, inner, "B", kind, well=(kind == "ntap"))

    placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, 0, rise)),
              Placed(view.gds, view.cell, db.DCplxTrans(1, 180, False, 0, -rise))]

    pins = [
        Pin("P", "met3", db.DBox(trunks["P"][0] - TRUNK_WIDTH / 2, -0.5, trunks["P"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("N", "met3", db.DBox(trunks["N"][0] - TRUNK_WIDTH / 2, -0.5, trunks["N"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("S", "met3", db.DBox(trunks["S"][0] - TRUNK_WIDTH / 2, -0.5, trunks["S"][0] + TRUNK_WIDTH / 2, 0.5)),
        Pin("B", "met1", db.DBox(outer.left, -0.5, inner.left, 0.5)),
    ]

    spice = subcircuit(spec.name, PORTS, _instances(spec, device, nets, lower),
                       comment=f"written by nemo_tiles.primitives.pair from the placement of {spec.name}")
    return Primitive(spec.name, drawing, placed, pins, spice,
                     notes={"rows": ["".join(upper_letters), "".join(lower_letters)], "nf_row": fingers})


def _edges(box):
    return box.left, box.bottom, box.right, box.top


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
