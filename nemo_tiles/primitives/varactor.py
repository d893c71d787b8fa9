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

PORTS = ("VP", "VN", "W", "B")
GATE = {"A": "VP", "B": "VN"}
EXCHANGE = {"VP": "VN", "VN": "VP"}
PATCH = 0.16                           # half height of a met1 via patch: via1 half plus 0.085
RISER = 0.26                           # met1 from a gate pad to its bus
NEAR_GAP = 0.15                        # gate pad edge to the near bus: met1 spacing past a via patch
BUS_PITCH = 0.5                        # near bus to far bus: met2 spacing past the via2 patch
BUS_WIDTH = 0.3                        # far bus on met3
CHANNEL_PITCH = 0.88                   # the two buses of the channel between rows
TRUNK_PITCH = 0.8
RING_GAP = 0.5
GROUP = 4                              # units in the least row, ABBA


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
    """Letters of each row, top row first: a run of A at each end around one run of B, as in
    AABBBBAA, so each row has one centroid and one inner run to wire across the outer net. Two
    rows, the second the half turn of the first with A and B exchanged, when every row can hold
    whole groups of four; else one row."""
    def nested(count):
        return list("A" * (count // GROUP) + "B" * (count // 2) + "A" * (count // GROUP))

    if units % (2 * GROUP) == 0:
        first = nested(units // 2)
        return [first, [place.swap(letter) for letter in reversed(first)]]
    return [nested(units)]


def request(spec, kit):
    """One Magic device per row, every unit of the row and a dummy at each end in one n-well.
    dev_sub_dist 0 asks the generator for shared diffusion in a common well instead of one
    well per finger, because every unit's well is the same net W. gshield 0 leaves out the
    generator's met1 plate over the gates, which only adds gate-to-well capacitance: the well
    columns are strapped on met2 instead."""
    device = check(spec, kit)
    fingers = len(rows(spec.units)[0]) + 2
    return magic.Request.make(device.name, w=spec.width, l=spec.length, nf=fingers, guard=0, dev_sub_dist=0,
                              gshield=0)


# DEVICE TERMINALS
def _region(layout, cell, name):
    index = layout.find_layer(*kitmod.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def _terminals(view, layout):
    """Gate pads of each finger from the left, and the x of every well contact column."""
    layout, shapes = magic.terminal_shapes(view, layout)
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    pads = [shapes[entry["gate"]] for entry in gates]
    cell = layout.cell(view.cell)
    dbu = layout.dbu
    well_contacts = _region(layout, cell, "licon") & _region(layout, cell, "tap")
    li = _region(layout, cell, "li").interacting(well_contacts)
    well_metal = _region(layout, cell, "met1").interacting(_region(layout, cell, "mcon").interacting(li)).merged()
    columns = sorted({round(polygon.bbox().center().x * dbu, 4) for polygon in li.merged().each()})
    if well_metal.count() != len(columns):
        raise VaractorError(f"{view.cell}: the well taps reach {well_metal.count()} met1 pieces, not one for "
                            f"each of the {len(columns)} contact columns")
    return layout, pads, columns


# ROW ROUTING
def _runs(letters):
    """Runs of neighbouring active fingers of one side: (letter, finger indices)."""
    runs = []
    for index, letter in enumerate(letters):
        if letter == place.DUMMY:
            continue
        if runs and runs[-1][0] == letter and runs[-1][1][-1] == index - 1:
            runs[-1][1].append(index)
        else:
            runs.append((letter, [index]))
    return runs


def _row(letters, pads, columns, trunks, shared=False):
    """Routing of one row in the row's own coordinates: the well strap on met2 along the row's
    middle, dummy gates joined to the well, and on each side of the row a near bus on met2 for the
    net of the outer runs and a far bus on met3 for the net of the inner runs. With shared, the
    far net under the row drops on met2 to the level where the half turn of the near bus lies, so
    the channel between two rows holds one bus of each net."""
    drawing = Drawing()
    buses = {}

    # WELL STRAP
    for x in columns:
        route.via1(drawing, x, 0.0, "W")
    buses["W"] = [(min(columns) - 0.2, max(columns) + 0.2, 0.0, "met2")]

    # DUMMY GATES ON THE WELL
    for boxes, letter in zip(pads, letters):
        if letter != place.DUMMY:
            continue
        for box in boxes:
            bottom, top = (0.0, box.bottom) if box.center().y > 0 else (box.top, 0.0)
            drawing.rect("met1", box.left, bottom, box.right, top, "W")
        route.via1(drawing, boxes[0].center().x, 0.0, "W")

    # GATE BUSES
    near = GATE[next(letter for letter in letters if letter != place.DUMMY)]
    for sign in (1, -1):
        side = {}
        for index, (boxes, letter) in enumerate(zip(pads, letters)):
            found = [box for box in boxes if (box.center().y > 0) == (sign > 0)]
            if letter != place.DUMMY and len(found) != 1:
                raise VaractorError("gate pads: Magic drew no gate contact on one side of the row")
            if found:
                side[index] = found[0]
        edge = max(box.top if sign > 0 else -box.bottom for box in side.values())
        levels = {near: snap(sign * (edge + NEAR_GAP + TRACK_WIDTH / 2))}
        levels[EXCHANGE[near]] = snap(levels[near] + sign * BUS_PITCH)
        if shared and sign < 0:
            levels[EXCHANGE[near]] = snap(levels[near] - CHANNEL_PITCH)
        layers = {near: "met2", EXCHANGE[near]: "met2" if shared and sign < 0 else "met3"}
        for letter, indices in _runs(letters):
            net = GATE[letter]
            boxes = [side[index] for index in indices]
            if len(boxes) > 1:
                drawing.rect("met1", boxes[0].left, min(box.bottom for box in boxes), boxes[-1].right,
                             max(box.top for box in boxes), net)
            # one riser for each run, from the pad nearest the net's trunk
            pad = min(boxes, key=lambda box: abs(box.center().x - trunks[net][0]))
            x, y = pad.center().x, levels[net]
            reach = y + sign * PATCH
            drawing.rect("met1", x - RISER / 2, min(pad.center().y, reach), x + RISER / 2,
                         max(pad.center().y, reach), net)
            route.via1(drawing, x, y, net)
            if layers[net] == "met3":
                route.via2(drawing, x, y, net)
            buses.setdefault(net, []).append((x - 0.2, x + 0.2, y, layers[net]))
    return drawing, buses


def _to_trunks(drawing, buses, trunks, shift):
    """Each bus out to its net's trunks, on met2 through via2 or straight on met3; the span of
    each net's buses in y."""
    spans = {}
    runs = {}
    for net, pieces in buses.items():
        for left, right, y, layer in pieces:
            key = (net, round(y, 4), layer)
            low, high = runs.get(key, (left, right))
            runs[key] = (min(low, left), max(high, right))
    for (net, y, layer), (left, right) in runs.items():
        xs = trunks[net]
        y += shift
        left = min([left] + [x - 0.2 for x in xs])
        right = max([right] + [x + 0.2 for x in xs])
        if layer == "met2":
            route.track(drawing, left, right, y, net)
            for x in xs:
                route.via2(drawing, x, y, net)
        else:
            drawing.rect("met3", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2, net)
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
    # the gate trunks run over the outermost well columns, which keeps every bus short
    reach = max(abs(columns[0]), abs(columns[-1]))
    trunks = {"VP": [-reach], "VN": [reach], "W": [-(reach + TRUNK_PITCH), reach + TRUNK_PITCH]}

    upper, buses = _row(letters[0], pads, columns, trunks, shared=len(letters) > 1)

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
        near = GATE[letters[0][1]]
        rise = snap(CHANNEL_PITCH / 2 - min(y for _, _, y, _ in buses[near]))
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
