# Circuit faults of the VCO core

Two faults are planted in the core's schematic to prove that the start-up bench catches a broken core:

- pair_quartered: the nMOS and pMOS pair widths quartered (W 4 to 1 um and W 8 to 2 um, the same mult).
- tail_doubled: the tail device MTAIL, the counterpart of M5, doubled (mult 48 to 96), so the tail carries six times IREF.

Written by nemo_tiles.studies.core_faults (`make study-core-faults`) from its runs of 2026-12-25 in build/studies/core_faults. Each fault is a patch in tests/faults that is applied to a copy of the schematic, which xschem then netlists as the Makefile's netlist target does. The unpatched copy, netlisted the same way, gives the same devices as the core netlist of the good runs. Every fault runs the start-up bench (340 ns, EN and IREF of 0.7 mA stepped at 10 ns, the lasting seed, the loaded outputs, the varactor_w2_u1536 array's reduced extraction, a largest step of 3.5 ps, because quartered pairs move the frequency above the 2.5 GHz that 5 ps serves) at the code and VTUNE of each good run of the start-up study (build/studies/core_startup/runs.json, 2026-12-25), 3 runs at a time, in 4.7 minutes of wall time.

## pair_quartered

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.2138 | 143.7 | 1.9631 | 1.630 | 2598.40 | +8.37 | 142.0 / 2.1810 / 1.706 |
| tt_27C_1v80 | 2480 | 2 | 1.4093 | 143.7 | 1.9643 | 1.799 | 2726.27 | +9.91 | 142.6 / 2.1736 / 1.747 |
| ss_125C_1v62 | 2400 | 3 | 1.0107 | no value | no value | no value | no value | +7.23 | 157.0 / 2.1001 / 1.480 |
| ss_125C_1v62 | 2480 | 3 | 1.2015 | 211.7 | 1.6934 | 1.252 | 2736.41 | +10.19 | 201.2 / 2.0963 / 1.586 |
| ff_n40C_1v98 | 2400 | 2 | 1.6399 | 101.1 | 2.1175 | 1.992 | 2625.93 | +9.25 | 101.0 / 2.3165 / 1.828 |
| ff_n40C_1v98 | 2480 | 2 | 1.7946 | 101.5 | 2.1107 | 2.083 | 2723.50 | +9.69 | 101.0 / 2.3089 / 1.865 |

The frequency column compares the last 20 ns of each run, with or without a value.

The fault's runs without a value:

- ss_125C_1v62 at 2400 MHz: the final swing is 0.8787 Vpp, under 1.08 Vpp.

Verdict:

- Under pair_quartered, startup fails at ss_125C_1v62 2400 MHz (no value).
  The good core holds startup at ss_125C_1v62 2400 MHz, so there the row catches the fault.
- Under pair_quartered, core_current fails at ss_125C_1v62 2400 MHz (no value), ff_n40C_1v98 2400 MHz (2.1175), ff_n40C_1v98 2480 MHz (2.1107).
  The good core fails core_current as well at ss_125C_1v62 2400 MHz, ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.
- Under pair_quartered, swing fails at ss_125C_1v62 2400 MHz (no value).
  The good core holds swing at ss_125C_1v62 2400 MHz, so there the row catches the fault.
- Where it holds, the fault's least startup margin is +88.3 at ss_125C_1v62 2480 MHz.
- Where it holds, the fault's least swing margin is +0.052 at ss_125C_1v62 2480 MHz.

## tail_doubled

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.2138 | 142.0 | 4.0801 | 2.392 | 2343.13 | -2.28 | 142.0 / 2.1810 / 1.706 |
| tt_27C_1v80 | 2480 | 2 | 1.4093 | 142.2 | 4.0729 | 2.390 | 2410.27 | -2.83 | 142.6 / 2.1736 / 1.747 |
| ss_125C_1v62 | 2400 | 3 | 1.0107 | 200.9 | 3.8891 | 2.260 | 2367.15 | -1.47 | 157.0 / 2.1001 / 1.480 |
| ss_125C_1v62 | 2480 | 3 | 1.2015 | 201.2 | 3.8660 | 2.308 | 2426.16 | -2.31 | 201.2 / 2.0963 / 1.586 |
| ff_n40C_1v98 | 2400 | 2 | 1.6399 | 100.4 | 4.3389 | 2.423 | 2324.10 | -3.31 | 101.0 / 2.3165 / 1.828 |
| ff_n40C_1v98 | 2480 | 2 | 1.7946 | 100.9 | 4.3300 | 2.434 | 2381.23 | -4.10 | 101.0 / 2.3089 / 1.865 |

The frequency column compares the last 20 ns of each run, with or without a value.

Verdict:

- Under tail_doubled, core_current fails at tt_27C_1v80 2400 MHz (4.0801), tt_27C_1v80 2480 MHz (4.0729), ss_125C_1v62 2400 MHz (3.8891), ss_125C_1v62 2480 MHz (3.8660), ff_n40C_1v98 2400 MHz (4.3389), ff_n40C_1v98 2480 MHz (4.3300).
  The good core holds core_current at ss_125C_1v62 2480 MHz, so there the row catches the fault.
  The good core fails core_current as well at tt_27C_1v80 2400 MHz, tt_27C_1v80 2480 MHz, ss_125C_1v62 2400 MHz, ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.

## Not run

- The layout forms of both faults, which come with the tile's layout.
- Signoff's own fault check: no [[fault]] entry is written until the tile is laid out.
