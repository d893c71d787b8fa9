"""Ring primitives: a p-tap ring and a deep n-well ring, each alone around an empty opening."""

from dataclasses import dataclass

import klayout.db as db

from ..netlist import subcircuit
from ..pins import Pin
from ..rings import BAND, RingError, dnwell_ring, tap_ring
from ..route import Drawing, snap
from .cell import Primitive

KINDS = {"ptap": "B", "dnwell": "NW"}       # kind -> port on the ring's met1
PIN_HEIGHT = 1.0


@dataclass(frozen=True)
class RingSpec:
    name: str
    kind: str           # ptap or dnwell
    width: float        # opening, um: inside the tap for ptap, the p-well clear of n-well for dnwell
    height: float

    @property
    def port(self):
        return KINDS[self.kind]

    def requests(self, kit):
        check(self)
        return []

    def build(self, kit, views):
        return build(self)


def check(spec):
    if spec.kind not in KINDS:
        raise RingError(f"{spec.name}: kind = '{spec.kind}'; a ring primitive is one of {', '.join(KINDS)}")
    for label, value in (("width", spec.width), ("height", spec.height)):
        if not value > 0:
            raise RingError(f"{spec.name}: {label} = {value} um; the opening must be larger than zero")
        if snap(value / 2) != value / 2:
            raise RingError(f"{spec.name}: {label} = {value} um; half of it must lie on the 0.005 um grid")


def build(spec):
    check(spec)
    opening = db.DBox(-spec.width / 2, -spec.height / 2, spec.width / 2, spec.height / 2)
    port = spec.port
    drawing = Drawing()
    if spec.kind == "ptap":
        tap_inner = opening
        outer = tap_ring(drawing, opening, port, "ptap")
    else:
        outer = dnwell_ring(drawing, opening, port)
        tap_inner = drawing.bbox(["tap"]).enlarged(-BAND, -BAND)

    pins = [Pin(port, "met1", db.DBox(tap_inner.left - BAND, -PIN_HEIGHT / 2, tap_inner.left, PIN_HEIGHT / 2))]
    spice = subcircuit(spec.name, [port], [],
                       comment=f"written by nemo_tiles.primitives.ring for {spec.name}, a ring with no device")
    return Primitive(spec.name, drawing, [], pins, spice,
                     notes={"opening_um": [spec.width, spec.height], "outer_um": [outer.width(), outer.height()]})
