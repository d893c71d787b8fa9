"""Switched MIM array: cap_mim_m3_1 units in two mirrored rows, each unit switched to VSS at its bottom plate."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic, route
from ..kit import LAYERS, rule
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import BAND, tap_ring
from ..route import Drawing, Shape, snap
from .cell import Placed, Primitive

MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "nfet_01v8"
WEIGHTS = (1, 2, 4)
DUMMY = None

# Group of each unit, upper row then lower row, before a dummy is added at each row end.
PATTERNS = {
    2: ((0,), (1,)),
    4: ((0, 1), (1, 2)),
    8: ((2, 1, 0, 2), (2, 3, 1, 2)),
}

COLUMN_PITCH = 15.0
ROW_MARGIN = 0.2            # added to the least gap between the two rows of capm
SWITCH_GAP = 0.4            # bottom plate to the switch's gate pads
BAND_INSET = 0.35           # drain and source bands start this far from the switch's middle
BAND_END = 0.25             # and stop this far inside the strip ends
VIA1_PITCH = 0.32
VIA2_PITCH = 0.4
LINK_GAP = 0.25             # via pads of the first strip to the gate link
LINK_WIDTH = 0.3
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
TRUNK_WIDTH = 0.3
VSS_TRUNK = 3.0
VIA3_PITCH = 0.8
RING_GAP = 0.5


class MimError(ValueError):
    pass


def groups(units):
    """Binary groups 1, 2, 4 while they fit in the units, and the remainder as one more group."""
    sizes = []
    for weight in WEIGHTS:
        if sum(sizes) + weight > units:
            break
        sizes.append(weight)
    if units > sum(sizes):
        sizes.append(units - sum(sizes))
    return sizes


@dataclass(frozen=True)
class MimSpec:
    name: str
    units: int              # 2, 4 or 8 switched units
    unit_width: float       # um, capm side along the row
    unit_length: float      # um
    finger_width: float     # um, switch fingers of each unit
    fingers: int            # switch fingers of each unit
    length: float           # switch gate length, um

    @property
    def groups(self):
        return groups(self.units)

    @property
    def ports(self):
        return ["TOP"] + [f"B{index}" for index in range(len(self.groups))] + ["VSS"]

    def requests(self, kit):
        check(self)
        device = kitmod.mosfet(SWITCH)
        return [magic.Request.make(MIM, w=self.unit_width, l=self.unit_length),
                magic.Request.make(device.name, w=self.finger_width, l=self.length, nf=self.fingers, guard=0)]

    def build(self, kit, views):
        return build(self, views[0], views[1])


def check(spec):
    if spec.units not in PATTERNS:
        sizes = ", ".join(str(size) for size in PATTERNS)
        raise MimError(f"{spec.name}: units = {spec.units}; a MIM array is drawn with {sizes} units")
    rows = PATTERNS[spec.units]
    counts = [sum(row.count(index) for row in rows) for index in range(len(spec.groups))]
    if counts != spec.groups:
        raise MimError(f"{spec.name}: the pattern holds groups of {counts} units, not {spec.groups}")
    for label, value in (("unit_width", spec.unit_width), ("unit_length", spec.unit_length)):
        if not 2.0 <= value <= 30.0:
            raise MimError(f"{spec.name}: {label} = {value} um; Magic's generator draws 2 um to 30 um")
    device = kitmod.mosfet(SWITCH)
    if spec.finger_width < device.w_min:
        raise MimError(f"{spec.name}: finger_width = {spec.finger_width} um is under {device.w_min} um "
                       f"(rule {device.w_rule})")
    if spec.length < device.l_min:
        raise MimError(f"{spec.name}: length = {spec.length} um is under {device.l_min} um (rule {device.l_rule})")
    if not isinstance(spec.fingers, int) or spec.fingers < 2 or spec.fingers % 2:
        raise MimError(f"{spec.name}: fingers = {spec.fingers}; an even count puts VSS on both outer strips")


# DEVICE GEOMETRY
def _boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def mim_geometry(view):
    """capm, the met3 bottom plate, the met4 top plate and the met4 strip that reaches the bottom
    plate, in the unit's own coordinates."""
    layout = db.Layout()
    layout.read(str(view.gds))
    cell = layout.cell(view.cell)
    capm, met3, met4 = (_boxes(layout, cell, name) for name in ("capm", "met3", "met4"))
    if len(capm) != 1 or len(met3) != 1 or len(met4) != 2:
        raise MimError(f"{view.cell}: Magic drew {len(capm)} capm, {len(met3)} met3 and {len(met4)} met4 "
                       "pieces; one unit has 1, 1 and 2")
    plate = [box for box in met4 if box.overlaps(capm[0])]
    strip = [box for box in met4 if not box.overlaps(capm[0])]
    if len(plate) != 1 or len(strip) != 1:
        raise MimError(f"{view.cell}: no single met4 top plate over capm")
    return {"capm": capm[0], "met3": met3[0], "plate": plate[0], "strip": strip[0]}


def switch_geometry(view):
    layout, shapes = magic.terminal_shapes(view)
    strips = {name for device in view.devices for name in device["terminals"]}
    columns = sorted((shapes[name] for name in strips), key=lambda boxes: boxes[0].center().x)
    if any(len(boxes) != 1 for boxes in columns):
        raise MimError(f"{view.cell}: a diffusion strip reaches more than one met1 piece")
    pads = [box for device in view.devices for box in shapes[device["gate"]]]
    upper = [box for box in pads if box.center().y > 0]
    lower = [box for box in pads if box.center().y < 0]
    if not upper or not lower:
        raise MimError(f"{view.cell}: gate pads on one side only")
    strips = [boxes[0] for boxes in columns]
    return {
        "xs": [box.center().x for box in strips],
        "strip_top": min(box.top for box in strips),
        "pads_up": (min(box.bottom for box in upper), max(box.top for box in upper)),
        "pads_down": (min(box.bottom for box in lower), max(box.top for box in lower)),
        "pads_x": (min(box.left for box in pads), max(box.right for box in pads)),
        "bbox": layout.cell(view.cell).dbbox(),
        "fingers": len(view.devices),
    }


# PLACEMENT
LOWER = db.DCplxTrans(1, 270, False, 0, 0)      # turns the unit's met4 strip towards its switch below
MIRROR = db.DCplxTrans(1, 0, True, 0, 0)        # the upper row is the lower row mirrored about y = 0


def row_gap(mim):
    """Least capm-to-capm gap between the two rows, from the kit's rules, plus a margin."""
    capm = mim["capm"].transformed(LOWER)
    met3 = mim["met3"].transformed(LOWER)
    overhang = met3.top - capm.top
    least = max(rule("capm_space"),
                rule("capm_plate_space") + 2 * rule("met3_capm_enclosure"),
                rule("met3_capm_space") + overhang)
    return 2 * math.ceil((least + ROW_MARGIN) / 2 / 0.01) * 0.01


def check_pitch(mim, switch):
    capm = mim["capm"].transformed(LOWER)
    met3 = mim["met3"].transformed(LOWER)
    needs = {
        "capm_space": capm.width(),
        "capm_plate_space": capm.width() + 2 * rule("met3_capm_enclosure"),
        "met3_capm_space": (capm.width() + met3.width()) / 2,
        "met1_space": switch["xs"][-1] + 0.13 + LINK_GAP + LINK_WIDTH - switch["xs"][0] + 0.13,
        "diff_space": switch["bbox"].width(),
    }
    for key, used in needs.items():
        if COLUMN_PITCH - used < rule(key) - 1e-9:
            raise MimError(f"pitch: {COLUMN_PITCH} um leaves {COLUMN_PITCH - used:.3f} um, under "
                           f"{rule(key)} um (rule {kitmod.RULES[key].name})")


@dataclass
class Tile:
    group: object           # group index, or DUMMY
    row: int                # 0 upper, 1 lower
    column: int
    x: float
    mim: db.DCplxTrans
    switch: db.DCplxTrans


def placement(spec, mim, switch):
    """Tiles of both rows with the transformation of each unit and its switch."""
    check_pitch(mim, switch)
    rows = PATTERNS[spec.units]
    columns = len(rows[0]) + 2
    capm = mim["capm"].transformed(LOWER)
    mim_y = snap(-row_gap(mim) / 2 - capm.top)
    plate_bottom = mim_y + mim["met3"].transformed(LOWER).bottom
    switch_y = snap(plate_bottom - SWITCH_GAP - switch["bbox"].top)
    tiles = []
    for row_index, row in enumerate(rows):
        for column, group in enumerate([DUMMY] + list(row) + [DUMMY]):
            x = snap((column - (columns - 1) / 2) * COLUMN_PITCH)
            lower_mim = db.DCplxTrans(1, 270, False, x, mim_y)
            lower_switch = db.DCplxTrans(1, 0, False, x, switch_y)
            if row_index == 0:
                tiles.append(Tile(group, 0, column, x, MIRROR * lower_mim, MIRROR * lower_switch))
            else:
                tiles.append(Tile(group, 1, column, x, lower_mim, lower_switch))
    return tiles, mim_y, switch_y


def centroids(spec, tiles, mim):
    """Centre of capm of every unit of each group, as placed."""
    found = {}
    for tile in tiles:
        if tile.group is not DUMMY:
            centre = mim["capm"].transformed(tile.mim).center()
            found.setdefault(tile.group, []).append((centre.x, centre.y))
    return found


# ROUTING OF ONE ROW, DRAWN AS THE LOWER ROW
def _via1_column(drawing, x, low, high, net):
    count = int(math.floor((high - low - 2 * 0.16) / VIA1_PITCH + 1e-9)) + 1
    first = low + 0.16
    half = rule("via1_size") / 2
    for index in range(count):
        y = first + index * VIA1_PITCH
        drawing.rect("via1", x - half, y - half, x + half, y + half, net)
    drawing.rect("met1", x - 0.13, first - 0.16, x + 0.13, first + (count - 1) * VIA1_PITCH + 0.16, net)


def _via_array(drawing, layer, pitch, margin, left, right, low, high, net):
    """As many cuts of layer on pitch as fit in the box, kept margin from its edges, centred."""
    half = rule(f"{layer}_size") / 2
    margin += half
    across = int(math.floor((right - left - 2 * margin) / pitch + 1e-9)) + 1
    along = int(math.floor((high - low - 2 * margin) / pitch + 1e-9)) + 1
    x0 = (left + right) / 2 - (across - 1) * pitch / 2
    y0 = (low + high) / 2 - (along - 1) * pitch / 2
    for i in range(across):
        for j in range(along):
            x, y = x0 + i * pitch, y0 + j * pitch
            drawing.rect(layer, x - half, y - half, x + half, y + half, net)


def _via2_array(drawing, left, right, low, high, net):
    _via_array(drawing, "via2", VIA2_PITCH, 0.1, left, right, low, high, net)


def _tile_routing(drawing, tile, mim, switch, mim_y, switch_y, nets, track_y):
    """Bands, plate extension and gate straps of one tile, in lower-row coordinates."""
    x, s = tile.x, switch_y
    xs = [x + offset for offset in switch["xs"]]
    low, high = BAND_INSET, switch["strip_top"] - BAND_END
    plate, gate = nets

    # DRAIN AND SOURCE BANDS
    for index, strip in enumerate(xs):
        if index % 2:
            _via1_column(drawing, strip, s + low, s + high, plate)
        else:
            _via1_column(drawing, strip, s - high, s - low, "VSS")
    link_right = xs[0] - 0.13 - LINK_GAP
    link_left = link_right - LINK_WIDTH
    link_x = (link_left + link_right) / 2
    band_left, band_right = xs[0] - 0.2, xs[-1] + 0.2
    if tile.group is DUMMY:
        drawing.rect("met2", link_left - 0.05, s - high, band_right, s + high, "VSS")
    else:
        drawing.rect("met2", band_left, s + low, band_right, s + high, plate)
        drawing.rect("met2", band_left, s - high, band_right, s - low, "VSS")

    # BOTTOM PLATE DOWN TO THE DRAIN BAND
    met3 = mim["met3"].transformed(LOWER)
    drawing.rect("met3", x + met3.left, s + low, x + met3.right, mim_y + met3.bottom + 0.5, plate)
    inner = min(met3.right, switch["xs"][-1] + 0.2) - 0.1
    _via2_array(drawing, x - inner, x + inner, s + low, s + high, plate)
    _via2_array(drawing, x - inner, x + inner, s - high, s - low, "VSS")

    # GATE STRAPS AND LINK
    pads_right = x + switch["pads_x"][1]
    for bottom, top in (switch["pads_up"], switch["pads_down"]):
        drawing.rect("met1", link_left, s + bottom, pads_right, s + top, gate)
    down = switch["pads_down"][0]
    if tile.group is DUMMY:
        drawing.rect("met1", link_left, s + down, link_right, s + switch["pads_up"][1], gate)
        route.via1(drawing, link_x, s - (low + high) / 2, "VSS", met2=False)
    else:
        y = track_y[tile.group]
        drawing.rect("met1", link_left, y - 0.16, link_right, s + switch["pads_up"][1], gate)
        route.via1(drawing, link_x, y, gate)

    # DUMMY UNIT SHORTED THROUGH ITS OWN MET4
    if tile.group is DUMMY:
        strip = mim["strip"].transformed(LOWER)
        top_plate = mim["plate"].transformed(LOWER)
        drawing.rect("met4", x + top_plate.left + 0.5, mim_y + strip.bottom + 0.05,
                     x + top_plate.right - 0.5, mim_y + top_plate.bottom + 0.3, "VSS")
    return link_x


def _flipped(shapes):
    return [Shape(shape.layer, db.DBox(shape.box.left, -shape.box.top, shape.box.right, -shape.box.bottom), shape.net)
            for shape in shapes]


# BUILD
def build(spec, mim_view, switch_view):
    check(spec)
    device = kitmod.mosfet(SWITCH)
    mim = mim_geometry(mim_view)
    switch = switch_geometry(switch_view)
    if switch["fingers"] != spec.fingers or len(switch["xs"]) != spec.fingers + 1:
        raise MimError(f"{spec.name}: Magic drew {switch['fingers']} fingers and {len(switch['xs'])} strips "
                       f"for nf = {spec.fingers}")
    tiles, mim_y, switch_y = placement(spec, mim, switch)
    count = len(spec.groups)
    channel = switch_y + switch["bbox"].bottom - 0.25
    track_y = {group: snap(channel - TRACK_WIDTH / 2 - group * TRACK_PITCH) for group in range(count)}

    # TILES AND TRACKS, EACH ROW DRAWN AS THE LOWER ONE
    drawing = Drawing()
    plates = {}
    links = {}
    for row in (0, 1):
        half = Drawing()
        for tile in (tile for tile in tiles if tile.row == row):
            index = len(plates)
            if tile.group is DUMMY:
                nets = ("VSS", "VSS")
            else:
                plates[(tile.row, tile.column)] = f"BP{index}"
                nets = (f"BP{index}", f"B{tile.group}")
            links[(tile.row, tile.column)] = _tile_routing(half, tile, mim, switch, mim_y, switch_y, nets, track_y)
        drawing.extend(_flipped(half.shapes) if row == 0 else half.shapes)

    first_link = min(links.values())
    trunk_x = {group: snap(first_link - LINK_WIDTH / 2 - TRUNK_PITCH * (group + 1)) for group in range(count)}
    for row in (0, 1):
        half = Drawing()
        for group in range(count):
            members = [links[(tile.row, tile.column)] for tile in tiles if tile.row == row and tile.group == group]
            if not members:
                continue
            route.track(half, trunk_x[group] - 0.2, max(members) + 0.2, track_y[group], f"B{group}")
            route.via1(half, trunk_x[group], track_y[group], f"B{group}")
        drawing.extend(_flipped(half.shapes) if row == 0 else half.shapes)
    for group in range(count):
        y = abs(track_y[group]) + 0.16
        drawing.rect("met1", trunk_x[group] - TRUNK_WIDTH / 2, -y, trunk_x[group] + TRUNK_WIDTH / 2, y, f"B{group}")

    # TOP PLATES JOINED ON MET4
    active = [tile for tile in tiles if tile.group is not DUMMY]
    top = db.DBox()
    for tile in active:
        top += mim["plate"].transformed(tile.mim)
    drawing.rect("met4", top.left, top.bottom, top.right, top.top, "TOP")

    # RING AROUND THE TILES AND THE TRUNKS
    extent = drawing.bbox()
    for tile in tiles:
        extent += mim["met3"].transformed(tile.mim)
        extent += switch["bbox"].transformed(tile.switch)
    span_x = max(abs(extent.left), abs(extent.right)) + RING_GAP
    span_y = max(abs(extent.bottom), abs(extent.top)) + RING_GAP
    inner = db.DBox(snap(-span_x), snap(-span_y), snap(span_x), snap(span_y))
    tap_ring(drawing, inner, "VSS", "ptap")

    # VSS BANDS AND TRUNKS OVER THE RING, TIED DOWN TO ITS MET1
    ring_x = snap(span_x + BAND / 2)
    low, high = BAND_INSET, switch["strip_top"] - BAND_END
    band = (switch_y - high, switch_y - low)
    floor = min(track_y.values()) - TRACK_WIDTH / 2
    reach = ring_x + VSS_TRUNK / 2
    for sign in (1, -1):
        bottom, top_edge = (-band[1], -floor) if sign > 0 else (floor, band[1])
        drawing.rect("met3", -ring_x, bottom, ring_x, top_edge, "VSS")
        drawing.rect("met4", -reach, bottom, reach, top_edge, "VSS")
        _via3_array(drawing, -ring_x, ring_x, bottom, top_edge)
    for sign in (-1, 1):
        x = sign * ring_x
        for layer in ("met3", "met4"):
            drawing.rect(layer, x - VSS_TRUNK / 2, band[0], x + VSS_TRUNK / 2, -band[0], "VSS")
        _via3_array(drawing, x - VSS_TRUNK / 2, x + VSS_TRUNK / 2, band[1], -band[1])
        for centre in (band[0] + 0.4, (band[0] + band[1]) / 2, band[1] - 0.4):
            for y in (centre, -centre):
                _tie_down(drawing, x, y)
    nearest = min(abs(mim["capm"].transformed(tile.mim).left - (-ring_x + VSS_TRUNK / 2)) for tile in tiles)
    if nearest < rule("met3_capm_space"):
        raise MimError(f"{spec.name}: the VSS trunk comes {nearest:.3f} um from capm (rule "
                       f"{kitmod.RULES['met3_capm_space'].name})")

    # MET5 OVER BOTH BANDS AND THE PIN'S TRUNK
    # Every unit returns its current through the one VSS pin, and on met3 and met4 alone the bands and that
    # trunk cost a fifth of the array's wiring loss. The far side stays open for a met5 feed to TOP.
    dummy_edge = min(mim["met3"].transformed(tile.mim).right for tile in tiles if tile.column == 0)
    straps = [db.DBox(-reach, floor, reach, band[1]), db.DBox(-reach, -band[1], reach, -floor),
              db.DBox(-reach, floor, dummy_edge, -floor)]
    for strap in straps:
        drawing.rect("met5", strap.left, strap.bottom, strap.right, strap.top, "VSS")
    beneath = [db.DBox(-reach, floor, reach, band[1]), db.DBox(-reach, -band[1], reach, -floor),
               db.DBox(-reach, band[0], -ring_x + VSS_TRUNK / 2, -band[0])]
    _via4_grid(drawing, beneath, straps)

    for layer, key in (("met3", "met3_area"), ("met4", "met4_area"), ("met5", "met5_area")):
        region = db.Region([shape.box.to_itype(0.001) for shape in drawing.shapes if shape.layer == layer])
        route.check_min_area(region, layer, key)

    pins = [Pin("TOP", "met4", db.DBox(-0.5, -0.5, 0.5, 0.5))]
    pins += [Pin(f"B{group}", "met1", db.DBox(trunk_x[group] - TRUNK_WIDTH / 2, -0.5,
                                               trunk_x[group] + TRUNK_WIDTH / 2, 0.5)) for group in range(count)]
    pins.append(Pin("VSS", "met3", db.DBox(-ring_x - VSS_TRUNK / 2, -0.5, -ring_x + VSS_TRUNK / 2, 0.5)))

    placed = []
    for tile in tiles:
        placed.append(Placed(mim_view.gds, mim_view.cell, tile.mim))
        placed.append(Placed(switch_view.gds, switch_view.cell, tile.switch))

    spice = subcircuit(spec.name, spec.ports, _instances(spec, device, tiles, plates),
                       comment=f"written by nemo_tiles.primitives.mim from the placement of {spec.name}")
    notes = {
        "groups": spec.groups,
        "rows": [[tile.group for tile in tiles if tile.row == row] for row in (0, 1)],
        "centroids": centroids(spec, tiles, mim),
        "row_pitch_um": 2 * abs(mim["capm"].transformed(tiles[-1].mim).center().y),
        "column_pitch_um": COLUMN_PITCH,
    }
    return Primitive(spec.name, drawing, placed, pins, spice, notes=notes)


def _via3_array(drawing, left, right, low, high):
    """Via3 between the VSS met3 and met4 that lie over each other."""
    margin = max(rule("met3_via3_enclosure"), rule("met4_via3_enclosure")) + 0.1
    _via_array(drawing, "via3", VIA3_PITCH, margin, left, right, low, high, "VSS")


def _via4_grid(drawing, beneath, straps):
    """Via4 on one grid wherever met4 and met5 both enclose it."""
    half = rule("via4_size") / 2
    pitch = rule("via4_size") + rule("via4_space")
    dbu = 0.001
    lower = db.Region([box.to_itype(dbu) for box in beneath]).merged()
    upper = db.Region([box.to_itype(dbu) for box in straps]).merged()
    extent = lower.bbox().to_dtype(dbu)
    columns = range(int(math.floor(extent.left / pitch)), int(math.ceil(extent.right / pitch)) + 1)
    rows = range(int(math.floor(extent.bottom / pitch)), int(math.ceil(extent.top / pitch)) + 1)
    for i in columns:
        for j in rows:
            x, y = i * pitch, j * pitch + pitch / 2
            fits = True
            for region, grow in ((lower, rule("met4_via4_enclosure")), (upper, rule("met5_via4_enclosure"))):
                need = db.DBox(x - half - grow, y - half - grow, x + half + grow, y + half + grow).to_itype(dbu)
                fits = fits and (db.Region(need) - region).is_empty()
            if fits:
                drawing.rect("via4", x - half, y - half, x + half, y + half, "VSS")


def _tie_down(drawing, x, y):
    """Ring met1 up to the VSS trunk: via1 and via2 side by side on a met2 patch."""
    route.via1(drawing, x, y - 0.2, "VSS", met2=False)
    half = rule("via2_size") / 2
    drawing.rect("via2", x - half, y + 0.2 - half, x + half, y + 0.2 + half, "VSS")
    drawing.rect("met2", x - 0.2, y - 0.45, x + 0.2, y + 0.45, "VSS")


def _instances(spec, device, tiles, plates):
    instances = []
    dummies = 0
    for tile in tiles:
        key = (tile.row, tile.column)
        if tile.group is DUMMY:
            dummies += 1
            tag, plate, gate = f"D{dummies}", "VSS", "VSS"
        else:
            plate = plates[key]
            tag, gate = plate[2:], f"B{tile.group}"
        instances.append(Instance(f"XC{tag}", MIM, ("TOP" if tile.group is not DUMMY else "VSS", plate),
                                  (("w", spec.unit_width), ("l", spec.unit_length))))
        strips = [("VSS" if index % 2 == 0 else plate) for index in range(spec.fingers + 1)]
        for finger in range(spec.fingers):
            instances.append(Instance(f"XS{tag}_{finger + 1}", device.name,
                                      (strips[finger], gate, strips[finger + 1], "VSS"),
                                      (("w", spec.finger_width), ("l", spec.length))))
    return instances
