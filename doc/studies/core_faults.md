# Circuit faults of the VCO core

Two faults are planted in the core's schematic to prove that the start-up bench catches a broken core:

- pair_quartered: the nMOS and pMOS pair widths quartered (W 4 to 1 um and W 8 to 2 um, the same mult).
- tail_doubled: the tail device MTAIL, the counterpart of M5, doubled (mult 48 to 96), so the tail carries six times IREF.

Written by nemo_tiles.studies.core_faults (`make study-core-faults`) from its runs of 2026-12-25 in build/studies/core_faults. Each fault is a patch in tests/faults that is applied to a copy of the schematic, which xschem then netlists as the Makefile's netlist target does. The unpatched copy, netlisted the same way, gives the same devices as the core netlist of the good runs. Every fault runs the start-up bench (340 ns, EN and IREF of 0.62 mA stepped at 10 ns, the lasting seed, the loaded outputs, the varactor_w2_u1536 array's reduced extraction, a largest step of 3.5 ps, because quartered pairs move the frequency above the 2.5 GHz that 5 ps serves) at the code and VTUNE of each good run of the start-up study (build/studies/core_startup/runs.json, 2026-12-25), 6 runs at a time, in 2.5 minutes of wall time.

## pair_quartered

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.1977 | 143.6 | 1.7593 | 1.442 | 2585.50 | +7.64 | 141.8 / 1.9605 / 1.592 |
| tt_27C_1v80 | 2480 | 2 | 1.3823 | 145.7 | 1.7653 | 1.594 | 2711.92 | +9.39 | 142.3 / 1.9549 / 1.631 |
| ss_125C_1v62 | 2400 | 3 | 0.9907 | no value | no value | no value | no value | +6.85 | 185.0 / 1.8812 / 1.342 |
| ss_125C_1v62 | 2480 | 3 | 1.1648 | no value | no value | no value | no value | +8.46 | 178.8 / 1.8807 / 1.434 |
| ff_n40C_1v98 | 2400 | 2 | 1.6030 | 101.7 | 1.9121 | 1.828 | 2610.58 | +8.91 | 100.9 / 2.0906 / 1.731 |
| ff_n40C_1v98 | 2480 | 2 | 1.7600 | 101.0 | 1.9072 | 1.940 | 2716.08 | +9.60 | 101.1 / 2.0830 / 1.771 |

The frequency column compares the last 20 ns of each run, with or without a value.

The fault's runs without a value:

- ss_125C_1v62 at 2400 MHz: the final swing is 0.7730 Vpp, under 1.08 Vpp.
- ss_125C_1v62 at 2480 MHz: the final swing is 0.8921 Vpp, under 1.08 Vpp.

Verdict:

- Under pair_quartered, startup fails at ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value).
  The good core holds startup at ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, so there the row catches the fault.
- Under pair_quartered, core_current fails at ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value).
  The good core holds core_current at ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, so there the row catches the fault.
- Under pair_quartered, swing fails at ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value).
  The good core holds swing at ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, so there the row catches the fault.
- Where it holds, the fault's least startup margin is +154.3 at tt_27C_1v80 2480 MHz.
- Where it holds, the fault's least swing margin is +0.242 at tt_27C_1v80 2400 MHz.

## tail_doubled

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.1977 | 142.0 | 3.6823 | 2.278 | 2348.55 | -2.23 | 141.8 / 1.9605 / 1.592 |
| tt_27C_1v80 | 2480 | 2 | 1.3823 | 142.0 | 3.6759 | 2.274 | 2413.77 | -2.63 | 142.3 / 1.9549 / 1.631 |
| ss_125C_1v62 | 2400 | 3 | 0.9907 | 200.8 | 3.5341 | 2.136 | 2367.02 | -1.41 | 185.0 / 1.8812 / 1.342 |
| ss_125C_1v62 | 2480 | 3 | 1.1648 | 201.3 | 3.5193 | 2.177 | 2423.99 | -2.18 | 178.8 / 1.8807 / 1.434 |
| ff_n40C_1v98 | 2400 | 2 | 1.6030 | 100.7 | 3.9224 | 2.319 | 2325.43 | -2.99 | 100.9 / 2.0906 / 1.731 |
| ff_n40C_1v98 | 2480 | 2 | 1.7600 | 100.7 | 3.9152 | 2.323 | 2386.83 | -3.69 | 101.1 / 2.0830 / 1.771 |

The frequency column compares the last 20 ns of each run, with or without a value.

Verdict:

- Under tail_doubled, core_current fails at tt_27C_1v80 2400 MHz (3.6823), tt_27C_1v80 2480 MHz (3.6759), ss_125C_1v62 2400 MHz (3.5341), ss_125C_1v62 2480 MHz (3.5193), ff_n40C_1v98 2400 MHz (3.9224), ff_n40C_1v98 2480 MHz (3.9152).
  The good core holds core_current at tt_27C_1v80 2400 MHz, tt_27C_1v80 2480 MHz, ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz, so there the row catches the fault.

## Not run

- The layout forms of both faults, which come with the tile's layout.
- Signoff's own fault check: no [[fault]] entry is written until the tile is laid out.
