# Start-up of the VCO core with VTUNE through 1000 ohm

The core starts from its EN edge. The edge turns off the pull-up on the mirror gate and steps IREF, so the tail comes up at about three times IREF. The varactor's gates sit on TANKP and TANKN, the nMOS pair's sources sit on NS above a resistor of about 129 ohm, and each switched plate of the bank (BP0, BN0, BP1, BN1) returns to VSS through about 12 kohm. No node is held at the edge and let go later, so the start-up is the growth of the oscillation from the lasting seed and the settling of each node to its own bias.

Written by nemo_tiles.studies.core_startup (`python -m nemo_tiles.studies.core_startup --tuning build/studies/core_tuning/tuning.json --out build/studies/core_startup_vtune_1k --targets 2400 --vtune-ohm 1000 --workers 6 --report doc/studies/core_startup_vtune_1k.md`) from its runs of 2026-12-25 in build/studies/core_startup_vtune_1k. We ran the core's transient bench on the netlist build/xschem/vco_core.spice, copied once into the study's folder at its start: 340 ns, EN and IREF (0.62 mA) stepped at 10 ns, a seed of 3 uA rms of fixed-seed noise across the tank for the whole run, 1.53 nH with 1.29 ohm across TANKP and TANKN, 100 fF on OUTP and OUTN, a largest step of 5 ps, and the varactor array (varactor_w2_u1536) as its signed-off reduced extraction. The figures are those of the startup bench's measurement, with core_ma (the current of the tail leg's supply VDDC) and swing_vpp averaged over the last 20 ns. Each corner's code and VTUNE come from the tuning study (build/studies/core_tuning/tuning.json). Where a run's frequency over its last 20 ns is more than 0.2 % from the target, we moved VTUNE by a secant step (first on the code's tuning curve, then through the last two runs) and repeated the run, at most 2 times. For the projected drift, we ran each reported point twice more with the same seed, once with the B0 plates' resistors returned to 0.1 V instead of VSS and once with the B1 plates'. Each ngspice run has one thread and its own folder, with 6 runs at a time, 14 runs in all. VTUNE comes through 1000 ohm in series with its source in every run of this study, so the varactor's well settles through that resistance.

## Code and frequency

| Corner | Target (MHz) | Code | VTUNE of the tuning study (V) | VTUNE run (V) | Refinements | Frequency over the last 20 ns (MHz) | From the target (%) | Ten-cycle frequency spread over the last 40 ns (%) | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 1 | 0.1976 | 0.1556 | 1 | 2400.61 | +0.025 | 0.0022 | 2400_1 |
| ss_125C_1v62 | 2400 | 2 | 0.1680 | 0.1447 | 1 | 2402.13 | +0.089 | 0.0018 | 2400_1 |
| ff_n40C_1v98 | 2400 | 0 | 0.3344 | 0.2797 | 1 | 2399.67 | -0.014 | 0.0021 | 2400_1 |

Every run ends within 0.2 % of its target.

## Start-up figures

| Corner | Target (MHz) | settle_ns | Swing at or above 90 % of final from (ns) | core_ma | swing_vpp | Frequency (MHz) | OUTP (Vpp) | OUTN (Vpp) | OUTP-OUTN (Vpp) | drift_pct (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 29.2 | 12.6 | 1.8210 | 1.452 | 2400.61 | 0.362 | 0.362 | 0.724 | -0.000142 |
| ss_125C_1v62 | 2400 | 19.6 | 18.4 | 1.7039 | 1.179 | 2402.13 | 0.269 | 0.269 | 0.537 | -0.000283 |
| ff_n40C_1v98 | 2400 | 35.1 | 8.7 | 1.9539 | 1.614 | 2399.67 | 0.423 | 0.423 | 0.846 | -7.01e-05 |

Margins to the locked rows, to the output condition of the tile's description (OUTP minus OUTN at least 0.6 Vpp within 300 ns of the edge) and to the projected drift limit (0.05 % in magnitude). A negative margin fails.

| Corner | Target (MHz) | startup (max 300 ns) | core_current (max 2.1 mA) | swing (min 1.2 V) | OUTP-OUTN (min 0.6 Vpp) | OUTP-OUTN at or above 0.6 Vpp from (ns) | drift_pct (max 0.05 %) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | +270.8 | +0.2790 | +0.252 | +0.124 | 11.7 | +0.04986 |
| ss_125C_1v62 | 2400 | +280.4 | +0.3961 | -0.021 | -0.063 | no value | +0.04972 |
| ff_n40C_1v98 | 2400 | +264.9 | +0.1461 | +0.414 | +0.246 | 7.5 | +0.04993 |

- swing fails at ss_125C_1v62 2400 MHz (1.179).
- startup, core_current hold in every run.
- OUTP minus OUTN stays under 0.6 Vpp at ss_125C_1v62 2400 MHz.
- The projected drift stays under 0.05 % in magnitude in every run.

## Bias nodes

Each node's value is averaged over every cycle of the tank, between successive rising crossings of TANKP minus TANKN, and compared with its mean over the whole cycles of the last 20 ns. The table gives the time after the edge from which the cycle average stays within 5 mV and 1 mV of that value.

| Corner | Target (MHz) | settle_ns | BP0 5 mV / 1 mV (ns) | BN0 5 mV / 1 mV (ns) | BP1 5 mV / 1 mV (ns) | BN1 5 mV / 1 mV (ns) | GBP 5 mV / 1 mV (ns) | GBN 5 mV / 1 mV (ns) | NS 5 mV / 1 mV (ns) | CS 5 mV / 1 mV (ns) | IREF 5 mV / 1 mV (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 29.2 | 0.0 / 0.0 | 0.0 / 0.0 | 49.4 / 67.7 | 49.4 / 67.7 | 41.9 / 56.0 | 41.9 / 56.0 | 15.7 / 30.6 | 12.8 / 30.6 | 3.7 / 4.5 |
| ss_125C_1v62 | 2400 | 19.6 | 21.1 / 25.3 | 21.5 / 25.3 | 0.0 / 0.0 | 0.0 / 0.0 | 53.6 / 70.7 | 53.6 / 71.1 | 17.8 / 19.0 | 20.7 / 23.6 | 4.0 / 5.3 |
| ff_n40C_1v98 | 2400 | 35.1 | 19.1 / 30.3 | 19.1 / 30.3 | 38.6 / 53.2 | 38.6 / 53.2 | 32.8 / 44.5 | 32.8 / 44.5 | 17.5 / 30.7 | 16.6 / 29.9 | 3.3 / 4.1 |

Among the switched plates, the last to stay within 1 mV is BP1 at tt_27C_1v80 2400 MHz, 67.7 ns after the edge.
Among the other nodes, the last to stay within 1 mV is GBN at ss_125C_1v62 2400 MHz, 71.1 ns after the edge.
A bank switch that is on holds its plate at VSS, so a bit's plates move only where the bit is low: B0 at ss_125C_1v62 2400 MHz, B0 at ff_n40C_1v98 2400 MHz, B1 at tt_27C_1v80 2400 MHz, B1 at ff_n40C_1v98 2400 MHz.

Cycle averages (V) against time after the edge:

| Corner | Target (MHz) | Node | 5 ns | 20 ns | 50 ns | 100 ns | 150 ns | 200 ns | 250 ns | 300 ns | last 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2400 | BN0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2400 | BP1 | 0.3756 | 0.0643 | 0.0052 | 0.0006 | 0.0005 | 0.0005 | 0.0005 | 0.0005 | 0.0005 |
| tt_27C_1v80 | 2400 | BN1 | 0.3758 | 0.0644 | 0.0052 | 0.0006 | 0.0005 | 0.0005 | 0.0005 | 0.0005 | 0.0005 |
| tt_27C_1v80 | 2400 | GBP | 0.4937 | 0.0572 | 0.0019 | 0.0000 | -0.0000 | 0.0000 | -0.0000 | -0.0000 | -0.0000 |
| tt_27C_1v80 | 2400 | GBN | 0.4940 | 0.0572 | 0.0020 | 0.0000 | -0.0000 | -0.0000 | 0.0000 | -0.0000 | -0.0000 |
| tt_27C_1v80 | 2400 | NS | 0.1683 | 0.2325 | 0.2355 | 0.2356 | 0.2356 | 0.2356 | 0.2356 | 0.2356 | 0.2356 |
| tt_27C_1v80 | 2400 | CS | 1.3024 | 1.1627 | 1.1657 | 1.1658 | 1.1658 | 1.1658 | 1.1658 | 1.1658 | 1.1658 |
| tt_27C_1v80 | 2400 | IREF | 1.1004 | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 1.1000 | 1.1000 |
| ss_125C_1v62 | 2400 | BP0 | 0.3241 | 0.0097 | 0.0012 | 0.0013 | 0.0012 | 0.0012 | 0.0012 | 0.0012 | 0.0012 |
| ss_125C_1v62 | 2400 | BN0 | 0.3241 | 0.0104 | 0.0012 | 0.0013 | 0.0012 | 0.0012 | 0.0012 | 0.0012 | 0.0012 |
| ss_125C_1v62 | 2400 | BP1 | 0.0001 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | BN1 | 0.0001 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | GBP | 0.5317 | 0.1104 | 0.0068 | 0.0001 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 |
| ss_125C_1v62 | 2400 | GBN | 0.5317 | 0.1111 | 0.0068 | 0.0001 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 |
| ss_125C_1v62 | 2400 | NS | 0.1739 | 0.2577 | 0.2576 | 0.2576 | 0.2576 | 0.2576 | 0.2576 | 0.2576 | 0.2576 |
| ss_125C_1v62 | 2400 | CS | 1.2486 | 1.2035 | 1.1972 | 1.1972 | 1.1972 | 1.1971 | 1.1971 | 1.1972 | 1.1971 |
| ss_125C_1v62 | 2400 | IREF | 0.9624 | 0.9611 | 0.9611 | 0.9611 | 0.9611 | 0.9611 | 0.9611 | 0.9611 | 0.9611 |
| ff_n40C_1v98 | 2400 | BP0 | 0.2232 | 0.0044 | 0.0002 | 0.0002 | 0.0002 | 0.0001 | 0.0002 | 0.0002 | 0.0002 |
| ff_n40C_1v98 | 2400 | BN0 | 0.2271 | 0.0045 | 0.0002 | 0.0002 | 0.0002 | 0.0002 | 0.0001 | 0.0002 | 0.0002 |
| ff_n40C_1v98 | 2400 | BP1 | 0.3205 | 0.0389 | 0.0017 | 0.0003 | 0.0003 | 0.0003 | 0.0003 | 0.0003 | 0.0003 |
| ff_n40C_1v98 | 2400 | BN1 | 0.3244 | 0.0389 | 0.0017 | 0.0003 | 0.0003 | 0.0003 | 0.0003 | 0.0003 | 0.0003 |
| ff_n40C_1v98 | 2400 | GBP | 0.4077 | 0.0299 | 0.0004 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 |
| ff_n40C_1v98 | 2400 | GBN | 0.4113 | 0.0299 | 0.0004 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 | -0.0000 |
| ff_n40C_1v98 | 2400 | NS | 0.1615 | 0.2115 | 0.2151 | 0.2151 | 0.2152 | 0.2152 | 0.2152 | 0.2152 | 0.2152 |
| ff_n40C_1v98 | 2400 | CS | 1.2923 | 1.1341 | 1.1373 | 1.1374 | 1.1374 | 1.1374 | 1.1374 | 1.1374 | 1.1374 |
| ff_n40C_1v98 | 2400 | IREF | 1.2789 | 1.2788 | 1.2788 | 1.2788 | 1.2788 | 1.2788 | 1.2788 | 1.2788 | 1.2788 |

## Projected drift

The bank's switched plates are the slow nodes that set the frequency. The varactor's gates are the tank nodes themselves and need no projection. The other nodes stay within 1 mV of their final values from 71.1 ns after the edge at the latest (GBN at ss_125C_1v62 2400 MHz), 238.9 ns before the last 20 ns begin, so we project none of them.

We project the frequency still to come as each plate moves from its cycle average over the last 20 ns to its DC equilibrium, the return of its resistor at 0 V. That equilibrium overstates the drift, because the off switch's drain junction rectifies a little and holds its plate slightly above VSS.

The sensitivity of a bit's pair of plates is the relative change of frequency over the last 20 ns from the reported run to the run of the same point with that pair's resistors returned to 0.1 V, over those volts. Each plate of the pair takes half of it. A plate whose bit is on is held by its switch, so its lift moves the frequency little.

| Corner | Target (MHz) | Code | Frequency (MHz) | B0 lifted (MHz) | B1 lifted (MHz) | B0 pair (1/V) | B1 pair (1/V) | drift_pct (%) | Largest | Margin to 0.05 % | Lifted run folders |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 1 | 2400.608 | 2400.608 | 2401.268 | +3.41e-08 | +0.00275 | -0.000142 | BP1 | +0.04986 | 2400_lift_b0, 2400_lift_b1 |
| ss_125C_1v62 | 2400 | 2 | 2402.131 | 2402.680 | 2402.131 | +0.00229 | +3.33e-08 | -0.000283 | BN0 | +0.04972 | 2400_lift_b0, 2400_lift_b1 |
| ff_n40C_1v98 | 2400 | 0 | 2399.667 | 2399.888 | 2400.105 | +0.000917 | +0.00182 | -7.01e-05 | BP1 | +0.04993 | 2400_lift_b0, 2400_lift_b1 |

### tt_27C_1v80 at 2400 MHz

| Plate | Bit | Cycle average over the last 20 ns (mV) | Equilibrium (mV) | Sensitivity (1/V) | Contribution (%) |
|---|---|---|---|---|---|
| BP0 | B0 on | 0.006 | 0.000 | +1.71e-08 | -1.06e-11 |
| BN0 | B0 on | 0.006 | 0.000 | +1.71e-08 | -1.06e-11 |
| BP1 | B1 off | 0.517 | 0.000 | +0.00137 | -7.11e-05 |
| BN1 | B1 off | 0.517 | 0.000 | +0.00137 | -7.1e-05 |
| Sum | | | | | -0.000142 |
| Margin to 0.05 % | | | | | +0.04986 |

### ss_125C_1v62 at 2400 MHz

| Plate | Bit | Cycle average over the last 20 ns (mV) | Equilibrium (mV) | Sensitivity (1/V) | Contribution (%) |
|---|---|---|---|---|---|
| BP0 | B0 off | 1.236 | 0.000 | +0.00114 | -0.000141 |
| BN0 | B0 off | 1.237 | 0.000 | +0.00114 | -0.000141 |
| BP1 | B1 on | 0.018 | 0.000 | +1.67e-08 | -2.96e-11 |
| BN1 | B1 on | 0.018 | 0.000 | +1.67e-08 | -2.96e-11 |
| Sum | | | | | -0.000283 |
| Margin to 0.05 % | | | | | +0.04972 |

### ff_n40C_1v98 at 2400 MHz

| Plate | Bit | Cycle average over the last 20 ns (mV) | Equilibrium (mV) | Sensitivity (1/V) | Contribution (%) |
|---|---|---|---|---|---|
| BP0 | B0 off | 0.156 | 0.000 | +0.000459 | -7.17e-06 |
| BN0 | B0 off | 0.156 | 0.000 | +0.000459 | -7.15e-06 |
| BP1 | B1 off | 0.307 | 0.000 | +0.000911 | -2.8e-05 |
| BN1 | B1 off | 0.305 | 0.000 | +0.000911 | -2.78e-05 |
| Sum | | | | | -7.01e-05 |
| Margin to 0.05 % | | | | | +0.04993 |

## Seed

Both seed cases run at tt_27C_1v80, 2400 MHz, code 1 and VTUNE 0.1556 V, as the run above. The growth time constant is fitted to the cycles whose swing lies between 4 % and 40 % of the final swing.

| Seed | Tank swing before the edge (mVpp) | settle_ns | Swing first at 50 % of final (ns) | Swing at or above 90 % of final from (ns) | Growth time constant (ns) | Frequency spread (%) | Frequency (MHz) | swing_vpp | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| 3 uA | 1.073 | 29.2 | 9.67 | 12.57 | 1.05 | 0.0022 | 2400.61 | 1.452 | 2400_1 |
| 30 uA | 10.735 | 31.5 | 7.56 | 10.42 | 1.06 | 0.0200 | 2400.58 | 1.453 | 2400_seed_30u |
| 0 uA | 0.000 | 39.7 | 20.86 | 22.96 | 0.97 | 0.0001 | 2400.60 | 1.452 | 2400_seed_0u |

- A seed 10 times larger moves the half swing by -2.12 ns, against ln(10) growth time constants of the 3 uA run, 2.41 ns.
- settle_ns moves by +2.36 ns.
- Without a seed the swing grows from the simulator's rounding and reaches half its final value +11.19 ns from the 3 uA run.

## Cost of one run

The first run (tt_27C_1v80, 2400 MHz, 340 ns) ran alone in this study on one thread in 31.6 s of wall time, so one start-up run fits the 90 core-seconds of the plan. The machine's one-minute load average was 0.8 on 8 cores at its end.
The other 340 ns runs, 6 at a time on a shared machine, took 32 to 40 s each.
The study's 14 runs took 3.2 minutes of wall time.

## Not run

- The schematic view of the varactor array (every figure here is on its reduced extraction).
- Mismatch samples, the 3 us run of the tile's description and the VDD ramp with EN high.
- The bias (op-amp, PTAT leg, amplitude control): IREF is an ideal current step.
- The projected drift of the seed runs and of the runs without the seed, which have no lifted runs.
