"""Straps, via stacks and mirrored routes drawn with klayout.db."""

from dataclasses import dataclass, field

import klayout.db as db

from .kit import GRID, LAYERS, rule

TRACK_WIDTH = 0.30      # met2 strap: via enclosure 0.075 across, 0.085 along
TRUNK_WIDTH = 0.40      # met3 trunk


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Shape:
    layer: str
    box: db.DBox
    net: str = None


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)

    def rect(self, layer, left, bottom, right, top, net=None):
        if layer not in LAYERS:
            raise KeyError(f"layer {layer} is not a layer of the kit")
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.shapes.append(Shape(layer, box, net))

    def extend(self, shapes):
        self.shapes.extend(shapes)

    def bbox(self, layers=None):
        box = db.DBox()
        for shape in self.shapes:
            if layers is None or shape.layer in layers:
                box += shape.box
        return box


# VIAS
def via1(drawing, x, y, net, met1=True, met2=True):
    """A via between met1 and met2 at (x, y); met1 enclosure 0.055 across x and 0.085 along y."""
    half = rule("via1_size") / 2
    drawing.rect("via1", x - half, y - half, x + half, y + half, net)
    if met1:
        across = half + 0.055
        along = half + rule("met1_via1_enclosure")
        drawing.rect("met1", x - across, y - along, x + across, y + along, net)
    if met2:
        along = half + rule("met2_via1_enclosure")
        drawing.rect("met2", x - along, y - TRACK_WIDTH / 2, x + along, y + TRACK_WIDTH / 2, net)


def via2(drawing, x, y, net):
    half = rule("via2_size") / 2
    drawing.rect("via2", x - half, y - half, x + half, y + half, net)
    along = half + rule("met2_via2_enclosure")
    drawing.rect("met2", x - along, y - TRACK_WIDTH / 2, x + along, y + TRACK_WIDTH / 2, net)
    drawing.rect("met3", x - TRUNK_WIDTH / 2, y - half - 0.1, x + TRUNK_WIDTH / 2, y + half + 0.1, net)


def track(drawing, left, right, y, net, layer="met2"):
    drawing.rect(layer, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2, net)


def trunk(drawing, x, bottom, top, net):
    drawing.rect("met3", x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top, net)


# MIRRORED ROUTES
def half_turn(box, centre=(0.0, 0.0)):
    """The box turned by 180 degrees about centre, which is the point mirror of the box."""
    cx, cy = centre
    return db.DBox(snap(2 * cx - box.right), snap(2 * cy - box.top), snap(2 * cx - box.left), snap(2 * cy - box.bottom))


def mirrored(shapes, nets, centre=(0.0, 0.0)):
    """Point-mirror images of shapes, each net renamed by the map nets (others keep their names)."""
    return [Shape(shape.layer, half_turn(shape.box, centre), nets.get(shape.net, shape.net)) for shape in shapes]


# CHECKS
class AreaError(ValueError):
    pass


def check_min_area(drawing_region, layer, rule_key):
    """Every merged piece of a layer meets the kit's least area."""
    least = rule(rule_key)
    for polygon in drawing_region.merged().each():
        area = polygon.area() * 1e-6
        if area < least - 1e-9:
            box = polygon.bbox()
            raise AreaError(f"{layer}: a piece of {area:.4f} um2 at ({box.left / 1000:.3f}, "
                            f"{box.bottom / 1000:.3f}) is under {least} um2 ({rule_key.split('_')[0]}, "
                            f"rule {_name(rule_key)})")


def _name(rule_key):
    from .kit import RULES
    return RULES[rule_key].name
