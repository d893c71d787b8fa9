"""SKY130 layers, the rules that the placer, router and rings use, and device names."""

import os
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "poly_res": (66, 13),
    "pnp": (82, 44),
    "npn": (82, 20),
    "diode": (81, 23),
}


# MIM LAYERS
LAYERS.update({
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
})

# Labels and pin shapes sit on a metal's own layer number with these datatypes.
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

ROUTING_LAYERS = ("li", "mcon", "met1", "via1", "met2", "via2", "met3")


@dataclass(frozen=True)
class Rule:
    name: str       # name in the kit's periodic table
    value: float    # um, or um2 for an area
    text: str


def _rules(*rows):
    return {key: Rule(name, value, text) for key, name, value, text in rows}


# RULES
RULES = _rules(
    ("poly_space", "poly.2", 0.21, "poly spacing"),
    ("diff_space", "difftap.3", 0.27, "diffusion and tap spacing"),
    ("tap_width", "difftap.1", 0.15, "tap width"),
    ("licon_size", "licon.1", 0.17, "licon size"),
    ("licon_space", "licon.2", 0.17, "licon spacing"),
    ("tap_licon_enclosure", "licon.7", 0.12, "tap enclosure of licon"),
    ("li_width", "li.1", 0.17, "li width"),
    ("li_licon_enclosure", "li.5", 0.08, "li enclosure of licon on two adjacent edges"),
    ("mcon_size", "ct.1", 0.17, "mcon size"),
    ("mcon_space", "ct.2", 0.19, "mcon spacing"),
    ("met1_mcon_enclosure", "m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges"),
    ("met1_width", "m1.1", 0.14, "met1 width"),
    ("met1_space", "m1.2", 0.14, "met1 spacing"),
    ("met1_area", "m1.6", 0.083, "met1 area"),
    ("via1_size", "via.1a", 0.15, "via size"),
    ("via1_space", "via.2", 0.17, "via spacing"),
    ("met1_via1_enclosure", "via.5a", 0.085, "met1 enclosure of via on two adjacent edges"),
    ("met2_via1_enclosure", "m2.5", 0.085, "met2 enclosure of via on two adjacent edges"),
    ("met2_width", "m2.1", 0.14, "met2 width"),
    ("met2_space", "m2.2", 0.14, "met2 spacing"),
    ("met2_area", "m2.6", 0.0676, "met2 area"),
    ("via2_size", "via2.1a", 0.2, "via2 size"),
    ("via2_space", "via2.2", 0.2, "via2 spacing"),
    ("met2_via2_enclosure", "via2.5", 0.085, "met2 enclosure of via2 on two adjacent edges"),
    ("met3_via2_enclosure", "m3.4", 0.065, "met3 enclosure of via2"),
    ("met3_width", "m3.1", 0.3, "met3 width"),
    ("met3_space", "m3.2", 0.3, "met3 spacing"),
    ("implant_tap_enclosure", "psd.5a", 0.125, "implant enclosure of tap"),
    ("implant_width", "psd.1", 0.38, "implant width"),
    ("implant_space", "psd.2", 0.38, "implant spacing"),
    ("nwell_width", "nwell.1", 0.84, "n-well width"),
    ("nwell_tap_enclosure", "difftap.10", 0.18, "n-well enclosure of n-tap"),
    ("nwell_pdiff_enclosure", "difftap.8", 0.18, "n-well enclosure of p-diffusion"),
    ("ndiff_nwell_space", "difftap.9", 0.34, "n-diffusion to n-well spacing"),
    ("dnwell_width", "dnwell.2", 3.0, "deep n-well width"),
    ("nwell_dnwell_enclosure", "nwell.5", 0.4, "n-well enclosure of deep n-well, outside its edge"),
    ("nwell_dnwell_overlap", "nwell.6", 1.03, "n-well overlap of deep n-well, inside its edge"),
)

# VARACTOR RULES
RULES.update(_rules(
    ("varactor_length", "varac.1", 0.18, "varactor channel length"),
    ("varactor_width", "varac.2", 1.0, "varactor channel width"),
    ("nwell_varactor_poly_enclosure", "varac.5", 0.15, "n-well enclosure of poly over a varactor channel"),
))


# MIM RULES
RULES.update(_rules(
    ("capm_space", "capm.2a", 0.84, "capm spacing"),
    ("capm_plate_space", "capm.2b", 1.2, "spacing of bottom plates, each capm grown by the met3 enclosure"),
    ("met3_capm_enclosure", "capm.3", 0.14, "met3 enclosure of capm"),
    ("met3_capm_space", "capm.11", 1.34, "capm spacing to met3 of another plate (Magic's value, the larger)"),
    ("met3_area", "m3.6", 0.24, "met3 area"),
    ("met3_wide_space", "m3.3cd", 0.4, "spacing of met3 wider than 3 um"),
    ("via3_size", "via3.1", 0.2, "via3 size"),
    ("via3_space", "via3.2", 0.2, "via3 spacing"),
    ("met3_via3_enclosure", "via3.5", 0.09, "met3 enclosure of via3 on two adjacent edges"),
    ("met4_via3_enclosure", "m4.3", 0.065, "met4 enclosure of via3"),
    ("met4_width", "m4.1", 0.3, "met4 width"),
    ("met4_wide_space", "m4.5ab", 0.4, "spacing of met4 wider than 3 um"),
    ("met4_area", "m4.4a", 0.24, "met4 area"),
    ("via4_size", "via4.1", 0.8, "via4 size"),
    ("via4_space", "via4.2", 0.8, "via4 spacing"),
    ("met4_via4_enclosure", "via4.4", 0.19, "met4 enclosure of via4"),
    ("met5_via4_enclosure", "m5.3", 0.31, "met5 enclosure of via4"),
    ("met5_width", "m5.1", 1.6, "met5 width"),
    ("met5_area", "m5.4", 4.0, "met5 area"),
))


def rule(key):
    return RULES[key].value


# WIRE RESISTANCE
# Magic's names in the typical extraction style of the kit's technology file
SHEETS = {"li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4", "met5": "allm5"}
CUTS = {"licon_poly": "pc", "licon_ntap": "nsc", "mcon": "mcon", "via1": "m2c", "via2": "m3c",
        "via3": "via3", "via4": "via4"}


def tech_resistances(path):
    """Sheet resistance (ohm a square) of each 'resist' type and resistance (ohm a cut) of each 'contact'
    type, from the first style of the 'extract' section of a Magic tech file and its default variant '()',
    where both are in milliohms."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"tech: {path} does not exist")
    found = {"resist": {}, "contact": {}}
    section = False
    active = True
    styles = 0
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        fields = raw.split("#")[0].split()
        if not fields:
            continue
        if not section:
            section = fields == ["extract"]
            continue
        if fields == ["end"]:
            break
        if fields[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
        if fields[0] == "variants" and len(fields) > 1:
            active = fields[1] == "*" or "()" in fields[1].split(",")
        if fields[0] not in found or not active:
            continue
        if len(fields) < 3:
            raise KitError(f"tech: {path}:{number}: '{raw.strip()}' has no value")
        if fields[2] == "None":
            continue
        try:
            value = float(fields[2]) / 1000.0
        except ValueError:
            raise KitError(f"tech: {path}:{number}: '{fields[2]}' is no number") from None
        names = fields[1].split("/")[0].strip("()").split(",")
        for name in names:
            found[fields[0]][name] = value
    if not section:
        raise KitError(f"tech: {path} has no extract section")
    for kind, values in found.items():
        if not values:
            raise KitError(f"tech: the extract section of {path} has no '{kind}' line")
    return found


def wire_resistance(tech=None):
    """The sheet and cut resistances that our own wiring uses, by layer name."""
    if tech is None:
        tech = load().root / "libs.tech" / "magic" / "sky130A.tech"
    found = tech_resistances(tech)
    table = {key: ("resist", name) for key, name in SHEETS.items()}
    table.update({key: ("contact", name) for key, name in CUTS.items()})
    missing = [f"{kind} {name}" for kind, name in table.values() if name not in found[kind]]
    if missing:
        raise KitError(f"kit: {tech} gives no typical value for {', '.join(missing)}")
    return {key: found[kind][name] for key, (kind, name) in table.items()}


# DEVICES
@dataclass(frozen=True)
class Mosfet:
    name: str            # sky130_fd_pr model name
    polarity: str        # "n" or "p"
    w_min: float         # least width with a model in the kit
    l_min: float         # least length that Magic's generator draws for this flavour
    w_rule: str
    l_rule: str


MOSFETS = {
    "nfet_01v8": Mosfet("sky130_fd_pr__nfet_01v8", "n", 0.42, 0.15, "difftap.2", "poly.1a"),
    "pfet_01v8": Mosfet("sky130_fd_pr__pfet_01v8", "p", 0.42, 0.15, "difftap.2", "poly.1a"),
    "nfet_01v8_lvt": Mosfet("sky130_fd_pr__nfet_01v8_lvt", "n", 0.42, 0.15, "difftap.2", "poly.1a"),
    "pfet_01v8_lvt": Mosfet("sky130_fd_pr__pfet_01v8_lvt", "p", 0.42, 0.35, "difftap.2", "poly.1b"),
}


# VARACTORS
@dataclass(frozen=True)
class Varactor:
    name: str            # sky130_fd_pr model name
    w_rule: str          # key of RULES for the least channel width
    l_rule: str          # key of RULES for the least channel length


VARACTORS = {
    "cap_var_lvt": Varactor("sky130_fd_pr__cap_var_lvt", "varactor_width", "varactor_length"),
}


# BIPOLARS
@dataclass(frozen=True)
class Bipolar:
    name: str            # sky130_fd_pr model name; the kit holds the device only as a fixed layout
    emitter: float       # um, side of the square emitter
    area: float          # um2, emitter area that Magic's extraction finds


BIPOLARS = {
    "pnp_05v5_W3p40L3p40": Bipolar("sky130_fd_pr__pnp_05v5_W3p40L3p40", 3.4, 11.56),
}
BIPOLAR_MODELS = frozenset(device.name for device in BIPOLARS.values())


@dataclass
class Kit:
    name: str
    root: Path
    layers: dict = field(default_factory=lambda: dict(LAYERS))

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def generator_sources(self):
        magic = self.root / "libs.tech" / "magic"
        return [magic / f"{self.name}.tcl", magic / f"{self.name}.tech"]


class KitError(ValueError):
    pass


def load(name="sky130A"):
    """The kit named, from PDK_ROOT; only sky130A is supported."""
    if name != "sky130A":
        raise KitError(f"kit: '{name}' is not a kit of this library (only sky130A is)")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("kit: PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not (root / "libs.tech" / "magic" / f"{name}.magicrc").is_file():
        raise KitError(f"kit: {root} holds no Magic set-up for {name}")
    return Kit(name, root)


def mosfet(flavour):
    if flavour not in MOSFETS:
        known = ", ".join(sorted(MOSFETS))
        raise KitError(f"device: '{flavour}' is not a device of the kit that this library draws ({known})")
    return MOSFETS[flavour]


def varactor(flavour):
    if flavour not in VARACTORS:
        known = ", ".join(sorted(VARACTORS))
        raise KitError(f"device: '{flavour}' is not a varactor of the kit that this library draws ({known})")
    return VARACTORS[flavour]


def bipolar(name):
    if name not in BIPOLARS:
        known = ", ".join(sorted(BIPOLARS))
        raise KitError(f"device: '{name}' is not a bipolar of the kit that this library draws ({known})")
    return BIPOLARS[name]


# POLY RESISTORS
LAYERS.update({
    "urpm": (79, 20),
})

RULES.update(_rules(
    ("poly_res_space", "poly.9", 0.48, "poly resistor spacing to poly, and to diffusion or tap"),
))


@dataclass(frozen=True)
class PolyResistor:
    name: str            # family of sky130_fd_pr models, one for each fixed width
    widths: dict         # um -> model name
    l_min: float         # least length that Magic's generator draws (its lmin)

    def model(self, width):
        if width not in self.widths:
            known = ", ".join(f"{value:g}" for value in sorted(self.widths))
            raise KitError(f"width: {width} um is not a width of {self.name}; the kit draws {known} um only")
        return self.widths[width]


POLY_RESISTORS = {
    "res_xhigh_po": PolyResistor(
        "sky130_fd_pr__res_xhigh_po",
        {0.35: "sky130_fd_pr__res_xhigh_po_0p35", 0.69: "sky130_fd_pr__res_xhigh_po_0p69",
         1.41: "sky130_fd_pr__res_xhigh_po_1p41", 2.85: "sky130_fd_pr__res_xhigh_po_2p85",
         5.73: "sky130_fd_pr__res_xhigh_po_5p73"},
        0.5),
}


def poly_resistor(flavour):
    if flavour not in POLY_RESISTORS:
        known = ", ".join(sorted(POLY_RESISTORS))
        raise KitError(f"device: '{flavour}' is not a poly resistor of the kit that this library draws ({known})")
    return POLY_RESISTORS[flavour]
