import math

import pytest

from nemo_tiles.analysis import noise
from nemo_tiles.analysis.noise import NoiseError

from conftest import CASES

TABLE_TOLERANCE_DB = 0.2
PLAN_TOLERANCE_DB = 1.0
OFFSET = 600e3
INDUCTOR = 1.53e-9
CARRIER = 2.44e9
SS_KELVIN = 398.15


def tank_resistance(q, carrier=CARRIER):
    return q * 2 * math.pi * carrier * INDUCTOR


# TABLE I OF THE MEMS Cu INDUCTOR PAPER
# Rows as the table prints them: supply power (mW), carrier (GHz), offset (Hz), phase noise (dBc/Hz), FOM (dB).
@pytest.mark.parametrize("power_mw, carrier_ghz, offset_hz, phase_noise, fom", [
    (6.3, 2.8, 600e3, -121.0, 12.5),        # this work, CMOS MEMS
    (6.3, 2.2, 600e3, -115.0, 4.4),         # this work, CMOS STD
    (6.3, 2.78, 600e3, -121.0, 12.5),       # the carrier of section IV's text
    (6.3, 2.18, 600e3, -115.0, 4.4),
    (18.2, 2.0, 100e3, -106.0, 5.6),        # Ref [5]
    (15.0, 2.6, 600e3, -122.0, 9.1),        # Ref [7]
    (2.8, 2.8, 1e6, -122.0, 12.8),          # Ref [8]
])
def test_fom_reproduces_table_one(power_mw, carrier_ghz, offset_hz, phase_noise, fom):
    assert noise.fom_db(phase_noise, offset_hz, carrier_ghz * 1e9, power_mw) == pytest.approx(fom,
                                                                                             abs=TABLE_TOLERANCE_DB)


def test_fom_rows_differ_by_the_papers_eight_point_one_db():
    mems = noise.fom_db(-121.0, 600e3, 2.78e9, 6.3)
    standard = noise.fom_db(-115.0, 600e3, 2.18e9, 6.3)
    assert mems - standard == pytest.approx(8.1, abs=TABLE_TOLERANCE_DB)


@pytest.mark.parametrize("fom, holds", [(12.4, False), (12.6, True)])
def test_fom_limit_through_the_function(fom, holds):
    phase_noise = noise.fom_db(0.0, OFFSET, CARRIER, 3.0) - fom
    value = noise.fom_db(phase_noise, OFFSET, CARRIER, 3.0)
    assert value == pytest.approx(fom)
    assert noise.meets(noise.FOM, value) is holds


# LEESON
def test_leeson_hand_calculation_at_one_point():
    # Q 11 with 1.53 nH at 2.44 GHz is 258.02 ohm. 1.3 Vpp is 0.4596 V rms, so Ps = 0.21125 / 258.02
    # = 0.81873 mW. 2 k T F = 1.6568e-20 J at 300 K and F = 2, and (f0 / 2 Q fm)^2 = 184.85^2 = 34169.
    # 1.6568e-20 / 0.81873e-3 * 34169 = 6.915e-13, which is -121.60 dBc/Hz.
    value = noise.leeson_dbc(OFFSET, CARRIER, 11, swing_vpp=1.3, tank_resistance_ohm=tank_resistance(11))
    assert value == pytest.approx(-121.60, abs=0.02)


def test_leeson_at_the_plan_point_at_the_slow_corner():
    value = noise.leeson_dbc(OFFSET, CARRIER, 11, swing_vpp=1.3, tank_resistance_ohm=tank_resistance(11),
                             temperature_k=SS_KELVIN)
    assert value == pytest.approx(-120.0, abs=PLAN_TOLERANCE_DB)


@pytest.mark.xfail(strict=True, reason="at 300 K the expression gives -121.6 dBc/Hz, 1.6 dB under the plan's "
                                       "-120; the plan's figure is met only at the slow corner's 125 C")
def test_leeson_at_the_plan_point_at_room_temperature():
    value = noise.leeson_dbc(OFFSET, CARRIER, 11, swing_vpp=1.3, tank_resistance_ohm=tank_resistance(11))
    assert value == pytest.approx(-120.0, abs=PLAN_TOLERANCE_DB)


def test_signal_power_given_or_from_the_swing_agree():
    resistance = tank_resistance(11)
    power = noise.signal_power(1.3, resistance)
    assert power == pytest.approx(0.21125 / resistance)
    assert noise.leeson_dbc(OFFSET, CARRIER, 11, signal_power_w=power) == pytest.approx(
        noise.leeson_dbc(OFFSET, CARRIER, 11, swing_vpp=1.3, tank_resistance_ohm=resistance))


def test_leeson_slopes():
    base = noise.leeson_dbc(OFFSET, CARRIER, 11, signal_power_w=1e-3)
    assert noise.leeson_dbc(2 * OFFSET, CARRIER, 11, signal_power_w=1e-3) == pytest.approx(base - 6.021, abs=1e-3)
    assert noise.leeson_dbc(OFFSET, CARRIER, 22, signal_power_w=1e-3) == pytest.approx(base - 6.021, abs=1e-3)
    assert noise.leeson_dbc(OFFSET, CARRIER, 11, signal_power_w=1e-3, flicker_corner_hz=OFFSET) == pytest.approx(
        base + 3.010, abs=1e-3)


@pytest.mark.parametrize("phase_noise, holds", [(-114.9, False), (-115.1, True)])
def test_phase_noise_limit_through_the_function(phase_noise, holds):
    base = noise.leeson_dbc(OFFSET, CARRIER, 11, signal_power_w=1e-3, noise_factor=1.0)
    factor = 10 ** ((phase_noise - base) / 10)
    value = noise.leeson_dbc(OFFSET, CARRIER, 11, signal_power_w=1e-3, noise_factor=factor)
    assert value == pytest.approx(phase_noise)
    assert noise.meets(noise.PHASE_NOISE, value) is holds


# BAD INPUTS
@pytest.mark.parametrize("arguments, words", [
    ({}, "either"),
    ({"swing_vpp": 1.3, "tank_resistance_ohm": 258.0, "signal_power_w": 1e-3}, "either"),
    ({"swing_vpp": 1.3}, "both"),
    ({"tank_resistance_ohm": 258.0}, "both"),
    ({"signal_power_w": 0.0}, "signal_power_w"),
    ({"signal_power_w": 1e-3, "noise_factor": -2.0}, "noise_factor"),
    ({"signal_power_w": 1e-3, "flicker_corner_hz": float("nan")}, "flicker_corner_hz"),
])
def test_leeson_refuses_missing_or_bad_inputs(arguments, words):
    with pytest.raises(NoiseError, match=words):
        noise.leeson_dbc(OFFSET, CARRIER, 11, **arguments)


def test_leeson_refuses_a_bad_q():
    with pytest.raises(NoiseError, match="tank_q"):
        noise.leeson_dbc(OFFSET, CARRIER, 0, signal_power_w=1e-3)


def test_fom_refuses_bad_inputs():
    with pytest.raises(NoiseError, match="phase_noise_dbc"):
        noise.fom_db(float("nan"), OFFSET, CARRIER, 3.0)
    with pytest.raises(NoiseError, match="power_mw"):
        noise.fom_db(-121.0, OFFSET, CARRIER, 0.0)


def test_limits_come_from_the_locked_file():
    assert noise.limit(noise.FOM) == (12.5, None)
    assert noise.limit(noise.PHASE_NOISE) == (None, -115)


def test_missing_garbled_or_incomplete_limits_fail(tmp_path):
    with pytest.raises(NoiseError, match="does not exist"):
        noise.limit(noise.FOM, tmp_path / "none.toml")
    with pytest.raises(NoiseError, match="no TOML"):
        noise.limit(noise.FOM, CASES / "analysis_bias" / "garbled.limits.toml")
    with pytest.raises(NoiseError, match="0 rows"):
        noise.meets(noise.FOM, 13.0, CASES / "analysis_bias" / "no_noise_rows.limits.toml")
    with pytest.raises(NoiseError, match="finite"):
        noise.meets(noise.FOM, float("nan"))
