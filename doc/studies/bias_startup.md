# Start-up of the bias

The bias's loop has a zero-current state, which is a DC solution with EN high. The start-up circuit copies the branch current through a pMOS from VG into a resistor; the copy's node SU is the gate of the injector XMINJ, a pMOS from VDD into the op-amp's first-stage output. While the current is low, SU lies low and XMINJ pulls that output up, so that VG falls and the branches turn on. As the current rises SU rises with it, and the injection fades; with the loop running SU sits within about 0.1 V of VDD and XMINJ is off. EN low cuts every path.

Written by nemo_tiles.studies.bias_startup (`python -m nemo_tiles.studies.bias_startup --bias build/xschem/bias.spice --out build/studies/bias_startup --workers 6 --report doc/studies/bias_startup.md`, the recipe of `make study-bias-startup`) from its runs of 2026-12-25 in build/studies/bias_startup, on the bias's netlist build/xschem/bias.spice, netlisted by xschem. Every case is one transient with the kit's models as signoff composes them, into the stand-in of the core's reference diode (pfet_01v8_lvt, L 0.5 um, W 8 um, 16 units), with a largest step of 20 ps. The reference current is the stand-in's current, and its final value is its mean over the last 20 ns of a run that lasts 1000 ns after its last event. A case settles at the time from which the current stays within 1 % of its final value to the run's end. A case that ends in the zero-current state (under 10 uA), outside 1 % at its end, or settling within 40 ns of its end gives no value. A case holds where it settles and its current's peak to peak over the run's last 200 ns is at most 2 % of its mean there. 65 transients and 5 operating points, 6 at a time, one thread each, took 1900 core-seconds.

The cases at each corner:
- edge: EN rises at 20 ns in 0.1 ns and then follows VDD.
- ramp: VDD rises from 0 V to the corner's VDD in 1 us from 20 ns, with EN tied to VDD. VDD is valid at the ramp's end.
- shallow: from the edge case's burst, VDD falls by 0.5 V in 10 ns at 400 ns, stays 1 us and returns in 10 ns, with EN following VDD. VDD is valid at the return's end.
- deep: the same with VDD falling to 1.0 V for 200 ns.
- zero: EN high from t = 0 and every node of the bias forced by .ic to its value in the EN-low operating point at the same corner, with VG and PB at VDD and A, B, E8, TA, TB, VO and NB at 0 V. ENB and SU, the enable and the start-up's sense, are left to the operating point at t = 0.

The corners are the three locked ones and two crossings at cold and high supply, where a start-up that acts on the supply's level fires again on the loop's own undershoot: ff_n40C_1v98_rc_high (ff, -40 C, 1.98 V, res high and cap high); tt_n40C_1v98 (tt, -40 C, 1.98 V, typical passives).

## Settling of the reference current

The time from the start is from the EN edge (edge, shallow and deep), from the ramp's start (ramp) or from the release at t = 0 (zero). The time from VDD valid is from the ramp's end or the dip's recovery.

| Corner | Case | Final (mA) | From the start (ns) | From VDD valid (ns) | Least during the dip (% of final) | At the end of the dip's floor (% of final) | Peak to peak, last 200 ns (% of mean) | V(B) - V(E8) at the end (mV) | VDD - SU at the end (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | edge | 0.7122 | 56.2 |  |  |  | 0.00 | 55.80 | 0.163 |
| tt_27C_1v80 | ramp | 0.7122 | 1019.5 | 19.5 |  |  | 0.00 | 55.80 | 0.163 |
| tt_27C_1v80 | shallow | 0.7122 | 1470.2 | 70.2 | 4.0 | 96.2 | 0.00 | 55.80 | 0.163 |
| tt_27C_1v80 | deep | 0.7122 | 665.3 | 65.3 | 0.5 | 0.5 | 0.00 | 55.80 | 0.163 |
| tt_27C_1v80 | zero | 0.7122 | 56.2 |  |  |  | 0.00 | 55.80 | 0.163 |
| ss_125C_1v62 | edge | 0.7060 | 80.5 |  |  |  | 0.00 | 74.90 | 0.113 |
| ss_125C_1v62 | ramp | 0.7060 | 1027.9 | 27.9 |  |  | 0.00 | 74.90 | 0.113 |
| ss_125C_1v62 | shallow | 0.7060 | 1502.0 | 102.0 | 4.5 | 93.4 | 0.00 | 74.90 | 0.113 |
| ss_125C_1v62 | deep | 0.7060 | 706.5 | 106.5 | 2.0 | 17.6 | 0.00 | 74.90 | 0.113 |
| ss_125C_1v62 | zero | 0.7060 | 80.5 |  |  |  | 0.00 | 74.90 | 0.113 |
| ff_n40C_1v98 | edge | 0.7674 | 44.0 |  |  |  | 0.00 | 43.19 | 0.285 |
| ff_n40C_1v98 | ramp | 0.7674 | 1012.3 | 12.3 |  |  | 0.00 | 43.19 | 0.285 |
| ff_n40C_1v98 | shallow | 0.7674 | 1444.6 | 44.6 | 5.5 | 96.5 | 0.00 | 43.19 | 0.285 |
| ff_n40C_1v98 | deep | 0.7674 | 639.7 | 39.7 | 0.4 | 0.4 | 0.00 | 43.19 | 0.285 |
| ff_n40C_1v98 | zero | 0.7674 | 44.0 |  |  |  | 0.00 | 43.19 | 0.285 |
| ff_n40C_1v98_rc_high | edge | 0.5737 | 64.1 |  |  |  | 0.00 | 43.00 | 0.296 |
| ff_n40C_1v98_rc_high | ramp | 0.5737 | 1025.3 | 25.3 |  |  | 0.00 | 43.00 | 0.296 |
| ff_n40C_1v98_rc_high | shallow | 0.5737 | 1479.0 | 79.0 | 5.8 | 96.3 | 0.00 | 43.00 | 0.296 |
| ff_n40C_1v98_rc_high | deep | 0.5737 | 652.0 | 52.0 | 0.5 | 0.6 | 0.00 | 43.00 | 0.296 |
| ff_n40C_1v98_rc_high | zero | 0.5737 | 64.0 |  |  |  | 0.00 | 43.00 | 0.296 |
| tt_n40C_1v98 | edge | 0.6500 | 47.5 |  |  |  | 0.00 | 43.03 | 0.290 |
| tt_n40C_1v98 | ramp | 0.6500 | 1017.9 | 17.9 |  |  | 0.00 | 43.03 | 0.290 |
| tt_n40C_1v98 | shallow | 0.6500 | 1453.9 | 53.9 | 4.5 | 96.2 | 0.00 | 43.03 | 0.290 |
| tt_n40C_1v98 | deep | 0.6500 | 632.1 | 32.1 | 0.5 | 0.5 | 0.00 | 43.03 | 0.290 |
| tt_n40C_1v98 | zero | 0.6500 | 47.5 |  |  |  | 0.00 | 43.03 | 0.290 |

- Every case settles to 1 % of its final current and holds there.
- At t = 0 the zero-current cases carry 0.0827 nA at tt_27C_1v80, 1.2 nA at ss_125C_1v62, 0.0782 nA at ff_n40C_1v98, 0.0782 nA at ff_n40C_1v98_rc_high, 0.0751 nA at tt_n40C_1v98 of reference current.
- From the zero-current state the PTAT resistor's voltage, V(B) - V(E8) inside the reference, ends at 55.80 mV at tt_27C_1v80, 74.90 mV at ss_125C_1v62, 43.19 mV at ff_n40C_1v98, 43.00 mV at ff_n40C_1v98_rc_high, 43.03 mV at tt_n40C_1v98.

The specification's stretch row opamp_settling bounds the loop's settling to 1 % after the enable edge at 100 ns. The edge case at each locked corner against it:

| Corner | Settled (ns after the edge) | Margin (ns) |
|---|---|---|
| tt_27C_1v80 | 56.2 | +43.8 |
| ss_125C_1v62 | 80.5 | +19.5 |
| ff_n40C_1v98 | 44.0 | +56.0 |

- The row holds at every locked corner.

## Mismatch samples at tt_n25C_1v98

The edge case at tt, -25 C, 1.98 V, typical passives, with the kit's mismatch on (MC_MM_SWITCH=1, mult beside each m) and one fixed seed a sample, seeds 1 to 40.

| Seed | Final (mA) | Settled (ns after the edge) | Peak to peak, last 200 ns (% of mean) |
|---|---|---|---|
| 1 | 0.6668 | 48.9 | 0.00 |
| 2 | 0.6584 | 47.6 | 0.00 |
| 3 | 0.6820 | 47.6 | 0.00 |
| 4 | 0.6823 | 48.0 | 0.00 |
| 5 | 0.5366 | 47.0 | 0.00 |
| 6 | 0.6274 | 49.1 | 0.00 |
| 7 | 0.6351 | 47.4 | 0.00 |
| 8 | 0.6974 | 48.2 | 0.00 |
| 9 | 0.6963 | 47.2 | 0.00 |
| 10 | 0.6892 | 47.2 | 0.00 |
| 11 | 0.6516 | 48.1 | 0.00 |
| 12 | 0.6321 | 48.1 | 0.00 |
| 13 | 0.5649 | 47.1 | 0.00 |
| 14 | 0.6557 | 47.0 | 0.00 |
| 15 | 0.6469 | 48.8 | 0.00 |
| 16 | 0.6319 | 48.8 | 0.00 |
| 17 | 0.5512 | 46.2 | 0.00 |
| 18 | 0.5537 | 47.3 | 0.00 |
| 19 | 0.6686 | 46.8 | 0.00 |
| 20 | 0.7529 | 48.7 | 0.00 |
| 21 | 0.6921 | 47.4 | 0.00 |
| 22 | 0.7267 | 48.2 | 0.00 |
| 23 | 0.6591 | 48.2 | 0.00 |
| 24 | 0.6351 | 47.5 | 0.00 |
| 25 | 0.7137 | 49.5 | 0.00 |
| 26 | 0.6139 | 47.5 | 0.00 |
| 27 | 0.5527 | 46.8 | 0.00 |
| 28 | 0.7093 | 48.0 | 0.00 |
| 29 | 0.5958 | 47.6 | 0.00 |
| 30 | 0.7165 | 48.2 | 0.00 |
| 31 | 0.6093 | 49.0 | 0.00 |
| 32 | 0.6202 | 47.9 | 0.00 |
| 33 | 0.7261 | 47.6 | 0.00 |
| 34 | 0.5497 | 47.8 | 0.00 |
| 35 | 0.7920 | 47.9 | 0.00 |
| 36 | 0.7036 | 46.9 | 0.00 |
| 37 | 0.6574 | 47.3 | 0.00 |
| 38 | 0.6323 | 47.9 | 0.00 |
| 39 | 0.7175 | 47.3 | 0.00 |
| 40 | 0.6853 | 48.6 | 0.00 |

- 40 of 40 samples settle and hold.
- The slowest that holds is seed 25, 49.5 ns after the edge.
- The widest peak to peak is seed 18, 0.00 %.
- The final currents lie from 0.5366 to 0.7920 mA.

## Supply current with EN low

An operating point at each corner with EN at 0 V and IREF pulled to VDD through the stand-in diode. The current from VDD is the bias's own supply and what its output sinks at IREF through the stand-in, together. The tile's power-down rows allow 1 uA at tt_27C_1v80 and 20 uA at ff_n40C_1v98 for the whole tile, and the bias is held to 0.3 uA and 5 uA of them. The other corners have no row.

| Corner | From VDD (nA) | Bias supply (nA) | Into IREF (nA) | Limit (nA) | Margin (nA) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 1.166 | 1.083 | 0.083 | 300 | +298.83 |
| ss_125C_1v62 | 40.108 | 38.910 | 1.198 |  |  |
| ff_n40C_1v98 | 0.225 | 0.147 | 0.078 | 5000 | +4999.77 |
| ff_n40C_1v98_rc_high | 0.225 | 0.147 | 0.078 |  |  |
| tt_n40C_1v98 | 0.185 | 0.109 | 0.075 |  |  |

- The bias's share holds at tt and ff.

## Not run

- The core as the load of IREF (the study "Start-up of the tile on the drawn bias" runs it).
- Mismatch samples at other corners than the one above, and of cases other than the edge.
- A falling EN edge as a transient. The power-down figures are operating points.
- A ramp slower than 1 us and dips of other depths and lengths.
