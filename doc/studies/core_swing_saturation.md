# Swing saturation of the VCO core

The core's current was swept through IREF at the band code and at the VTUNE that gives 2400 MHz at each locked corner, the lower band edge, where the tank is at its lossiest. IREF was stepped from 0.1 mA to 1 mA in 13 points, so the tail ran from about 0.3 mA to 3 mA. The varactor array is its signed-off reduced extraction. Each point is a transient from the EN edge at 10 ns on the core's transient bench, 320 ns at tt, 360 ns at ss and 320 ns at ff, with a 4 ps step and a lasting seed of 0.3 uA as in the tuning study, measured over its last 20 ns. The swing is the differential tank swing peak to peak, and the current is the tail's, averaged over the same window. A corner whose swing has not saturated by IREF = 1 mA runs on at 1.075, 1.15, 1.225 mA.

Run: `make study-core-swing` on 2026-12-25, 43 runs (43 simulated) in build/studies/core_swing, 3 in parallel with one thread each. Wall time 12.9 min, 36.4 core-minutes of ngspice. The report was written again from the runs' folders on 2026-12-25.

## Operating point

The VTUNE of 2400 MHz was taken from the tuning study and checked with one run at IREF = 0.7 mA. A check more than 5 MHz off moved VTUNE by one secant step through the nearest tune point on the other side of 2400 MHz.

| Corner | Code | VTUNE from the tuning study (V) | Check (MHz) | VTUNE of the sweep (V) | Sweep at 0.7 mA (MHz) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 3 | 1.340 | 2396.6 | 1.340 | 2396.6 |
| ss_125C_1v62 | 3 | 1.040 | 2397.2 | 1.040 | 2397.2 |
| ff_n40C_1v98 | 2 | 1.584 | 2393.1 | 1.605 | 2399.7 |

The tail is not exactly three times IREF. At IREF = 0.7 mA it is 1.035 at tt_27C_1v80, 0.999 at ss_125C_1v62 and 1.101 at ff_n40C_1v98 times 2.1 mA, so every figure below is taken against the measured core current.

## Swing against current

| IREF (mA) | tt_27C_1v80 core (mA) | tt_27C_1v80 swing (Vpp) | ss_125C_1v62 core (mA) | ss_125C_1v62 swing (Vpp) | ff_n40C_1v98 core (mA) | ff_n40C_1v98 swing (Vpp) |
|---|---|---|---|---|---|---|
| 0.100 | no value |  | no value |  | 0.406 | 0.308 |
| 0.175 | 0.606 | 0.464 | no value |  | 0.680 | 0.719 |
| 0.250 | 0.851 | 0.786 | 0.805 | 0.527 | 0.948 | 1.052 |
| 0.325 | 1.091 | 1.051 | 1.032 | 0.787 | 1.200 | 1.295 |
| 0.400 | 1.323 | 1.264 | 1.256 | 0.999 | 1.437 | 1.468 |
| 0.475 | 1.546 | 1.431 | 1.475 | 1.182 | 1.664 | 1.600 |
| 0.550 | 1.760 | 1.567 | 1.689 | 1.340 | 1.884 | 1.711 |
| 0.625 | 1.969 | 1.683 | 1.896 | 1.477 | 2.099 | 1.807 |
| 0.700 | 2.174 | 1.784 | 2.098 | 1.598 | 2.311 | 1.892 |
| 0.775 | 2.376 | 1.875 | 2.295 | 1.706 | 2.520 | 1.970 |
| 0.850 | 2.575 | 1.958 | 2.487 | 1.803 | 2.727 | 2.042 |
| 0.925 | 2.772 | 2.034 | 2.675 | 1.891 | 2.932 | 2.110 |
| 1.000 | 2.967 | 2.105 | 2.857 | 1.970 | 3.134 | 2.174 |
| 1.075 | not run |  | 3.033 | 2.043 | not run |  |
| 1.150 | not run |  | 3.202 | 2.110 | not run |  |
| 1.225 | not run |  | 3.363 | 2.171 | not run |  |

Points with no value:

- tt_27C_1v80 code 3 VTUNE 1.340 V IREF 0.100 mA: no value, no oscillation: the final swing is 0.00102 Vpp, under 0.05 Vpp (36 s, reused)
- ss_125C_1v62 code 3 VTUNE 1.040 V IREF 0.100 mA: no value, no oscillation: the final swing is 0.000465 Vpp, under 0.05 Vpp (41 s, reused)
- ss_125C_1v62 code 3 VTUNE 1.040 V IREF 0.175 mA: no value, no oscillation: the final swing is 0.00131 Vpp, under 0.05 Vpp (41 s, reused)

![Swing against core current](core_swing.svg)

The plot is written by the study. The squares mark the saturation point of each corner.

## Saturation

As in "A Low-Power Low-Phase-Noise LC VCO With MEMS Cu Inductors", section II, the bias is chosen where the swing first saturates, because beyond it more current buys little swing and the phase noise no longer improves. We define that point as the least core current at which the incremental slope d(swing)/d(current) falls below 0.5 of the slope in the current-limited region. Each segment's slope between two sweep points is placed at its middle current. In the current-limited region the swing is 2 (4/pi) I R, a line through the origin that bounds the swing from above (near the start-up threshold the pairs do not switch fully, and past saturation the swing falls away from it). The current-limited slope is therefore the largest ratio of swing to current among the sweep points up to the segment in question. The crossing is interpolated linearly between the middles of the last segment above the share and the first below it.

| Corner | Current-limited slope (Vpp/mA) | Saturation current (mA) | Swing there (Vpp) | Margin to 2.1 mA | Current at 1.2 Vpp (mA) | Margin to 2.1 mA |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.963 | 2.136 | 1.766 | -0.036 | 1.254 | +0.846 |
| ss_125C_1v62 | 0.801 | 3.069 | 2.058 | -0.969 | 1.500 | +0.600 |
| ff_n40C_1v98 | 1.110 | 1.631 | 1.581 | +0.469 | 1.101 | +0.999 |

We take the saturation current at tt_27C_1v80, 2.14 mA, as the bias that section II would choose. It lies 0.04 mA over the 2.1 mA row. The swing row asks for less: 1.2 Vpp takes at most 1.50 mA, at ss_125C_1v62. A core current from 1.50 mA to 2.1 mA therefore holds both rows at every corner of the sweep. At tt the current row, not saturation, caps the bias.

## Against the current-limited swing

The analysis's ledger gives the tank at 2400 MHz at each corner. A current-limited core swings 2 (4/pi) I R peak to peak across it. We compare that with the sweep at IREF = 0.7 mA. The last column is the tank that the sweep's current-limited slope implies (the slope over 2 (4/pi)).

| Corner | Ledger tank (ohm) | Core (mA) | 2 (4/pi) I R (Vpp) | Measured (Vpp) | Measured over formula | Ledger tank without the pair (ohm) | Tank from the current-limited slope (ohm) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 223.7 | 2.174 | 1.238 | 1.784 | 1.441 | 294 | 378 |
| ss_125C_1v62 | 214.9 | 2.098 | 1.148 | 1.598 | 1.392 | 259 | 315 |
| ff_n40C_1v98 | 210.3 | 2.311 | 1.238 | 1.892 | 1.529 | 322 | 436 |

The measured swing lies above the formula, at 1.39 to 1.53 times it. The two differ for these reasons:

- The ledger is written for the analysis's own sizing, whose varactor sits directly on the tank with its wiring, without the coupling capacitors of this core. Neither its varactor loss nor its split of the capacitance is this core's.
- The ledger counts the pair's small-signal output conductance as a tank loss. A current-limited core steers its whole tail current from side to side, so over a cycle the pairs are not expected to load the tank as that fixed resistance. The column without the pair takes it out.
- The pairs are not perfect switches. Near each zero crossing both sides conduct, so the fundamental of the tank current is under (4/pi) I, which lowers the swing.

Even without the pair, the ledger's tank stays 18 to 26 % under the tank that the slope implies, so the rest lies in the difference of sizing and in the frequency below.

The frequency is 2400 MHz only near the check current. It rises as the current falls, because the varactor's mean capacitance follows the swing, so the current-limited slope is taken at 2420 to 2481 MHz. There the inductor alone gives up to 7 % more parallel resistance than at 2400 MHz.

## Not run

- The upper band edge (2480 MHz) and the other codes. The sweep runs only at the band code at 2400 MHz.
- The bias, the amplitude control and the extracted tile. IREF is an ideal current source stepped at the EN edge.
