import re

import klayout.db as db
import pytest

from nemo_tiles import netlist, place, route
from nemo_tiles.primitives.catalog import PAIRS
from nemo_tiles.primitives.rows import channel_order

from conftest import labels_on_metal, layer_region, read_gds


# PLACEMENT
@pytest.mark.parametrize("count", [2, 4, 8])
def test_rows_share_one_centroid(count):
    first, second = place.centroid_rows(count)
    middle = (len(first) - 1) / 2
    for row in (first, second):
        assert row.count("A") == row.count("B") == count
        assert place.centroid(row, "A") == place.centroid(row, "B") == middle


def test_second_row_is_the_half_turn_of_the_first():
    first, second = place.centroid_rows(4)
    assert "".join(first) == "ABBAABBA"
    assert "".join(second) == "BAABBAAB"
    assert second == [place.swap(letter) for letter in reversed(first)]


@pytest.mark.parametrize("count", [0, 1, 3])
def test_odd_or_empty_rows_are_refused(count):
    with pytest.raises(place.PlaceError, match="even"):
        place.centroid_rows(count)


def test_row_nets_share_the_source_between_sides():
    nets = place.row_nets(place.with_dummies(list("ABBA")), {"A": "P", "B": "N"}, {"A": "N", "B": "P"}, "S")
    assert nets.diffusions == ["P", "P", "S", "N", "S", "P", "P"]
    assert nets.gates == ["P", "N", "P", "P", "N", "P"]


# GATE CHANNELS
def test_channel_order_puts_the_busiest_net_first_in_either_order():
    assert channel_order(["N", "P", "P"]) == ["P", "N"]
    assert channel_order(["P", "N", "N"]) == ["N", "P"]
    assert channel_order(["P", "N"]) == ["N", "P"]
    assert channel_order(["N", "P"]) == ["N", "P"]


# MINIMUM AREA
def _square(area):
    side = area ** 0.5 * 1000
    return db.Region(db.Box(0, 0, round(side), round(side)))


def test_met1_piece_just_under_the_least_area_is_refused():
    with pytest.raises(route.AreaError, match="m1.6"):
        route.check_min_area(_square(0.0825), "met1", "met1_area")
    route.check_min_area(_square(0.0835), "met1", "met1_area")


def test_met2_piece_just_under_the_least_area_is_refused():
    with pytest.raises(route.AreaError, match="m2.6"):
        route.check_min_area(_square(0.0670), "met2", "met2_area")
    route.check_min_area(_square(0.0680), "met2", "met2_area")


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_no_met1_piece_under_the_least_area(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    route.check_min_area(layer_region(layout, top, "met1"), "met1", "met1_area")


# NETLISTS
def test_subcircuit_refuses_m():
    device = netlist.Instance("X1", "sky130_fd_pr__nfet_01v8", ("D", "G", "S", "B"), (("w", 2.0), ("m", 2)))
    with pytest.raises(ValueError, match="m="):
        netlist.subcircuit("bad", ("D", "G", "S", "B"), [device])


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_netlist_repeats_every_finger(built, spec):
    text = built[1][spec.name]["spice"].read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert not re.search(r"\bm\s*=", text)
    assert text.splitlines()[1] == f".subckt {spec.name} P N S B"
    sides = {"A": 0, "B": 0, "D": 0}
    for fields in devices:
        assert fields[5] == f"sky130_fd_pr__{spec.flavour}"
        assert fields[6] == f"w={spec.width / 2:g}" and fields[7] == f"l={spec.length:g}"
        sides[fields[0][1]] += 1
    assert sides == {"A": 2 * spec.fingers, "B": 2 * spec.fingers, "D": 4}
    for fields in devices:
        drain, gate, source = fields[1:4]
        if fields[0].startswith("XA"):
            assert gate == "N" and {drain, source} == {"P", "S"}
        elif fields[0].startswith("XB"):
            assert gate == "P" and {drain, source} == {"N", "S"}
        else:
            assert drain == gate == source


def test_width_on_each_side_is_fingers_times_unit_width(built):
    for spec in PAIRS:
        text = built[1][spec.name]["spice"].read_text()
        width = sum(float(re.search(r"w=([0-9.]+)", line).group(1))
                    for line in text.splitlines() if line.startswith("XA"))
        assert width == pytest.approx(spec.fingers * spec.width)


# PINS AND RING
@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_labels_sit_on_metal_of_their_layer(built, spec):
    labels_on_metal(built[1][spec.name], ["B", "N", "P", "S"])


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_ring_of_the_right_tap_encloses_every_gate(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    tap = layer_region(layout, top, "tap")
    rings = [polygon for polygon in tap.merged().each() if polygon.holes() == 1]
    assert rings, "no closed tap ring"
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    gates = layer_region(layout, top, "poly") & layer_region(layout, top, "diff")
    assert not gates.is_empty()
    assert (gates - inside).is_empty()
    implant = layer_region(layout, top, "psdm" if spec.flavour.startswith("n") else "nsdm")
    assert (db.Region(ring) - implant).is_empty()
    if spec.flavour.startswith("p"):
        assert (db.Region(ring) - layer_region(layout, top, "nwell")).is_empty()


@pytest.mark.parametrize("spec", [spec for spec in PAIRS if spec.flavour.endswith("lvt")], ids=lambda spec: spec.name)
def test_lvt_flavour_draws_the_lvt_implant(built, spec):
    layout, top = read_gds(built[1][spec.name]["gds"])
    gates = layer_region(layout, top, "poly") & layer_region(layout, top, "diff")
    assert (gates - layer_region(layout, top, "lvtn")).is_empty()
