"""PNP arrays: pnp_05v5 units, which Magic's generator places from the kit's fixed layout, in a square grid
with each group's centroid on the array's centre, inside a p-tap ring that is their collector."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic
from ..kit import LAYERS, rule
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import tap_ring
from ..route import Drawing, snap
from .cell import Placed, Primitive

BASE = "B"
COLLECTOR = "C"
RING_GAP = 0.5              # um from every unit's own outline to the inside of the collector ring
ROUTE_WIDTH = 0.6           # emitter routes on met2 and met3
PAD = 1.3                   # half side of the met2 (and met3) pad over each emitter
VIA1_PITCH = 0.5
VIA1_REACH = 0.5            # via1 centres within this of the emitter's centre
VIA2_REACH = 1.0            # via2 on a square this far out, clear of the via1 cuts
MCON_PITCH = 0.48
CENTRE_TOLERANCE = 0.001    # um

# Group of each unit, top row first, for (units, ratio). Group 0 is the ratio's first share.
PATTERNS = {
    (1, (1,)): ((0,),),
    (4, (1, 1)): ((0, 1),
                  (1, 0)),             # cross-quad: each pair on one diagonal
    (9, (1, 8)): ((1, 1, 1),
                  (1, 0, 1),
                  (1, 1, 1)),          # the single unit in the centre, eight around it
}


class PnpError(ValueError):
    pass


def emitter_names(units, ratio):
    """E alone for one group; else E followed by each group's units (E1, E8), a count that repeats
    taking a letter (E2A, E2B)."""
    ratio = tuple(ratio)
    if len(ratio) == 1:
        return ["E"]
    step = max(1, units // max(1, sum(ratio)))
    counts = [share * step for share in ratio]
    names = []
    for position, count in enumerate(counts):
        name = f"E{count}"
        if counts.count(count) > 1:
            name += "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[counts[:position].count(count)]
        names.append(name)
    return names


@dataclass(frozen=True)
class PnpSpec:
    name: str
    device: str         # key of kit.BIPOLARS
    units: int
    ratio: tuple        # units of each group per step: (1,), (1, 1) or (1, 8)

    @property
    def emitters(self):
        return emitter_names(self.units, self.ratio)

    @property
    def ports(self):
        return tuple(self.emitters) + (BASE, COLLECTOR)

    def group_units(self):
        step = self.units // sum(self.ratio)
        return dict(zip(self.emitters, (share * step for share in self.ratio)))

    def requests(self, kit):
        device = check(self)
        return [magic.Request.make(device.name)]

    def build(self, kit, views):
        return build(self, views[0])


def check(spec):
    device = kitmod.bipolar(spec.device)
    if not isinstance(spec.units, int) or spec.units < 1:
        raise PnpError(f"{spec.name}: units = {spec.units}; a pnp array needs at least one unit")
    ratio = tuple(spec.ratio)
    if not ratio or any(not isinstance(share, int) or share < 1 for share in ratio):
        raise PnpError(f"{spec.name}: ratio = {ratio}; each group needs a whole number of units of at least 1")
    if spec.units % sum(ratio):
        raise PnpError(f"{spec.name}: ratio = {ratio} takes units in steps of {sum(ratio)}, which does not "
                       f"divide units = {spec.units}")
    if (spec.units, ratio) not in PATTERNS:
        known = ", ".join(f"ratio = {key[1]} on units = {key[0]}" for key in PATTERNS)
        raise PnpError(f"{spec.name}: ratio = {ratio} on units = {spec.units} has no common-centroid pattern "
                       f"(drawn: {known})")
    return device


# UNIT GEOMETRY FROM MAGIC'S EXTRACTION
def _probe(node, dbu):
    x, y = round(node["x"] / dbu), round(node["y"] / dbu)
    return db.Region(db.Box(x, y, x + 1, y + 1))


def _one(region, what, cell):
    pieces = list(region.each())
    if len(pieces) != 1:
        raise PnpError(f"{cell}: {len(pieces)} pieces of {what}, where the kit's unit has one")
    return pieces[0]


def _hole(polygon, what, cell, dbu):
    if polygon.holes() != 1:
        raise PnpError(f"{cell}: {what} is no ring ({polygon.holes()} holes)")
    return db.Polygon(list(polygon.each_point_hole(0))).bbox().to_dtype(dbu)


def unit_geometry(view, device):
    """The emitter's met1, the base and collector rings on li and the unit's outline, about the emitter's
    centre, from the nodes and the device that Magic extracted."""
    bipolars = [entry for entry in view.devices if entry.get("kind") == "bipolar"]
    if len(bipolars) != 1 or bipolars[0]["model"] != device.name:
        raise PnpError(f"{view.cell}: Magic extracted {len(bipolars)} bipolars, not one {device.name}")
    found = bipolars[0]
    if abs(found["area"] - device.area) > 0.01 * device.area:
        raise PnpError(f"{view.cell}: Magic extracted an emitter of {found['area']:.3f} um2, not {device.area}")
    layout = db.Layout()
    layout.read(str(view.gds))
    cell = layout.cell(view.cell)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    li, mcon, met1, tap = region("li"), region("mcon"), region("met1"), region("tap")
    nodes = view.nodes
    emitter_li = _one(li.interacting(_probe(nodes[found["emitter"]], dbu)), "emitter li", view.cell)
    emitter = _one(met1.interacting(mcon.interacting(db.Region(emitter_li))), "emitter met1", view.cell)
    base = _one(li.interacting(_probe(nodes[found["base"]], dbu)), "base li", view.cell)
    collector = _one(li.interacting(_probe(nodes[found["collector"]], dbu)), "collector li", view.cell)
    collector_tap = _one(tap.interacting(db.Region(collector)).inside(db.Region(collector.bbox().enlarged(1, 1))),
                         "collector tap", view.cell)
    centre = emitter.bbox().to_dtype(dbu).center()
    shift = db.DCplxTrans(1, 0, False, -centre.x, -centre.y)
    return {
        "centre": centre,
        "emitter": emitter.bbox().to_dtype(dbu).transformed(shift),
        "base_outer": base.bbox().to_dtype(dbu).transformed(shift),
        "base_inner": _hole(base, "base li", view.cell, dbu).transformed(shift),
        "collector_outer": collector.bbox().to_dtype(dbu).transformed(shift),
        "outline": cell.dbbox().transformed(shift),
        # Neighbouring units share their collector tap: the rings abut, as the generator's own arrays step.
        "pitch": collector_tap.bbox().to_dtype(dbu).width(),
    }


# PLACEMENT
@dataclass
class Tile:
    group: int
    row: int
    column: int
    x: float
    y: float


def placement(spec, pitch):
    rows = PATTERNS[(spec.units, tuple(spec.ratio))]
    n = len(rows)
    tiles = []
    for row, groups in enumerate(rows):
        for column, group in enumerate(groups):
            tiles.append(Tile(group, row, column, snap((column - (n - 1) / 2) * pitch),
                              snap(((n - 1) / 2 - row) * pitch)))
    return tiles


def centroids(spec, tiles):
    found = {}
    for tile in tiles:
        found.setdefault(spec.emitters[tile.group], []).append((tile.x, tile.y))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for name, points in found.items()}


# ROUTING
def _cuts(drawing, layer, centres, net):
    half = rule(f"{layer}_size") / 2
    for x, y in centres:
        drawing.rect(layer, x - half, y - half, x + half, y + half, net)


def _emitter_stack(drawing, tile, net, up_to_met3):
    """Via1 cuts on the emitter's met1 to a met2 pad, and with up_to_met3 via2 cuts round them to a met3 pad."""
    x, y = tile.x, tile.y
    steps = int(round(VIA1_REACH / VIA1_PITCH))
    offsets = [index * VIA1_PITCH for index in range(-steps, steps + 1)]
    _cuts(drawing, "via1", [(x + dx, y + dy) for dx in offsets for dy in offsets], net)
    drawing.rect("met2", x - PAD, y - PAD, x + PAD, y + PAD, net)
    if up_to_met3:
        ring = [(dx, dy) for dx in (-VIA2_REACH, 0, VIA2_REACH) for dy in (-VIA2_REACH, 0, VIA2_REACH)
                if (dx, dy) != (0, 0)]
        _cuts(drawing, "via2", [(x + dx, y + dy) for dx, dy in ring], net)
        drawing.rect("met3", x - PAD, y - PAD, x + PAD, y + PAD, net)


def _base_ring(drawing, tile, unit):
    """Mcon along the base's li ring and a met1 ring over it."""
    outer, inner = unit["base_outer"], unit["base_inner"]
    x, y = tile.x, tile.y
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    half = rule("mcon_size") / 2
    for index, side in enumerate(sides):
        drawing.rect("met1", x + side.left, y + side.bottom, x + side.right, y + side.top, BASE)
        horizontal = index < 2
        start, stop = (inner.left, inner.right) if horizontal else (inner.bottom, inner.top)
        fixed = side.center().y if horizontal else side.center().x
        count = int(math.floor((stop - start - 2 * half) / MCON_PITCH)) + 1
        first = (start + stop) / 2 - (count - 1) * MCON_PITCH / 2
        for step in range(count):
            along = first + step * MCON_PITCH
            cx, cy = (along, fixed) if horizontal else (fixed, along)
            drawing.rect("mcon", x + cx - half, y + cy - half, x + cx + half, y + cy + half, BASE)


def _base_bridges(drawing, tiles, unit):
    """Met1 between the base rings of neighbouring units, across their shared collector."""
    outer = unit["base_outer"]
    width = unit["base_inner"].left - outer.left
    at = {(tile.row, tile.column): tile for tile in tiles}
    for (row, column), tile in at.items():
        right = at.get((row, column + 1))
        if right:
            drawing.rect("met1", tile.x + outer.right - width, tile.y - width / 2, right.x + outer.left + width,
                         tile.y + width / 2, BASE)
        below = at.get((row + 1, column))
        if below:
            drawing.rect("met1", tile.x - width / 2, below.y + outer.top - width, tile.x + width / 2,
                         tile.y + outer.bottom + width, BASE)


def _emitter_routes(drawing, spec, tiles, pitch):
    """Each group's emitters joined, and the layer of each group's port. Returns {name: (layer, pin box)}."""
    names = spec.emitters
    half = ROUTE_WIDTH / 2
    pins = {}
    if spec.units == 1:
        _emitter_stack(drawing, tiles[0], names[0], True)
        pins[names[0]] = ("met3", db.DBox(-0.5, -0.5, 0.5, 0.5))
    elif spec.units == 4:
        # Group 0 on met2 and group 1 on met3, each an S from one unit of its diagonal to the other through
        # the centre. Each group's route is its own half turn, and the two are mirror images about x = 0.
        s = pitch / 2
        for tile in tiles:
            _emitter_stack(drawing, tile, names[tile.group], tile.group == 1)
        for group, layer, sign in ((0, "met2", -1), (1, "met3", 1)):
            net = names[group]
            drawing.rect(layer, min(sign * s, -sign * half), s - half, max(sign * s, -sign * half), s + half, net)
            drawing.rect(layer, -half, -s - half, half, s + half, net)
            drawing.rect(layer, min(-sign * s, sign * half), -s - half, max(-sign * s, sign * half), -s + half, net)
            pins[net] = (layer, db.DBox(sign * s / 2 - 0.5, s - half, sign * s / 2 + 0.5, s + half))
    elif spec.units == 9:
        # The eight outer units on a met2 ring through their centres; the centre unit up to met3.
        p = pitch
        single, eight = names
        for tile in tiles:
            _emitter_stack(drawing, tile, names[tile.group], tile.group == 0)
        for box in (db.DBox(-p - half, p - half, p + half, p + half), db.DBox(-p - half, -p - half, p + half, -p + half),
                    db.DBox(-p - half, -p + half, -p + half, p - half), db.DBox(p - half, -p + half, p + half, p - half)):
            drawing.rect("met2", box.left, box.bottom, box.right, box.top, eight)
        pins[single] = ("met3", db.DBox(-0.5, -0.5, 0.5, 0.5))
        pins[eight] = ("met2", db.DBox(-0.5, -p - half, 0.5, -p + half))
    else:
        raise PnpError(f"{spec.name}: units = {spec.units} has no emitter routing")
    return pins


# BUILD
def build(spec, view):
    device = check(spec)
    unit = unit_geometry(view, device)
    tiles = placement(spec, unit["pitch"])
    for name, (x, y) in centroids(spec, tiles).items():
        if abs(x) > CENTRE_TOLERANCE or abs(y) > CENTRE_TOLERANCE:
            raise PnpError(f"{spec.name}: the centroid of {name} is at ({x:.4f}, {y:.4f}) um, off the centre")

    drawing = Drawing()
    for tile in tiles:
        _base_ring(drawing, tile, unit)
    _base_bridges(drawing, tiles, unit)
    emitter_pins = _emitter_routes(drawing, spec, tiles, unit["pitch"])

    # COLLECTOR RING, AND LI FROM THE UNITS' OWN COLLECTOR RINGS OUT TO IT
    extent = db.DBox()
    collectors = db.DBox()
    for tile in tiles:
        extent += unit["outline"].moved(db.DVector(tile.x, tile.y))
        collectors += unit["collector_outer"].moved(db.DVector(tile.x, tile.y))
    span = max(abs(extent.left), abs(extent.right), abs(extent.top), abs(extent.bottom)) + RING_GAP
    inner = db.DBox(snap(-span), snap(-span), snap(span), snap(span))
    outer = tap_ring(drawing, inner, COLLECTOR, "ptap")
    overlap = 0.1
    for box in (db.DBox(inner.left, collectors.top - overlap, inner.right, inner.top + overlap),
                db.DBox(inner.left, inner.bottom - overlap, inner.right, collectors.bottom + overlap),
                db.DBox(inner.left - overlap, collectors.bottom, collectors.left + overlap, collectors.top),
                db.DBox(collectors.right - overlap, collectors.bottom, inner.right + overlap, collectors.top)):
        drawing.rect("li", box.left, box.bottom, box.right, box.top, COLLECTOR)
    # The units' p implant reaches their outline and the ring's grows past its tap: one implant between, as
    # a gap would be under the implant spacing (psd.2).
    implant = 0.2       # into the units' own p implant, which spans their outer 0.765 um
    for box in (db.DBox(inner.left, extent.top - implant, inner.right, inner.top),
                db.DBox(inner.left, inner.bottom, inner.right, extent.bottom + implant),
                db.DBox(inner.left, extent.bottom, extent.left + implant, extent.top),
                db.DBox(extent.right - implant, extent.bottom, inner.right, extent.top)):
        drawing.rect("psdm", box.left, box.bottom, box.right, box.top)

    # PINS
    pins = [Pin(name, layer, box) for name, (layer, box) in emitter_pins.items()]
    left = min(tiles, key=lambda tile: (tile.x, abs(tile.y)))
    base_left = unit["base_outer"].left
    base_width = unit["base_inner"].left - base_left
    pins.append(Pin(BASE, "met1", db.DBox(left.x + base_left, left.y - 0.5, left.x + base_left + base_width,
                                          left.y + 0.5)))
    pins.append(Pin(COLLECTOR, "met1", db.DBox(outer.left, -0.5, inner.left, 0.5)))

    centre = unit["centre"]
    placed = [Placed(view.gds, view.cell, db.DCplxTrans(1, 0, False, tile.x - centre.x, tile.y - centre.y))
              for tile in tiles]
    spice = subcircuit(spec.name, spec.ports, _instances(spec, device, tiles),
                       comment=f"written by nemo_tiles.primitives.pnp from the placement of {spec.name}")
    notes = {
        "rows": [[spec.emitters[group] for group in row] for row in PATTERNS[(spec.units, tuple(spec.ratio))]],
        "units": spec.group_units(),
        "centres": {name: [(tile.x, tile.y) for tile in tiles if spec.emitters[tile.group] == name]
                    for name in spec.emitters},
        "pitch_um": unit["pitch"],
    }
    return Primitive(spec.name, drawing, placed, pins, spice, notes=notes)


def _instances(spec, device, tiles):
    """Every unit in the placement's order, top row first; the kit's subcircuit takes collector, base, emitter."""
    instances = []
    counts = {}
    for tile in tiles:
        name = spec.emitters[tile.group]
        counts[name] = counts.get(name, 0) + 1
        instances.append(Instance(f"X{name}_{counts[name]}", device.name, (COLLECTOR, BASE, name), ()))
    return instances
