"""The primitive cells that the project builds and signs off."""

from .mim import MimSpec
from .mirror import MirrorSpec
from .pair import PairSpec
from .pnp import PnpSpec
from .resistor import ResistorSpec
from .ring import RingSpec
from .varactor import VaractorSpec

# PAIRS
UNIT_WIDTH = 4.0        # um, drawn as two fingers of 2 um
PAIRS = [
    PairSpec("pair_nfet_f2", "nfet_01v8", 2, UNIT_WIDTH, 0.15),
    PairSpec("pair_nfet_f4", "nfet_01v8", 4, UNIT_WIDTH, 0.15),
    PairSpec("pair_nfet_f8", "nfet_01v8", 8, UNIT_WIDTH, 0.15),
    PairSpec("pair_pfet_f2", "pfet_01v8", 2, UNIT_WIDTH, 0.15),
    PairSpec("pair_pfet_f4", "pfet_01v8", 4, UNIT_WIDTH, 0.15),
    PairSpec("pair_pfet_f8", "pfet_01v8", 8, UNIT_WIDTH, 0.15),
    PairSpec("pair_nfet_lvt_f4", "nfet_01v8_lvt", 4, UNIT_WIDTH, 0.15),
    PairSpec("pair_pfet_lvt_f4", "pfet_01v8_lvt", 4, UNIT_WIDTH, 0.35),
]

# RINGS
RINGS = [
    RingSpec("ring_ptap_s", "ptap", 5.0, 5.0),
    RingSpec("ring_ptap_m", "ptap", 10.0, 10.0),
    RingSpec("ring_ptap_l", "ptap", 20.0, 20.0),
    RingSpec("ring_dnw_s", "dnwell", 5.0, 5.0),
    RingSpec("ring_dnw_m", "dnwell", 10.0, 10.0),
    RingSpec("ring_dnw_l", "dnwell", 20.0, 20.0),
]

# MIRRORS
# M6, M5 and M7 of the tail mirror in section III of "A Low-Power Low-Phase-Noise LC VCO With
# MEMS Cu Inductors" are 50, 150 and 200 um wide.
MIRROR_RATIO = (1, 3, 4)
MIRROR_WIDTH = 8.0      # um, drawn as four fingers of 2 um
MIRROR_LENGTH = 0.5     # um
MIRRORS = [
    MirrorSpec("mirror_pfet_u8", "pfet_01v8", 8, MIRROR_RATIO, MIRROR_WIDTH, MIRROR_LENGTH),
    MirrorSpec("mirror_pfet_u16", "pfet_01v8", 16, MIRROR_RATIO, MIRROR_WIDTH, MIRROR_LENGTH),
    MirrorSpec("mirror_pfet_u24", "pfet_01v8", 24, MIRROR_RATIO, MIRROR_WIDTH, MIRROR_LENGTH),
]

# VARACTORS
VARACTOR_WIDTH = 1.0      # um, the shortest unit: highest Q at 2.44 GHz
VARACTOR_LENGTH = 0.18
VARACTORS = [
    VaractorSpec("varactor_u4", 4, VARACTOR_WIDTH, VARACTOR_LENGTH, row_units=4),
    VaractorSpec("varactor_u8", 8, VARACTOR_WIDTH, VARACTOR_LENGTH, row_units=4),
    VaractorSpec("varactor_u16", 16, VARACTOR_WIDTH, VARACTOR_LENGTH, row_units=4),
    VaractorSpec("varactor_u2048", 2048, VARACTOR_WIDTH, VARACTOR_LENGTH, row_units=128),
    # The core's array: 2 um units tune about twice the capacitance of 1 um units for the same wiring.
    VaractorSpec("varactor_w2_u1536", 1536, 2.0, VARACTOR_LENGTH, row_units=128),
]

# MIM ARRAYS
MIM_UNIT = 12.0         # um square, about 296 fF at tt
SWITCH_FINGERS = 28     # of 7 um for each unit, 196 um
MIMS = [
    MimSpec("mim_array_u2", 2, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
    MimSpec("mim_array_u4", 4, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
    MimSpec("mim_array_u8", 8, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
]

# PNP ARRAYS
# pnp_05v5_W3p40L3p40, the device that the plan's bias figures were run with.
PNP_DEVICE = "pnp_05v5_W3p40L3p40"
PNPS = [
    PnpSpec("pnp_u1", PNP_DEVICE, 1, (1,)),
    PnpSpec("pnp_u4", PNP_DEVICE, 4, (1, 1)),
    PnpSpec("pnp_u9", PNP_DEVICE, 9, (1, 8)),
]

# POLY RESISTORS
# Two units give about 1.1 kohm at tt, the resistor of a VBE/R reference near 0.6 mA.
RESISTOR_WIDTH = 5.73       # um, the widest unit: least mismatch and the smallest share of end resistance
RESISTOR_LENGTH = 1.47      # um
RESISTORS = [
    ResistorSpec("res_xhigh_u2", 2, RESISTOR_WIDTH, RESISTOR_LENGTH),
    ResistorSpec("res_xhigh_u4", 4, RESISTOR_WIDTH, RESISTOR_LENGTH),
    ResistorSpec("res_xhigh_u8", 8, RESISTOR_WIDTH, RESISTOR_LENGTH),
]

CELLS = PAIRS + MIRRORS + RINGS + VARACTORS + MIMS + RESISTORS + PNPS
