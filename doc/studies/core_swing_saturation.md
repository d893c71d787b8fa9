# Swing saturation of the VCO core

The core's current was swept through IREF at the band code and at the VTUNE that gives 2400 MHz at each locked corner, the lower band edge, where the tank is at its lossiest. IREF was stepped from 0.1 mA to 1 mA in 13 points, so the tail ran from about 0.3 mA to 3 mA. The varactor array is its signed-off reduced extraction. Each point is a transient from the EN edge at 10 ns on the core's transient bench, 320 ns at tt, 360 ns at ss and 320 ns at ff, with a 4 ps step and a lasting seed of 3 uA rms of noise as in the tuning study, measured over its last 20 ns. The swing is the differential tank swing peak to peak, and the current is the tail's, averaged over the same window. A corner whose swing has not saturated by IREF = 1 mA runs on at 1.075, 1.15, 1.225 mA.

Run: `make study-core-swing` on 2026-12-25, 44 runs (44 simulated) in build/studies/core_swing, 5 in parallel with one thread each. Wall time 8.8 min, 37.6 core-minutes of ngspice.

## Operating point

The VTUNE of 2400 MHz was taken from the tuning study and checked with one run at IREF = 0.7 mA. A check more than 5 MHz off moved VTUNE by one secant step through the nearest tune point on the other side of 2400 MHz.

| Corner | Code | VTUNE from the tuning study (V) | Check (MHz) | VTUNE of the sweep (V) | Sweep at 0.7 mA (MHz) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 2 | 1.214 | 2398.2 | 1.214 | 2398.2 |
| ss_125C_1v62 | 3 | 0.973 | 2389.4 | 1.000 | 2398.9 |
| ff_n40C_1v98 | 2 | 1.620 | 2394.5 | 1.631 | 2399.9 |

The tail is not exactly three times IREF. At IREF = 0.7 mA it is 1.039 at tt_27C_1v80, 1.000 at ss_125C_1v62 and 1.103 at ff_n40C_1v98 times 2.1 mA, so every figure below is taken against the measured core current.

## Swing against current

| IREF (mA) | tt_27C_1v80 core (mA) | tt_27C_1v80 swing (Vpp) | ss_125C_1v62 core (mA) | ss_125C_1v62 swing (Vpp) | ff_n40C_1v98 core (mA) | ff_n40C_1v98 swing (Vpp) |
|---|---|---|---|---|---|---|
| 0.100 | no value |  | no value |  | no value |  |
| 0.175 | 0.603 | 0.410 | no value |  | 0.672 | 0.603 |
| 0.250 | 0.845 | 0.704 | 0.798 | 0.392 | 0.939 | 0.939 |
| 0.325 | 1.085 | 0.956 | 1.025 | 0.657 | 1.194 | 1.206 |
| 0.400 | 1.318 | 1.163 | 1.248 | 0.867 | 1.435 | 1.397 |
| 0.475 | 1.544 | 1.335 | 1.468 | 1.048 | 1.665 | 1.535 |
| 0.550 | 1.763 | 1.478 | 1.684 | 1.210 | 1.887 | 1.647 |
| 0.625 | 1.974 | 1.600 | 1.895 | 1.353 | 2.103 | 1.743 |
| 0.700 | 2.181 | 1.707 | 2.100 | 1.479 | 2.317 | 1.828 |
| 0.775 | 2.384 | 1.802 | 2.300 | 1.592 | 2.527 | 1.905 |
| 0.850 | 2.585 | 1.888 | 2.495 | 1.694 | 2.735 | 1.975 |
| 0.925 | 2.783 | 1.967 | 2.686 | 1.785 | 2.941 | 2.040 |
| 1.000 | 2.978 | 2.040 | 2.871 | 1.868 | 3.145 | 2.101 |
| 1.075 | not run |  | 3.051 | 1.944 | not run |  |
| 1.150 | not run |  | 3.224 | 2.013 | not run |  |
| 1.225 | not run |  | 3.390 | 2.076 | not run |  |

Points with no value:

- tt_27C_1v80 code 2 VTUNE 1.214 V IREF 0.100 mA: no value, no oscillation: 0 whole cycles from 300 to 310 ns, at least 10 needed (36 s)
- ss_125C_1v62 code 3 VTUNE 1.000 V IREF 0.100 mA: no value, no oscillation: 0 whole cycles from 340 to 350 ns, at least 10 needed (41 s)
- ss_125C_1v62 code 3 VTUNE 1.000 V IREF 0.175 mA: no value, no oscillation: 0 whole cycles from 340 to 350 ns, at least 10 needed (43 s)
- ff_n40C_1v98 code 2 VTUNE 1.631 V IREF 0.100 mA: no value, the swing still grows by 52.32 % between the halves of the last 20 ns, more than 0.50 % (41 s)

![Swing against core current](core_swing.svg)

The plot is written by the study. The squares mark the saturation point of each corner.

## Saturation

As in "A Low-Power Low-Phase-Noise LC VCO With MEMS Cu Inductors", section II, the bias is chosen where the swing first saturates, because beyond it more current buys little swing and the phase noise no longer improves. We define that point as the least core current at which the incremental slope d(swing)/d(current) falls below 0.5 of the slope in the current-limited region. Each segment's slope between two sweep points is placed at its middle current. In the current-limited region the swing is 2 (4/pi) I R, a line through the origin that bounds the swing from above (near the start-up threshold the pairs do not switch fully, and past saturation the swing falls away from it). The current-limited slope is therefore the largest ratio of swing to current among the sweep points up to the segment in question. The crossing is interpolated linearly between the middles of the last segment above the share and the first below it.

| Corner | Current-limited slope (Vpp/mA) | Saturation current (mA) | Swing there (Vpp) | Margin to 2.1 mA | Current at 1.2 Vpp (mA) | Margin to 2.1 mA |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.882 | 2.428 | 1.821 | -0.328 | 1.367 | +0.733 |
| ss_125C_1v62 |  | no value |  |  | 1.671 | +0.429 |
| ff_n40C_1v98 | 1.010 | 1.773 | 1.590 | +0.327 | 1.188 | +0.912 |

No value:

- ss_125C_1v62, saturation: the slope stays at or above 0.5 of the current-limited 0.718 Vpp/mA up to 3.390 mA.

We take the saturation current at tt_27C_1v80, 2.43 mA, as the bias that section II would choose. It lies 0.33 mA over the 2.1 mA row. The swing row asks for less: 1.2 Vpp takes at most 1.67 mA, at ss_125C_1v62. A core current from 1.67 mA to 2.1 mA therefore holds both rows at every corner of the sweep. At tt the current row, not saturation, caps the bias.

## Against the current-limited swing

The analysis's ledger gives the tank at 2400 MHz at each corner. A current-limited core swings 2 (4/pi) I R peak to peak across it. We compare that with the sweep at IREF = 0.7 mA. The last column is the tank that the sweep's current-limited slope implies (the slope over 2 (4/pi)).

| Corner | Ledger tank (ohm) | Core (mA) | 2 (4/pi) I R (Vpp) | Measured (Vpp) | Measured over formula | Ledger tank without the pair (ohm) | Tank from the current-limited slope (ohm) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 223.7 | 2.181 | 1.242 | 1.707 | 1.374 | 294 | 346 |
| ss_125C_1v62 | 214.9 | 2.100 | 1.149 | 1.479 | 1.287 | 259 | no value |
| ff_n40C_1v98 | 210.3 | 2.317 | 1.241 | 1.828 | 1.473 | 322 | 397 |

The measured swing lies above the formula, at 1.29 to 1.47 times it. The two differ for these reasons:

- The ledger is written for the analysis's own sizing, whose varactor sits directly on the tank with its wiring, without the coupling capacitors of this core. Neither its varactor loss nor its split of the capacitance is this core's.
- The ledger counts the pair's small-signal output conductance as a tank loss. A current-limited core steers its whole tail current from side to side, so over a cycle the pairs are not expected to load the tank as that fixed resistance. The column without the pair takes it out.
- The pairs are not perfect switches. Near each zero crossing both sides conduct, so the fundamental of the tank current is under (4/pi) I, which lowers the swing.

Even without the pair, the ledger's tank stays 15 to 19 % under the tank that the slope implies, so the rest lies in the difference of sizing and in the frequency below.

The frequency is 2400 MHz only near the check current. It rises as the current falls, because the varactor's mean capacitance follows the swing, so the current-limited slope is taken at 2433 to 2471 MHz. There the inductor alone gives up to 6 % more parallel resistance than at 2400 MHz.

## Not run

- The upper band edge (2480 MHz) and the other codes. The sweep runs only at the band code at 2400 MHz.
- The bias, the amplitude control and the extracted tile. IREF is an ideal current source stepped at the EN edge.
