"""The VBE difference of a ratioed pnp pair at equal emitter currents, kT/q ln N, against what pnp_dc prints."""

import math

from .mirror import RatioError, read_figures

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
KELVIN = 273.15

# The kit's model puts about 1.1 mV (2 %) more than kT/q ln 8 on the 1:8 pair at 10 uA and 27 C. The
# single unit carries eight times the current of each of the eight (its collector currents are 8.003
# times theirs), and the model's base charge qb grows with VBE and with current: the reverse Early
# voltage (var = 4.3 V) adds about 0.4 mV, the knee current (ikf = 0.39 mA) about 0.45 mV, and the base
# and emitter resistances about 0.1 mV. A swapped group reads -200 % and a 1:1 wiring -100 %, so 5 %
# separates them with room.
DVBE_TOLERANCE = 0.05

__all__ = ["DvbeError", "RatioError", "read_figures", "thermal_voltage", "expected_dvbe_mv", "compare"]


class DvbeError(ValueError):
    pass


def thermal_voltage(temp_c):
    """kT/q in volts at temp_c degrees Celsius."""
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise DvbeError(f"temperature {temp_c} C is at or under absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def expected_dvbe_mv(ratio, temp_c):
    """kT/q ln(ratio) in mV: the VBE of one unit minus that of ratio units in parallel at the same current."""
    if ratio <= 1:
        raise DvbeError(f"ratio {ratio}: a VBE difference needs the larger group to hold more than one unit")
    return 1000 * thermal_voltage(temp_c) * math.log(ratio)


def compare(measured_mv, expected_mv, tolerance=DVBE_TOLERANCE):
    """A line of measured against expected; raises if further off than tolerance (either sign)."""
    if not math.isfinite(measured_mv):
        raise DvbeError(f"dvbe = {measured_mv} is not a finite number")
    error = measured_mv / expected_mv - 1
    line = f"dvbe: {measured_mv:.3f} mV against kT/q ln N = {expected_mv:.3f} mV ({100 * error:+.2f} %)"
    if abs(error) > tolerance:
        raise DvbeError(f"beyond {100 * tolerance:.0f} %: {line}")
    return line
