"""Closed tap rings and deep n-well rings, with contacts along every side."""

import math

import klayout.db as db

from .kit import RULES, rule

BAND = 0.41            # tap, li and met1 width: licon plus 0.12 each side
CONTACT_PITCH = 0.48


class RingError(ValueError):
    pass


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


def grown(box, distance):
    return db.DBox(box.left - distance, box.bottom - distance, box.right + distance, box.top + distance)


def _sides(inner, outer):
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _band(drawing, inner, net, implant):
    """Tap, li and met1 around inner, one BAND wide, with licon and mcon along all four sides."""
    outer = grown(inner, BAND)
    sides = _sides(inner, outer)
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
    return outer, sides


def tap_ring(drawing, inner, net, kind="ptap", well=False):
    """A ring of p-tap (in the substrate) or n-tap (in an n-well) around the box inner.
    With well=True an n-ring also fills its whole inside with n-well. Returns the ring's outer box."""
    if kind not in ("ptap", "ntap"):
        raise RingError(f"ring: kind '{kind}' is neither ptap nor ntap")
    implant = "psdm" if kind == "ptap" else "nsdm"
    outer, sides = _band(drawing, inner, net, implant)

    if kind == "ntap":
        enclosure = rule("nwell_tap_enclosure")
        if well:
            box = grown(outer, enclosure)
            drawing.rect("nwell", box.left, box.bottom, box.right, box.top)
        else:
            for side in sides:
                drawing.rect("nwell", side.left - enclosure, side.bottom - enclosure,
                             side.right + enclosure, side.top + enclosure)
    return outer


def dnwell_ring(drawing, opening, net):
    """Deep n-well under the box opening, closed by an n-well ring with an n-tap ring in it.
    The opening is the isolated p-well left clear of n-well. Returns the n-well's outer box."""
    overlap = rule("nwell_dnwell_overlap")
    dnwell = grown(opening, overlap)
    if min(dnwell.width(), dnwell.height()) < rule("dnwell_width") - 1e-9:
        raise RingError(f"ring: an opening of {opening.width():.3f} x {opening.height():.3f} um gives deep "
                        f"n-well {min(dnwell.width(), dnwell.height()):.3f} um wide, under "
                        f"{rule('dnwell_width')} um (rule {RULES['dnwell_width'].name})")
    drawing.rect("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)

    # N-TAP IN THE WELL RING
    tap_inner = grown(opening, rule("nwell_tap_enclosure"))
    _band(drawing, tap_inner, net, "nsdm")

    # N-WELL ACROSS THE DEEP N-WELL EDGE
    outer = grown(dnwell, rule("nwell_dnwell_enclosure"))
    for side in _sides(opening, outer):
        drawing.rect("nwell", side.left, side.bottom, side.right, side.top)
    return outer
