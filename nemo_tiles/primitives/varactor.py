"""Varactor array: cap_var_lvt units in one n-well, two halves VP and VN in common centroid over a grid of rows."""

from dataclasses import dataclass

import klayout.db as db

from .. import kit as kitmod
from .. import magic, place, route
from ..netlist import Instance, subcircuit
from ..pins import Pin
from ..rings import tap_ring
from ..route import Drawing, TRACK_WIDTH, snap
from .cell import Placed, Primitive

PORTS = ("VP", "VN", "W", "B")
GATE = {"A": "VP", "B": "VN"}
EXCHANGE = {"VP": "VN", "VN": "VP"}
GROUP = "ABBA"                         # the least row; its half turn with A and B exchanged is BAAB

# ROW WIRING
RISER = 0.26                           # met1 from a gate pad to its bus
PATCH = 0.16                           # half height of a met1 via patch: via1 half plus 0.085
NEAR_GAP = 0.15                        # gate pad edge to the near bus
BUS_PITCH = 1.0                        # near bus to far bus, both met2; at 0.5 the pair added 0.08 fF a unit between VP and VN
STRAP_WIDTH = 0.9                      # well strap on met2 along the row's middle
ROW_GAP = 0.32                         # far bus of one row to the far bus of the next
SIDE_GAP = 1.0                         # last well column to the centre of a side trunk
SIDE_WIDTH = 0.8                       # well side trunks on met3

# UPPER METAL
TRUNK_WIDTH = 3.0                      # VP and VN trunks on met4
VIA4_ROWS = 2                          # rows of via4 cuts where a trunk meets its strap
TRUNK_STEP = 8                         # fingers from a VP trunk to the next VN trunk
TRUNK_SPACE = 1.0                      # least gap between neighbouring trunks
CUT_PITCH = 0.4                        # two via2 and two via3 cuts side by side at each tap
TAP_PAD = (0.8, 0.6)                   # met3 landing under a trunk, x by y
STRAP_GAP = 0.5                        # end of the other half's trunks to a met5 strap
RING_GAP = 0.5


class VaractorError(ValueError):
    pass


@dataclass(frozen=True)
class VaractorSpec:
    name: str
    units: int          # active units, half on VP and half on VN
    width: float        # channel width of a unit, um
    length: float       # channel length of a unit, um
    row_units: int = 4  # active units in each row
    flavour: str = "cap_var_lvt"

    def requests(self, kit):
        return [request(self, kit)]

    def build(self, kit, views):
        return build(self, kit, views[0])


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check(spec, kit):
    device = kitmod.varactor(spec.flavour)
    size = len(GROUP)
    if not _count(spec.units) or spec.units < size:
        raise VaractorError(f"{spec.name}: units = {spec.units}; the array needs at least one ABBA group "
                            f"of {size} units")
    if spec.units % size:
        raise VaractorError(f"{spec.name}: units = {spec.units}; the array is built of ABBA groups, so the "
                            f"count of units must be a multiple of {size}")
    if not _count(spec.row_units) or spec.row_units < size or spec.row_units % size:
        raise VaractorError(f"{spec.name}: row_units = {spec.row_units}; a row holds whole ABBA groups, so "
                            f"it must be a positive multiple of {size}")
    if spec.units % spec.row_units:
        raise VaractorError(f"{spec.name}: units = {spec.units} do not fill rows of row_units = "
                            f"{spec.row_units}")
    count = spec.units // spec.row_units
    if count > 1 and count % 2:
        raise VaractorError(f"{spec.name}: units = {spec.units} in rows of {spec.row_units} give {count} "
                            f"rows; the rows come in ABBA/BAAB pairs, so their count must be one or even")
    for label, value, key in (("width", spec.width, device.w_rule), ("length", spec.length, device.l_rule)):
        least = kitmod.rule(key)
        if not value >= least - 1e-9:
            raise VaractorError(f"{spec.name}: {label} = {value} um is under the kit's least varactor {label} "
                                f"{least} um for {spec.flavour} (rule {kitmod.RULES[key].name})")
        if abs(snap(value) - value) > 1e-9:
            raise VaractorError(f"{spec.name}: {label} = {value} um is off the {kitmod.GRID} um grid")
    return device


def rows(units, row_units=4):
    """Letters of each row, top row first: ABBA groups, every odd row the half turn of the row
    above with A and B exchanged (BAAB groups)."""
    first = list(GROUP * (row_units // len(GROUP)))
    second = [place.swap(letter) for letter in reversed(first)]
    return [first if index % 2 == 0 else second for index in range(units // row_units)]


def request(spec, kit):
    """One Magic device draws a row: every unit of the row and a dummy at each end in one n-well.
    dev_sub_dist 0 asks the generator for shared diffusion in a common well instead of one well
    per finger, because every unit's well is the same net W. gshield 0 leaves out the generator's
    met1 plate over the gates, which only adds gate-to-well capacitance."""
    device = check(spec, kit)
    return magic.Request.make(device.name, w=spec.width, l=spec.length, nf=spec.row_units + 2, guard=0,
                              dev_sub_dist=0, gshield=0)


# DEVICE TERMINALS
def _region(layout, cell, name):
    index = layout.find_layer(*kitmod.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


@dataclass
class RowDevice:
    pads: list          # per finger from the left: [bottom pad, top pad] met1 boxes
    columns: list       # x of every well contact column
    pad_cuts: list      # per finger: (licon, mcon) cuts in each pad
    column_cuts: list   # per column: (licon, mcon) cuts
    box: db.DBox


def _cuts(region, box, dbu):
    probe = db.Region(box.to_itype(dbu))
    return region.interacting(probe).count()


def _terminals(view, layout):
    """Gate pads of each finger, the well contact columns, and the contacts in each."""
    layout, shapes = magic.terminal_shapes(view, layout)
    gates = sorted(view.devices, key=lambda entry: entry["x"])
    pads = [sorted(shapes[entry["gate"]], key=lambda box: box.center().y) for entry in gates]
    cell = layout.cell(view.cell)
    dbu = layout.dbu
    licon = _region(layout, cell, "licon")
    mcon = _region(layout, cell, "mcon")
    tap = _region(layout, cell, "tap")
    well_contacts = licon & tap
    li = _region(layout, cell, "li").interacting(well_contacts)
    well_metal = _region(layout, cell, "met1").interacting(mcon.interacting(li)).merged()
    column_li = sorted(li.merged().each(), key=lambda polygon: polygon.bbox().center().x)
    columns = [round(polygon.bbox().center().x * dbu, 4) for polygon in column_li]
    if well_metal.count() != len(columns):
        raise VaractorError(f"{view.cell}: the well taps reach {well_metal.count()} met1 pieces, not one for "
                            f"each of the {len(columns)} contact columns")
    pad_cuts = [[(_cuts(licon - tap, box, dbu), _cuts(mcon, box, dbu)) for box in boxes] for boxes in pads]
    column_cuts = [(well_contacts.interacting(db.Region(polygon)).count(),
                    mcon.interacting(db.Region(polygon)).count()) for polygon in column_li]
    for finger in pad_cuts:
        for licons, mcons in finger:
            if not licons or not mcons:
                raise VaractorError(f"{view.cell}: a gate pad holds {licons} licon and {mcons} mcon cuts")
    return layout, RowDevice(pads, columns, pad_cuts, column_cuts, cell.dbbox())


# WIRING NETWORK
class Network:
    """Resistors between named nodes, and the varactor units on them, written from the drawing."""

    def __init__(self):
        self.resistors = []
        self.units = []
        self._count = {}

    def node(self, net):
        self._count[net] = self._count.get(net, 0) + 1
        return f"{net}__{self._count[net]}"

    def resistor(self, first, second, ohms):
        if not ohms > 0:
            raise VaractorError(f"wiring: a resistance of {ohms} ohm between {first} and {second}")
        self.resistors.append((first, second, ohms))

    def chain(self, taps, sheet, width):
        """Nodes along a straight wire at the given (position, node) taps, joined in order."""
        ordered = sorted(taps)
        for (start, first), (stop, second) in zip(ordered, ordered[1:]):
            if stop - start > 1e-6:
                self.resistor(first, second, sheet * (stop - start) / width)
            else:
                self.resistor(first, second, 1e-6)

    def text(self, spec, device):
        lines = [f"* written by nemo_tiles.primitives.varactor from the drawing of {spec.name}: every unit",
                 "* with the resistance of its gate contacts, risers, buses, trunks and vias from the kit's",
                 "* Magic technology file, and no capacitance",
                 f".subckt {spec.name} {' '.join(PORTS)}"]
        for name, gate, well in self.units:
            lines.append(f"{name} {gate} {well} B {device.name} w={spec.width:g} l={spec.length:g}")
        for index, (first, second, ohms) in enumerate(self.resistors):
            lines.append(f"R{index} {first} {second} {ohms:.6g}")
        lines.append(f".ends {spec.name}")
        return "\n".join(lines) + "\n"


# ROW ROUTING
def _levels(row):
    """y of the near and far bus on the upper side of a row, in the row's coordinates."""
    edge = max(boxes[1].top for boxes in row.pads)
    near = snap(edge + NEAR_GAP + TRACK_WIDTH / 2)
    return near, snap(near + BUS_PITCH)


def _row_drawing(letters, row, trunks):
    """Routing of a row in its own coordinates, with VP the near net on both sides: the well
    strap, dummy gates on the well, a riser from every gate pad to its net's bus on that side,
    and the via stacks up to each trunk of the bus's net."""
    drawing = Drawing()
    near, far = _levels(row)
    levels = {"VP": near, "VN": far}

    # WELL STRAP
    for x in row.columns:
        route.via1(drawing, x, 0.0, "W")
    reach = SIDE_GAP + CUT_PITCH
    drawing.rect("met2", row.columns[0] - reach, -STRAP_WIDTH / 2, row.columns[-1] + reach, STRAP_WIDTH / 2, "W")

    # DUMMY GATES ON THE WELL
    for boxes, letter in zip(row.pads, letters):
        if letter != place.DUMMY:
            continue
        for box in boxes:
            bottom, top = (0.0, box.bottom) if box.center().y > 0 else (box.top, 0.0)
            drawing.rect("met1", box.left, bottom, box.right, top, "W")
        route.via1(drawing, boxes[0].center().x, 0.0, "W")

    # RISERS AND BUSES
    spans = {}
    for boxes, letter in zip(row.pads, letters):
        if letter == place.DUMMY:
            continue
        net = GATE[letter]
        for sign, pad in ((-1, boxes[0]), (1, boxes[1])):
            x = pad.center().x
            y = sign * levels[net]
            reach = y + sign * PATCH
            drawing.rect("met1", x - RISER / 2, min(pad.center().y, reach), x + RISER / 2,
                         max(pad.center().y, reach), net)
            route.via1(drawing, x, y, net)
            spans.setdefault((net, sign), []).append(x)
    for (net, sign), xs in spans.items():
        xs = xs + trunks[net]
        route.track(drawing, min(xs) - 0.2, max(xs) + 0.2, sign * levels[net], net)

    # TAPS UP TO THE TRUNKS
    for net in ("VP", "VN"):
        for sign in (1, -1):
            for x in trunks[net]:
                _tap(drawing, x, sign * levels[net], net)
    return drawing


def _tap(drawing, x, y, net):
    """Two via2 and two via3 cuts from a met2 bus through a met3 landing to a met4 trunk."""
    half = kitmod.rule("via2_size") / 2
    width, height = TAP_PAD
    drawing.rect("met3", x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)
    for offset in (-CUT_PITCH / 2, CUT_PITCH / 2):
        drawing.rect("via2", x + offset - half, y - half, x + offset + half, y + half, net)
        drawing.rect("via3", x + offset - half, y - half, x + offset + half, y + half, net)
    along = CUT_PITCH / 2 + half + kitmod.rule("met2_via2_enclosure")
    drawing.rect("met2", x - along, y - TRACK_WIDTH / 2, x + along, y + TRACK_WIDTH / 2, net)


def trunk_positions(row, fingers):
    """x of the VP and VN trunks and their width: alternating, about TRUNK_STEP fingers apart over
    the row's span and point-symmetric about the row centre, so that a VP trunk turns into a VN
    trunk. A short row takes one trunk of each half, narrowed to fit."""
    count = max(1, round(fingers / (2 * TRUNK_STEP)))
    step = (row.columns[-1] - row.columns[0]) / (2 * count)
    width = snap(min(TRUNK_WIDTH, step - TRUNK_SPACE))
    least = kitmod.rule("via4_size") + 2 * kitmod.rule("met4_via4_enclosure")
    if width < least - 1e-9:
        raise VaractorError(f"a row of {fingers} fingers leaves {width} um for a met4 trunk, under the "
                            f"{least} um that one via4 needs (rules via4.1 and via4.4)")
    positions = {"VP": [], "VN": []}
    for index in range(2 * count):
        x = snap((index - (2 * count - 1) / 2) * step)
        positions["VP" if index % 2 == 0 else "VN"].append(x)
    return positions, width


def _shifted(shapes, trans):
    moved = Drawing()
    for shape in shapes:
        box = shape.box.transformed(trans)
        moved.rect(shape.layer, box.left, box.bottom, box.right, box.top, shape.net)
    return moved.shapes


def build(spec, kit, view):
    device = check(spec, kit)
    patterns = rows(spec.units, spec.row_units)
    letters = [place.with_dummies(row) for row in patterns]
    fingers = len(letters[0])
    layout = db.Layout()
    layout, row = _terminals(view, layout)
    if len(row.pads) != fingers or len(row.columns) != fingers + 1:
        raise VaractorError(f"{spec.name}: Magic drew {len(row.pads)} gates and {len(row.columns)} well contact "
                            f"columns for nf = {fingers}")
    if any(len(boxes) != 2 for boxes in row.pads):
        raise VaractorError(f"{spec.name}: Magic drew no gate contact on one side of a row")
    trunks, trunk_width = trunk_positions(row, fingers)
    upper = _row_drawing(letters[0], row, trunks)

    # ROWS, EVERY ODD ONE TURNED WITH VP AND VN EXCHANGED
    count = len(patterns)
    pitch = snap(2 * (_levels(row)[1] + TRACK_WIDTH / 2) + ROW_GAP)
    centres = [snap(((count - 1) / 2 - index) * pitch) for index in range(count)]
    drawing = Drawing()
    placed = []
    turns = []
    for index, y in enumerate(centres):
        if index % 2 == 0:
            turn = db.DTrans(0, y)
            drawing.extend(_shifted(upper.shapes, turn))
        else:
            turn = db.DTrans(2, False, 0, y)
            drawing.extend(_shifted(route.mirrored(upper.shapes, EXCHANGE), db.DTrans(0, y)))
        turns.append(turn)
        placed.append(Placed(view.gds, view.cell, db.DCplxTrans(turn)))

    # WELL SIDE TRUNKS
    side = snap(row.columns[-1] + SIDE_GAP)
    near, far = _levels(row)
    reach = max(abs(centres[0]) + far + TRACK_WIDTH / 2, 0.5)
    for x in (-side, side):
        drawing.rect("met3", x - SIDE_WIDTH / 2, -reach, x + SIDE_WIDTH / 2, reach, "W")
        for y in centres:
            for offset in (-CUT_PITCH / 2, CUT_PITCH / 2):
                half = kitmod.rule("via2_size") / 2
                drawing.rect("via2", x - half, y + offset - half, x + half, y + offset + half, "W")

    # MET4 TRUNKS AND MET5 STRAPS
    # The VP trunks rise to a met5 strap above the rows and the VN trunks fall to one below, so
    # that no VP metal lies over VN metal.
    enclosure = kitmod.rule("met5_via4_enclosure")
    via4 = kitmod.rule("via4_size")
    pitch = via4 + kitmod.rule("via4_space")
    low_end = snap(reach + TAP_PAD[1] / 2)
    strap_bottom = snap(low_end + STRAP_GAP)
    strap_top = snap(strap_bottom + max(kitmod.rule("met5_width"), (VIA4_ROWS - 1) * pitch + via4 + 2 * enclosure))
    vias = [snap((strap_bottom + strap_top) / 2 + (index - (VIA4_ROWS - 1) / 2) * pitch) for index in range(VIA4_ROWS)]
    across = int((trunk_width - 2 * kitmod.rule("met4_via4_enclosure") - via4) // pitch) + 1
    offsets = [(index - (across - 1) / 2) * pitch for index in range(across)]
    trunk_top = snap(vias[-1] + via4 / 2 + kitmod.rule("met4_via4_enclosure"))
    every = trunks["VP"] + trunks["VN"]
    strap_left = snap(min(every) - trunk_width / 2 - enclosure)
    strap_right = snap(max(every) + trunk_width / 2 + enclosure)
    for net, sign in (("VP", 1), ("VN", -1)):
        for x in trunks[net]:
            low, high = (-low_end, trunk_top) if sign > 0 else (-trunk_top, low_end)
            drawing.rect("met4", x - trunk_width / 2, low, x + trunk_width / 2, high, net)
            for y in vias:
                for offset in offsets:
                    drawing.rect("via4", x + offset - via4 / 2, sign * y - via4 / 2, x + offset + via4 / 2,
                                 sign * y + via4 / 2, net)
        low, high = (strap_bottom, strap_top) if sign > 0 else (-strap_top, -strap_bottom)
        drawing.rect("met5", strap_left, low, strap_right, high, net)

    # ONE N-WELL OVER EVERY ROW
    poly_enclosure = kitmod.rule("nwell_varactor_poly_enclosure")
    device_cell = layout.cell(view.cell)
    well = _region(layout, device_cell, "nwell").bbox().to_dtype(layout.dbu)
    poly = _region(layout, device_cell, "poly").bbox().to_dtype(layout.dbu).enlarged(poly_enclosure, poly_enclosure)
    well_box = db.DBox()
    for turn in turns:
        well_box += well.transformed(turn)
        well_box += poly.transformed(turn)
    drawing.rect("nwell", well_box.left, well_box.bottom, well_box.right, well_box.top)

    # RING
    extent = drawing.bbox()
    for turn in turns:
        extent += row.box.transformed(turn)
    span_x = max(abs(extent.left), abs(extent.right)) + RING_GAP
    span_y = max(abs(extent.bottom), abs(extent.top)) + RING_GAP
    inner = db.DBox(snap(-span_x), snap(-span_y), snap(span_x), snap(span_y))
    outer = tap_ring(drawing, inner, "B", "ptap")

    middle = snap((strap_bottom + strap_top) / 2)
    pins = [Pin("VP", "met5", db.DBox(-0.8, middle - 0.5, 0.8, middle + 0.5)),
            Pin("VN", "met5", db.DBox(-0.8, -middle - 0.5, 0.8, -middle + 0.5)),
            Pin("W", "met3", db.DBox(-side - SIDE_WIDTH / 2, -0.5, -side + SIDE_WIDTH / 2, 0.5)),
            Pin("B", "met1", db.DBox(outer.left, -0.5, inner.left, 0.5))]

    spice = subcircuit(spec.name, PORTS, _instances(spec, device, letters),
                       comment=f"written by nemo_tiles.primitives.varactor from the placement of {spec.name}")
    geometry = {"centres": centres, "trunks": trunks, "trunk_width": trunk_width, "vias": vias,
                "via4_across": across, "trunk_top": trunk_top,
                "side": side, "levels": (near, far)}
    wiring = _wiring(spec, device, letters, row, geometry).text(spec, device)
    return Primitive(spec.name, drawing, placed, pins, spice, wiring=wiring,
                     notes={"rows": ["".join(row_letters) for row_letters in letters], "nf_row": fingers,
                            "well_um": well_box, "geometry": geometry})


# NETLISTS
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


def _wiring(spec, device, letters, row, geometry):
    """The resistance of the drawn wiring as a network, one node at every tap. Each unit is split
    from its gate node to both gate pads. The well taps between fingers are taken as the well
    terminal of both neighbouring units, so one node stands for a row's well, joined to the strap
    through every contact column. The licon cuts on the gate and on the well taps are left out,
    because the kit's cap_var_lvt model holds their resistance (rcp1 and rcn) with that of the
    gate poly contacted at both ends."""
    ohms = kitmod.wire_resistance()
    network = Network()
    near, far = geometry["levels"]
    levels = {"VP": near, "VN": far}
    trunks = geometry["trunks"]
    side = geometry["side"]
    halves = len(letters) > 1
    trunk_taps = {(net, x): [] for net in ("VP", "VN") for x in trunks[net]}
    side_taps = {x: [] for x in (-side, side)}

    for index, (y, row_letters) in enumerate(zip(geometry["centres"], letters)):
        turned = index % 2 == 1

        # WELL OF THE ROW
        well = network.node("W")
        strap = network.node("W")
        contacts = [1 / (ohms["mcon"] / mcons + ohms["via1"]) for _, mcons in row.column_cuts]
        network.resistor(well, strap, 1 / sum(contacts))
        for x in (-side, side):
            end = network.node("W")
            network.resistor(strap, end, ohms["met2"] * side / STRAP_WIDTH + ohms["via2"] / 2)
            side_taps[x].append((y, end))

        # UNITS AND THEIR GATE PATHS
        buses = {}
        for finger, letter in enumerate(row_letters):
            x = row.pads[finger][0].center().x
            if turned:
                x = -x
            if letter == place.DUMMY:
                network.units.append((f"XD_r{index}f{finger}__dummy", well, well))
                continue
            local = GATE[letter]
            net = EXCHANGE[local] if turned else local
            name = "A" if net == "VP" else "B"
            gate = network.node(net)
            for pad, cuts in zip(row.pads[finger], row.pad_cuts[finger]):
                licons, mcons = cuts
                riser = abs(levels[local] - abs(pad.center().y))
                landing = network.node(net)
                network.resistor(gate, landing, ohms["mcon"] / mcons + ohms["met1"] * riser / RISER
                                 + ohms["via1"])
                side_sign = 1 if pad.center().y > 0 else -1
                buses.setdefault((net, side_sign), []).append((x, landing))
            group = "near" if not halves or (y > 0) == (net == "VP") else "far"
            network.units.append((f"X{name}_r{index}f{finger}__{net.lower()}_{group}", gate, well))

        # BUSES AND TAPS TO THE TRUNKS
        for (net, side_sign), taps in buses.items():
            local = EXCHANGE[net] if turned else net
            bus_y = y + (-side_sign if turned else side_sign) * levels[local]
            for x in trunks[net]:
                landing = network.node(net)
                top = network.node(net)
                network.resistor(landing, top, ohms["via2"] / 2 + ohms["via3"] / 2)
                taps.append((x, landing))
                trunk_taps[(net, x)].append((bus_y, top))
            network.chain(taps, ohms["met2"], TRACK_WIDTH)

    # TRUNKS UP TO THE STRAPS
    for (net, x), taps in trunk_taps.items():
        sign = 1 if net == "VP" else -1
        for y in geometry["vias"]:
            top = network.node(net)
            network.resistor(top, net, ohms["via4"] / geometry["via4_across"])
            taps.append((sign * y, top))
        network.chain(taps, ohms["met4"], geometry["trunk_width"])

    # WELL SIDE TRUNKS
    for x, taps in side_taps.items():
        if x < 0:
            taps.append((0.0, "W"))
        network.chain(taps, ohms["met3"], SIDE_WIDTH)
    return network
