"""Two rows of one Magic device, the lower row the point mirror of the upper, with straps, gate
channels and met3 trunks on both sides."""

from dataclasses import dataclass

import klayout.db as db

from .. import magic, route
from ..route import Drawing, TRACK_WIDTH, snap
from .cell import Placed

TRACK_PITCH = TRACK_WIDTH + 0.16
PATCH = 0.16                           # half height of a met1 via patch: via1 half plus 0.085
TRUNK_GAP = 0.6                        # row edge to the first trunk centre
TRUNK_PITCH = 0.8


class RowError(ValueError):
    pass


@dataclass
class Rows:
    drawing: Drawing        # routing of both rows, without a ring
    placed: list            # the upper and the lower row
    rise: float             # height of the upper row's origin above the centre
    trunks: dict            # net -> x of each of its trunks
    device_box: db.DBox     # one row's device in its own coordinates


def terminals(view, layout):
    """Met1 gate pads of each finger, left to right, and the met1 column of each diffusion strip."""
    layout, shapes = magic.terminal_shapes(view, layout)
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    gate_pads = [shapes[entry["gate"]] for entry in gates]
    strips = {name for entry in view.devices for name in entry["terminals"]}
    columns = sorted((shapes[name] for name in strips), key=lambda boxes: boxes[0].center().x)
    for boxes in columns:
        if len(boxes) != 1:
            raise RowError(f"{view.cell}: a diffusion strip reaches {len(boxes)} met1 pieces, not one")
    return layout, gate_pads, [boxes[0] for boxes in columns]


def channel_order(nets):
    """Nets of a gate channel from the row outwards: the net with most pads takes the strap over
    the pads, so the fewest pads need a stub; a tie goes by name."""
    return sorted(set(nets), key=lambda net: (-nets.count(net), net))


def trunk_positions(device_box, slots):
    """x of each trunk: slot k (signed) is the k-th trunk out from the row on that side."""
    reach = max(abs(device_box.left), abs(device_box.right))
    return {net: [(1 if slot > 0 else -1) * (reach + TRUNK_GAP + (abs(slot) - 1) * TRUNK_PITCH)
                  for slot in entries] for net, entries in slots.items()}


def _upper_half(nets, strap_order, gate_pads, columns):
    """Routing of the upper row in the row's own coordinates, and the buses that reach the trunks."""
    drawing = Drawing()
    buses = {}                              # net -> list of (left, right, y)

    # DIFFUSION STRAPS
    order = [net for net in strap_order if net in nets.diffusions]
    top, bottom = min(box.top for box in columns), max(box.bottom for box in columns)
    ys = {net: snap((len(order) - 1) / 2 * TRACK_PITCH - index * TRACK_PITCH) for index, net in enumerate(order)}
    if max(ys.values()) + PATCH > top or min(ys.values()) - PATCH < bottom:
        raise RowError(f"finger width: a strip of {top - bottom:.3f} um cannot hold {len(order)} straps")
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
    return drawing, buses


def point_mirrored(view, layout, nets, strap_order, trunk_slots, exchange=None):
    """Both rows routed: nets is the upper row's RowNets, and the lower row carries the same
    pattern turned by 180 degrees with its nets renamed by exchange."""
    exchange = exchange or {}
    layout, gate_pads, columns = terminals(view, layout)
    fingers = len(nets.letters)
    if len(gate_pads) != fingers or len(columns) != fingers + 1:
        raise RowError(f"{view.cell}: Magic drew {len(gate_pads)} gates and {len(columns)} strips "
                       f"for nf = {fingers}")
    device_box = layout.cell(view.cell).dbbox()
    upper, buses = _upper_half(nets, strap_order, gate_pads, columns)
    trunks = trunk_positions(device_box, trunk_slots)

    # ROW HEIGHT ABOVE THE CENTRE
    lowest = min(min(shape.box.bottom for shape in upper.shapes), device_box.bottom)
    rise = snap(-lowest + 0.1)
    shift = db.DTrans(0, rise)
    half = Drawing()
    for shape in upper.shapes:
        box = shape.box.transformed(shift)
        half.rect(shape.layer, box.left, box.bottom, box.right, box.top, shape.net)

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

    # BOTH HALVES
    drawing = Drawing()
    drawing.extend(half.shapes)
    drawing.extend(route.mirrored(half.shapes, exchange))
    placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, 0, rise)),
              Placed(view.gds, view.cell, db.DCplxTrans(1, 180, False, 0, -rise))]
    return Rows(drawing, placed, rise, trunks, device_box)


def enclosure(rows, gap):
    """The box that a ring must enclose: the routing and both rows, with gap on every side."""
    extent = rows.drawing.bbox()
    extent += rows.device_box.transformed(db.DTrans(0, rows.rise))
    extent += rows.device_box.transformed(db.DTrans(2, False, 0, -rows.rise))
    span_x = max(abs(extent.left), abs(extent.right)) + gap
    span_y = max(abs(extent.bottom), abs(extent.top)) + gap
    return db.DBox(snap(-span_x), snap(-span_y), snap(span_x), snap(span_y))


def check_size(spec, device, error):
    """Finger width and length of spec against the kit's least values for device."""
    if spec.finger_width < device.w_min:
        raise error(f"{spec.name}: width = {spec.width} um draws fingers of {spec.finger_width} um, "
                    f"under the kit's least width {device.w_min} um for {spec.flavour} "
                    f"(rule {device.w_rule})")
    if spec.length < device.l_min:
        raise error(f"{spec.name}: length = {spec.length} um is under the least length "
                    f"{device.l_min} um for {spec.flavour} (rule {device.l_rule})")
