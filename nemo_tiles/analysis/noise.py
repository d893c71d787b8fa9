"""Phase noise from Leeson's expression and the power-frequency FOM, with the locked limits that judge them."""

import math
import tomllib
from pathlib import Path

BOLTZMANN = 1.380649e-23        # J/K
ROOM_K = 300.0
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
PHASE_NOISE = "noise.pn_600k_dbc"
FOM = "noise.fom_db"


class NoiseError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} = {value} must be a positive finite number")


# FOM
def fom_db(phase_noise_dbc, offset_hz, carrier_hz, power_mw, temperature_k=ROOM_K):
    """Expression (1) of "A Low-Power Low-Phase-Noise LC VCO With MEMS Cu Inductors" (section IV):
    10 log[kT / P (f0 / foff)^2] - L{foff}, with P the supply power."""
    _positive(offset_hz=offset_hz, carrier_hz=carrier_hz, power_mw=power_mw, temperature_k=temperature_k)
    if not math.isfinite(phase_noise_dbc):
        raise NoiseError(f"phase_noise_dbc = {phase_noise_dbc} is no finite number")
    normalised = BOLTZMANN * temperature_k / (1e-3 * power_mw) * (carrier_hz / offset_hz) ** 2
    return 10 * math.log10(normalised) - phase_noise_dbc


# LEESON
def signal_power(swing_vpp, tank_resistance_ohm):
    """Power of the differential swing in the tank's parallel resistance, (Vpp / 2 sqrt 2)^2 / Rp."""
    _positive(swing_vpp=swing_vpp, tank_resistance_ohm=tank_resistance_ohm)
    return (swing_vpp / (2 * math.sqrt(2))) ** 2 / tank_resistance_ohm


def leeson_dbc(offset_hz, carrier_hz, tank_q, swing_vpp=None, tank_resistance_ohm=None, signal_power_w=None,
               noise_factor=2.0, temperature_k=ROOM_K, flicker_corner_hz=0.0):
    """Expression (1) of "Design and Performance Analysis of VCO for Standard GSM Using MEMS" (section 2),
    2 k T F / Ps (f0 / (2 Q fm))^2 (1 + fc / fm), in dBc/Hz. The signal power is given, or is taken from
    the differential swing in the tank resistance."""
    _positive(offset_hz=offset_hz, carrier_hz=carrier_hz, tank_q=tank_q, noise_factor=noise_factor,
              temperature_k=temperature_k)
    if flicker_corner_hz < 0 or not math.isfinite(flicker_corner_hz):
        raise NoiseError(f"flicker_corner_hz = {flicker_corner_hz} must be zero or positive")
    from_swing = swing_vpp is not None or tank_resistance_ohm is not None
    if from_swing == (signal_power_w is not None):
        raise NoiseError("give either swing_vpp with tank_resistance_ohm, or signal_power_w")
    if from_swing:
        if swing_vpp is None or tank_resistance_ohm is None:
            raise NoiseError("the signal power from the swing needs both swing_vpp and tank_resistance_ohm")
        power = signal_power(swing_vpp, tank_resistance_ohm)
    else:
        _positive(signal_power_w=signal_power_w)
        power = signal_power_w

    # The paper's text prints the flicker factor squared, which would give 1/f^4 under the corner that
    # its own words name the 1/f^3 corner. Leeson's single power is taken.
    density = (2 * BOLTZMANN * temperature_k * noise_factor / power * (carrier_hz / (2 * tank_q * offset_hz)) ** 2
               * (1 + flicker_corner_hz / offset_hz))
    return 10 * math.log10(density)


# LOCKED LIMITS
def limit(figure, path=LIMITS):
    """(min, max) of the row that judges figure in the locked limits file; None where a side is open."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"limits: {path} does not exist")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise NoiseError(f"limits: {path} is no TOML file ({error})") from None
    found = [row for row in rows if row.get("figure") == figure and "samples" not in row]
    if len(found) != 1:
        raise NoiseError(f"limits: {path} has {len(found)} rows for {figure}, not one")
    low, high = found[0].get("min"), found[0].get("max")
    if low is None and high is None:
        raise NoiseError(f"limits: the row for {figure} gives neither min nor max")
    return low, high


def meets(figure, value, path=LIMITS):
    """Whether value holds the locked row of figure; a value that is no finite number fails."""
    low, high = limit(figure, path)
    if not math.isfinite(value):
        raise NoiseError(f"{figure} = {value} is no finite number")
    return (low is None or value >= low) and (high is None or value <= high)
