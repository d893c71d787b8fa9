"""Closed tap rings with contacts along every side."""

import math

import klayout.db as db

from .kit import rule

BAND = 0.41            # tap, li and met1 width: licon plus 0.12 each side
CONTACT_PITCH = 0.48


def _contacts(drawing, layer, size, start, stop, fixed, horizontal, net):
    length = stop - start
    count = max(1, int(math.floor((length - size) / CONTACT_PITCH)) + 1)
    first = start + (length - (count - 1) * CONTACT_PITCH) / 2
    for index in range(count):
        centre = first + index * CONTACT_PITCH
        if horizontal:
            drawing.rect(layer, centre - size / 2, fixed - size / 2, centre + size / 2, fixed + size / 2, net)
        else:
            drawing.rect(layer, fixed - size / 2, centre - size / 2, fixed + size / 2, centre + size / 2, net)


def tap_ring(drawing, inner, net, kind="ptap", well=False):
    """A ring of p-tap (in the substrate) or n-tap (in an n-well) around the box inner.
    With well=True an n-ring also fills its whole inside with n-well. Returns the ring's outer box."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring: kind '{kind}' is neither ptap nor ntap")
    implant = "psdm" if kind == "ptap" else "nsdm"
    outer = db.DBox(inner.left - BAND, inner.bottom - BAND, inner.right + BAND, inner.top + BAND)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    grow = rule("implant_tap_enclosure")
    for side in sides:
        for layer in ("tap", "li", "met1"):
            drawing.rect(layer, side.left, side.bottom, side.right, side.top, net)
        drawing.rect(implant, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)

    margin = 0.2
    licon, mcon = rule("licon_size"), rule("mcon_size")
    for layer, size in (("licon", licon), ("mcon", mcon)):
        for side in sides[:2]:
            _contacts(drawing, layer, size, side.left + margin, side.right - margin, side.center().y, True, net)
        for side in sides[2:]:
            _contacts(drawing, layer, size, side.bottom + 0.24, side.top - 0.24, side.center().x, False, net)

    if kind == "ntap":
        enclosure = rule("nwell_tap_enclosure")
        if well:
            drawing.rect("nwell", outer.left - enclosure, outer.bottom - enclosure,
                         outer.right + enclosure, outer.top + enclosure)
        else:
            for side in sides:
                drawing.rect("nwell", side.left - enclosure, side.bottom - enclosure,
                             side.right + enclosure, side.top + enclosure)
    return outer
