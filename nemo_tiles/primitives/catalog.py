"""The primitive cells that the project builds and signs off."""

from .mim import MimSpec
from .pair import PairSpec
from .ring import RingSpec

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

CELLS = PAIRS + RINGS

# MIM ARRAYS
MIM_UNIT = 12.0         # um square, about 296 fF at tt
SWITCH_FINGERS = 28     # of 7 um for each unit, 196 um
MIMS = [
    MimSpec("mim_array_u2", 2, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
    MimSpec("mim_array_u4", 4, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
    MimSpec("mim_array_u8", 8, MIM_UNIT, MIM_UNIT, 7.0, SWITCH_FINGERS, 0.15),
]
CELLS += MIMS
