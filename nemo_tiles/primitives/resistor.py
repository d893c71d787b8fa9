"""Poly resistor: res_xhigh_po units in one row joined in series, a dummy unit at each end, in a p-tap ring."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic
from ..kit import LAYERS, rule
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import BAND, grown, tap_ring
from ..route import Drawing, snap
from .cell import Placed, Primitive

ENDS = ("P", "N")
BULK = "B"
VIA1_PITCH = 0.32
VIA1_MARGIN = 0.08      # met1 edge to via1 cut, across the unit; via.4a asks 0.055
VIA1_END = 0.1          # met1 edge to via1 cut, along the unit; via.5a asks 0.085
TIE_OVERLAP = 0.2       # dummy ties reach this far onto the ring's met1


class ResistorError(ValueError):
    pass


@dataclass(frozen=True)
class ResistorSpec:
    name: str
    units: int              # in series between P and N, dummies not counted
    width: float            # um, one of the kit's fixed widths
    length: float           # um, the model's l of each unit
    flavour: str = "res_xhigh_po"

    @property
    def ports(self):
        return ENDS + (BULK,)

    def requests(self, kit):
        model = check(self)
        return [magic.Request.make(model, w=self.width, l=self.length, guard=0)]

    def build(self, kit, views):
        return build(self, views[0])


def check(spec):
    """The unit's model name, once every parameter is one that the kit draws."""
    try:
        device = kitmod.poly_resistor(spec.flavour)
        model = device.model(spec.width)
    except kitmod.KitError as error:
        raise ResistorError(f"{spec.name}: {error}") from None
    if not isinstance(spec.units, int) or spec.units < 1:
        raise ResistorError(f"{spec.name}: units = {spec.units}; a resistor needs at least one unit between P and N")
    if spec.length < device.l_min:
        raise ResistorError(f"{spec.name}: length = {spec.length} um is under the least length {device.l_min} um "
                            f"that Magic's generator draws for {spec.flavour}")
    if snap(spec.length) != spec.length:
        raise ResistorError(f"{spec.name}: length = {spec.length} um is off the {kitmod.GRID} um grid")
    return model


# UNIT GEOMETRY
def _box(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise ResistorError(f"{cell.name}: Magic drew no {name}")
    return region.bbox().to_dtype(layout.dbu)


def unit_geometry(view):
    """Poly, implant boxes and the met1 of each end of one unit, in the unit's own coordinates."""
    if len(view.devices) != 1:
        raise ResistorError(f"{view.cell}: Magic extracted {len(view.devices)} devices from one unit")
    layout, shapes = magic.terminal_shapes(view)
    cell = layout.cell(view.cell)
    ends = []
    for name in view.devices[0]["terminals"]:
        boxes = shapes.get(name, [])
        if len(boxes) != 1:
            raise ResistorError(f"{view.cell}: end {name} reaches {len(boxes)} met1 pieces, not one")
        ends.append(boxes[0])
    ends.sort(key=lambda box: box.center().y)
    if ends[0].top >= ends[1].bottom:
        raise ResistorError(f"{view.cell}: the two ends are not one above the other")
    return {"poly": _box(layout, cell, "poly"), "urpm": _box(layout, cell, "urpm"),
            "psdm": _box(layout, cell, "psdm"), "bottom": ends[0], "top": ends[1]}


# PLACEMENT
def columns(spec, unit):
    """Centre of every unit along the row, the dummies first and last."""
    pitch = snap(unit["poly"].width() + rule("poly_res_space"))
    count = spec.units + 2
    return [snap((index - (count - 1) / 2) * pitch) for index in range(count)], pitch


def _via1_pad(drawing, box, net):
    """Via1 cuts over the met1 of one end, under a met2 pad of the same size. The met1 of a 0.35 um
    unit's end is too narrow for a via1, so it is widened about its centre."""
    size = rule("via1_size")
    least = size + 2 * VIA1_MARGIN
    if box.width() < least:
        centre = box.center().x
        box = db.DBox(snap(centre - least / 2), box.bottom, snap(centre + least / 2), box.top)
        drawing.rect("met1", box.left, box.bottom, box.right, box.top, net)
    across = int(math.floor((box.width() - 2 * VIA1_MARGIN - size) / VIA1_PITCH + 1e-9)) + 1
    along = int(math.floor((box.height() - 2 * VIA1_END - size) / VIA1_PITCH + 1e-9)) + 1
    if across < 1 or along < 1:
        raise ResistorError(f"an end of {box.width():.3f} x {box.height():.3f} um holds no via1")
    x0 = snap(box.center().x - (across - 1) * VIA1_PITCH / 2)
    y0 = snap(box.center().y - (along - 1) * VIA1_PITCH / 2)
    for i in range(across):
        for j in range(along):
            x, y = x0 + i * VIA1_PITCH, y0 + j * VIA1_PITCH
            drawing.rect("via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    drawing.rect("met2", box.left, box.bottom, box.right, box.top, net)
    return box


def build(spec, view):
    model = check(spec)
    unit = unit_geometry(view)
    xs, pitch = columns(spec, unit)
    active = xs[1:-1]
    drawing = Drawing()

    def end(x, side):
        box = unit[side]
        return db.DBox(x + box.left, box.bottom, x + box.right, box.top)

    # SERIES STRAPS, TOP AND BOTTOM IN TURN
    nets = [ENDS[0]] + [f"J{index}" for index in range(1, spec.units)] + [ENDS[1]]
    for index in range(spec.units - 1):
        side = "top" if index % 2 == 0 else "bottom"
        left, right = end(active[index], side), end(active[index + 1], side)
        drawing.rect("met1", left.center().x, left.bottom, right.center().x, left.top, nets[index + 1])

    # P AND N ON MET2 OVER THEIR ENDS
    last_side = "bottom" if spec.units % 2 == 0 else "top"
    terminals = {ENDS[0]: end(active[0], "bottom"), ENDS[1]: end(active[-1], last_side)}
    for net, box in terminals.items():
        terminals[net] = _via1_pad(drawing, box, net)

    # IMPLANTS ACROSS THE ROW
    # The units' urpm and psdm stand closer than their spacing rules, so each is drawn as one piece.
    urpm = unit["urpm"]
    drawing.rect("urpm", xs[0] + urpm.left, urpm.bottom, xs[-1] + urpm.right, urpm.top)

    # RING AND THE DUMMIES TIED TO IT
    poly = unit["poly"]
    gap = rule("poly_res_space")
    inner = db.DBox(snap(xs[0] + poly.left - gap), snap(poly.bottom - gap),
                    snap(xs[-1] + poly.right + gap), snap(poly.top + gap))
    outer = tap_ring(drawing, inner, BULK, "ptap")
    implant = grown(outer, rule("implant_tap_enclosure"))
    drawing.rect("psdm", implant.left, implant.bottom, implant.right, implant.top)
    for x, toward in ((xs[0], inner.left - TIE_OVERLAP), (xs[-1], inner.right + TIE_OVERLAP)):
        for side in ("bottom", "top"):
            box = end(x, side)
            drawing.rect("met1", min(box.left, toward), box.bottom, max(box.right, toward), box.top, BULK)

    pins = [Pin(net, "met2", box) for net, box in terminals.items()]
    pins.append(Pin(BULK, "met1", db.DBox(outer.left, -0.5, inner.left, 0.5)))
    placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, x, 0)) for x in xs]

    spice = subcircuit(spec.name, spec.ports, _instances(spec, model, nets),
                       comment=f"written by nemo_tiles.primitives.resistor from the placement of {spec.name}")
    notes = {"model": model, "pitch_um": pitch, "columns_um": xs,
             "row": ["dummy"] + [f"R{index + 1}" for index in range(spec.units)] + ["dummy"],
             "ring_inner_um": [inner.left, inner.bottom, inner.right, inner.top]}
    return Primitive(spec.name, drawing, placed, pins, spice, notes=notes)


def _instances(spec, model, nets):
    params = (("w", spec.width), ("l", spec.length))
    instances = [Instance("XDUMMY_1", model, (BULK, BULK, BULK), params)]
    for index in range(spec.units):
        instances.append(Instance(f"XR{index + 1}", model, (nets[index], nets[index + 1], BULK), params))
    instances.append(Instance("XDUMMY_2", model, (BULK, BULK, BULK), params))
    return instances
