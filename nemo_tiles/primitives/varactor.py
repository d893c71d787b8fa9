"""Varactor array: cap_var_lvt units in one shared n-well, two halves VP and VN in common centroid."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic, place, route
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import tap_ring
from ..route import Drawing, TRACK_WIDTH, TRUNK_WIDTH, snap
from .cell import Placed, Primitive
from .rows import channel_order

PORTS = ("VP", "VN", "W", "B")
GATE = {"A": "VP", "B": "VN"}
EXCHANGE = {"VP": "VN", "VN": "VP"}
TRACK_PITCH = TRACK_WIDTH + 0.16
PATCH = 0.16                           # half height of a met1 via patch: via1 half plus 0.085
TRUNK_GAP = 0.6                        # device edge to the first trunk centre
TRUNK_PITCH = 0.8
RING_GAP = 0.5
GROUP = 4                              # units in one ABBA group


class VaractorError(ValueError):
    pass


@dataclass(frozen=True)
class VaractorSpec:
    name: str
    units: int          # active units, half on VP and half on VN
    width: float        # channel width of a unit, um
    length: float       # channel length of a unit, um
    flavour: str = "cap_var_lvt"

    def requests(self, kit):
        return [request(self, kit)]

    def build(self, kit, views):
        return build(self, kit, views[0])


def check(spec, kit):
    device = kitmod.varactor(spec.flavour)
    if not isinstance(spec.units, int) or isinstance(spec.units, bool) or spec.units < GROUP:
        raise VaractorError(f"{spec.name}: units = {spec.units}; the array needs at least one ABBA group "
                            f"of {GROUP} units")
    if spec.units % GROUP:
        raise VaractorError(f"{spec.name}: units = {spec.units}; the array is built of ABBA groups, so the "
                            f"count of units must be a multiple of {GROUP}")
    for label, value, key in (("width", spec.width, device.w_rule), ("length", spec.length, device.l_rule)):
        least = kitmod.rule(key)
        if not value >= least - 1e-9:
            raise VaractorError(f"{spec.name}: {label} = {value} um is under the kit's least varactor {label} "
                                f"{least} um for {spec.flavour} (rule {kitmod.RULES[key].name})")
        if abs(snap(value) - value) > 1e-9:
            raise VaractorError(f"{spec.name}: {label} = {value} um is off the {kitmod.GRID} um grid")
    return device


def rows(units):
    """Letters of each row, top row first. Two rows ABBA.. and BAAB.. when every row can hold whole
    ABBA groups, else one row of ABBA groups."""
    if units % (2 * GROUP) == 0:
        first, second = place.centroid_rows(units // GROUP)
        return [first, second]
    return [list("ABBA" * (units // GROUP))]


def request(spec, kit):
    """One Magic device per row, every unit of the row and a dummy at each end in one n-well.
    dev_sub_dist 0 asks the generator for shared diffusion in a common well instead of one
    well per finger, because every unit's well is the same net W."""
    device = check(spec, kit)
    fingers = len(rows(spec.units)[0]) + 2
    return magic.Request.make(device.name, w=spec.width, l=spec.length, nf=fingers, guard=0, dev_sub_dist=0)


# DEVICE TERMINALS
def _region(layout, cell, name):
    index = layout.find_layer(*kitmod.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def _terminals(view, layout):
    """Gate pads of each finger from the left, the met1 that reaches the well taps, and the x of
    every well contact column."""
    layout, shapes = magic.terminal_shapes(view, layout)
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    pads = [shapes[entry["gate"]] for entry in gates]
    cell = layout.cell(view.cell)
    dbu = layout.dbu
    well_contacts = _region(layout, cell, "licon") & _region(layout, cell, "tap")
    li = _region(layout, cell, "li").interacting(well_contacts)
    well_metal = _region(layout, cell, "met1").interacting(_region(layout, cell, "mcon").interacting(li)).merged()
    if well_metal.count() != 1:
        raise VaractorError(f"{view.cell}: the well taps reach {well_metal.count()} met1 pieces, not one")
    columns = sorted({round(polygon.bbox().center().x * dbu, 4) for polygon in li.merged().each()})
    return layout, pads, columns


# ROW ROUTING
def _row(letters, pads, columns, orders):
    """Routing of one row in the row's own coordinates: the well strap on met2 along the row's
    middle, dummy gates joined to the well, and a gate channel above and below."""
    drawing = Drawing()
    buses = {}

    # WELL STRAP
    for x in columns:
        route.via1(drawing, x, 0.0, "W")
    buses["W"] = [(min(columns) - 0.2, max(columns) + 0.2, 0.0)]

    # DUMMY GATES ON THE WELL
    for boxes, letter in zip(pads, letters):
        if letter != place.DUMMY:
            continue
        # the shield is notched over each gate, so the bridge starts at the row's middle
        for box in boxes:
            bottom, top = (0.0, box.bottom) if box.center().y > 0 else (box.top, 0.0)
            drawing.rect("met1", box.left, bottom, box.right, top, "W")

    # GATE CHANNELS
    for sign in (1, -1):
        found = [(box, GATE[letter]) for boxes, letter in zip(pads, letters) if letter != place.DUMMY
                 for box in boxes if (box.center().y > 0) == (sign > 0)]
        if not found:
            raise VaractorError("gate pads: Magic drew no gate contact on one side of the row")
        edge = min(box.bottom if sign > 0 else -box.top for box, _ in found)
        present = [net for net in orders[sign] if net in {net for _, net in found}]
        levels = {net: snap(sign * (edge + PATCH + index * TRACK_PITCH)) for index, net in enumerate(present)}
        for box, net in found:
            x = box.center().x
            route.via1(drawing, x, levels[net], net)
            if levels[net] != levels[present[0]]:
                reach = levels[net] + sign * PATCH
                drawing.rect("met1", x - 0.13, min(sign * edge, reach), x + 0.13, max(sign * edge, reach), net)
        for net in present:
            xs = [box.center().x for box, owner in found if owner == net]
            buses.setdefault(net, []).append((min(xs) - 0.2, max(xs) + 0.2, levels[net]))
    return drawing, buses


def _to_trunks(drawing, buses, trunks, shift):
    """Met2 buses out to their met3 trunks; the span of each net's buses in y."""
    spans = {}
    for net, runs in buses.items():
        xs = trunks[net]
        for left, right, y in runs:
            y += shift
            route.track(drawing, min([left] + [x - 0.2 for x in xs]), max([right] + [x + 0.2 for x in xs]), y, net)
            for x in xs:
                route.via2(drawing, x, y, net)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    return spans


def _shifted(shapes, dy):
    moved = Drawing()
    for shape in shapes:
        box = shape.box.moved(0, dy)
        moved.rect(shape.layer, box.left, box.bottom, box.right, box.top, shape.net)
    return moved.shapes


def build(spec, kit, view):
    device = check(spec, kit)
    patterns = rows(spec.units)
    letters = [place.with_dummies(row) for row in patterns]
    fingers = len(letters[0])
    layout = db.Layout()
    layout, pads, columns = _terminals(view, layout)
    if len(pads) != fingers or len(columns) != fingers + 1:
        raise VaractorError(f"{spec.name}: Magic drew {len(pads)} gates and {len(columns)} well contact "
                            f"columns for nf = {fingers}")
    device_cell = layout.cell(view.cell)
    device_box = device_cell.dbbox()
    reach = max(abs(device_box.left), abs(device_box.right))
    trunks = {"VP": [-(reach + TRUNK_GAP)], "VN": [reach + TRUNK_GAP],
              "W": [-(reach + TRUNK_GAP + TRUNK_PITCH), reach + TRUNK_GAP + TRUNK_PITCH]}

    # each finger gets one gate via on the near track and one stub to the far track
    orders = {1: ["VP", "VN"], -1: ["VN", "VP"]}
    upper, buses = _row(letters[0], pads, columns, orders)

    drawing = Drawing()
    if len(letters) == 1:
        rise = 0.0
        drawing.extend(upper.shapes)
        spans = _to_trunks(drawing, buses, trunks, rise)
        low = min(span[0] for span in spans.values()) - 0.2
        high = max(span[1] for span in spans.values()) + 0.2
        for net, xs in trunks.items():
            for x in xs:
                route.trunk(drawing, x, low, high, net)
        placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, 0, 0))]
        rows_placed = [db.DTrans(0, 0)]
    else:
        # UPPER ROW, THEN ITS HALF TURN WITH VP AND VN EXCHANGED
        lowest = min(min(shape.box.bottom for shape in upper.shapes), device_box.bottom)
        rise = snap(-lowest + 0.1)
        half = Drawing()
        half.extend(_shifted(upper.shapes, rise))
        spans = _to_trunks(half, buses, trunks, rise)
        for net, xs in trunks.items():
            for x in xs:
                route.trunk(half, x, 0, spans[net][1] + 0.2, net)
        drawing.extend(half.shapes)
        drawing.extend(route.mirrored(half.shapes, EXCHANGE))
        placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, 0, rise)),
                  Placed(view.gds, view.cell, db.DCplxTrans(1, 180, False, 0, -rise))]
        rows_placed = [db.DTrans(0, rise), db.DTrans(2, False, 0, -rise)]

    # ONE N-WELL OVER EVERY ROW
    enclosure = kitmod.rule("nwell_varactor_poly_enclosure")
    well = _region(layout, device_cell, "nwell").bbox().to_dtype(layout.dbu)
    poly = _region(layout, device_cell, "poly").bbox().to_dtype(layout.dbu).enlarged(enclosure, enclosure)
    well_box = db.DBox()
    for trans in rows_placed:
        well_box += well.transformed(trans)
        well_box += poly.transformed(trans)
    drawing.rect("nwell", well_box.left, well_box.bottom, well_box.right, well_box.top)

    # RING
    extent = drawing.bbox()
    for trans in rows_placed:
        extent += device_box.transformed(trans)
    span_x = max(abs(extent.left), abs(extent.right)) + RING_GAP
    span_y = max(abs(extent.bottom), abs(extent.top)) + RING_GAP
    inner = db.DBox(snap(-span_x), snap(-span_y), snap(span_x), snap(span_y))
    outer = tap_ring(drawing, inner, "B", "ptap")

    def trunk_pin(name, x):
        return Pin(name, "met3", db.DBox(x - TRUNK_WIDTH / 2, -0.5, x + TRUNK_WIDTH / 2, 0.5))

    pins = [trunk_pin("VP", trunks["VP"][0]), trunk_pin("VN", trunks["VN"][0]), trunk_pin("W", trunks["W"][0]),
            Pin("B", "met1", db.DBox(outer.left, -0.5, inner.left, 0.5))]

    spice = subcircuit(spec.name, PORTS, _instances(spec, device, letters),
                       comment=f"written by nemo_tiles.primitives.varactor from the placement of {spec.name}")
    return Primitive(spec.name, drawing, placed, pins, spice,
                     notes={"rows": ["".join(row) for row in letters], "nf_row": fingers, "well_um": well_box})


def _instances(spec, device, letters):
    instances = []
    counts = {}
    for row in letters:
        for letter in row:
            tag = "D" if letter == place.DUMMY else letter
            counts[tag] = counts.get(tag, 0) + 1
            gate = "W" if letter == place.DUMMY else GATE[letter]
            instances.append(Instance(f"X{tag}{counts[tag]}", device.name, (gate, "W", "B"),
                                      (("w", spec.width), ("l", spec.length))))
    return instances
