# Circuit faults of the VCO core

Two faults are planted in the core's schematic to prove that the start-up bench catches a broken core:

- pair_quartered: the nMOS and pMOS pair widths quartered (W 4 to 1 um and W 8 to 2 um, the same mult).
- tail_doubled: the tail device MTAIL, the counterpart of M5, doubled (mult 48 to 96), so the tail carries six times IREF.

Written by nemo_tiles.studies.core_faults (`make study-core-faults`) from its runs of 2026-12-25 in build/studies/core_faults. Each fault is a patch in tests/faults that is applied to a copy of the schematic, which xschem then netlists as the Makefile's netlist target does. The unpatched copy, netlisted the same way, gives the same devices as the core netlist of the good runs. Every fault runs the start-up bench (340 ns, EN and IREF of 0.7 mA stepped at 10 ns, the lasting 3 uA seed, the loaded outputs, the varactor array's reduced extraction, a largest step of 3.5 ps, because quartered pairs move the frequency above the 2.5 GHz that 5 ps serves) at the code and VTUNE of each good run of the start-up study (build/studies/core_startup/runs.json, 2026-12-25), 3 runs at a time, in 4.2 minutes of wall time.

## pair_quartered

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 3 | 1.3396 | 189.3 | 1.967 | 1.846 | 2601.66 | +8.57 | 188.8 / 2.174 / 1.784 |
| tt_27C_1v80 | 2480 | 3 | 1.6306 | 189.4 | 1.961 | 2.062 | 2712.06 | +9.37 | 189.4 / 2.164 / 1.880 |
| ss_125C_1v62 | 2400 | 3 | 1.0396 | 272.7 | 1.686 | 1.212 | 2599.09 | +8.44 | no value / no value / no value (without the seed 267.6 / 2.098 / 1.598) |
| ss_125C_1v62 | 2480 | 3 | 1.3785 | 268.8 | 1.753 | 1.718 | 2736.50 | +10.29 | no value / no value / no value (without the seed 268.6 / 2.089 / 1.758) |
| ff_n40C_1v98 | 2400 | 2 | 1.6180 | 134.0 | 2.112 | 2.114 | 2624.84 | +9.22 | no value / no value / no value (without the seed 134.6 / 2.311 / 1.893) |
| ff_n40C_1v98 | 2480 | 2 | 1.8562 | 134.8 | 2.102 | 2.215 | 2724.23 | +9.72 | no value / no value / no value (without the seed 134.5 / 2.302 / 1.938) |

The frequency column compares the last 20 ns of each run, with or without a value. Where the good core's bench run gives no value, the start-up study's run of the same point without the seed is quoted. It is no bench figure, and no verdict below uses it.

Verdict:

- Under pair_quartered, core_current fails at ff_n40C_1v98 2400 MHz (2.112), ff_n40C_1v98 2480 MHz (2.102).
  The good core fails core_current as well at ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.
- The rows that the architecture expects (startup or swing) catch pair_quartered at no point where the good core holds them: a listed miss.
- Where it holds, the fault's least startup margin is +27.325 at ss_125C_1v62 2400 MHz.
- Where it holds, the fault's least swing margin is +0.012 at ss_125C_1v62 2400 MHz.

## tail_doubled

| Corner | Target (MHz) | Code | VTUNE (V) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Frequency against the good core (%) | Good core settle_ns / core_ma / swing_vpp |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 3 | 1.3396 | 189.0 | 4.058 | 2.456 | 2331.86 | -2.68 | 188.8 / 2.174 / 1.784 |
| tt_27C_1v80 | 2480 | 3 | 1.6306 | 189.1 | 4.034 | 2.522 | 2389.59 | -3.64 | 189.4 / 2.164 / 1.880 |
| ss_125C_1v62 | 2400 | 3 | 1.0396 | 267.8 | 3.853 | 2.352 | 2352.01 | -1.87 | no value / no value / no value (without the seed 267.6 / 2.098 / 1.598) |
| ss_125C_1v62 | 2480 | 3 | 1.3785 | 268.1 | 3.803 | 2.449 | 2412.65 | -2.76 | no value / no value / no value (without the seed 268.6 / 2.089 / 1.758) |
| ff_n40C_1v98 | 2400 | 2 | 1.6180 | 133.9 | 4.310 | 2.516 | 2316.85 | -3.59 | no value / no value / no value (without the seed 134.6 / 2.311 / 1.893) |
| ff_n40C_1v98 | 2480 | 2 | 1.8562 | no value | no value | no value | no value | -4.46 | no value / no value / no value (without the seed 134.5 / 2.302 / 1.938) |

The frequency column compares the last 20 ns of each run, with or without a value. Where the good core's bench run gives no value, the start-up study's run of the same point without the seed is quoted. It is no bench figure, and no verdict below uses it.

The fault's runs without a value:

- ff_n40C_1v98 at 2480 MHz: the frequency still drifts by +0.0052 % between the halves of the last 20 ns, more than 0.0050 %.

Verdict:

- Under tail_doubled, core_current fails at tt_27C_1v80 2400 MHz (4.058), tt_27C_1v80 2480 MHz (4.034), ss_125C_1v62 2400 MHz (3.853), ss_125C_1v62 2480 MHz (3.803), ff_n40C_1v98 2400 MHz (4.310), ff_n40C_1v98 2480 MHz (no value).
  The good core fails core_current as well at tt_27C_1v80 2400 MHz, tt_27C_1v80 2480 MHz, ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.
- Under tail_doubled, startup fails at ff_n40C_1v98 2480 MHz (no value).
  The good core fails startup as well at ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.
- Under tail_doubled, swing fails at ff_n40C_1v98 2480 MHz (no value).
  The good core fails swing as well at ff_n40C_1v98 2480 MHz, so there the row does not tell the fault from the good core.
- The rows that the architecture expects (core_current) catch tail_doubled at no point where the good core holds them: a listed miss.

## Not run

- The layout forms of both faults, which come with the tile's layout.
- Signoff's own fault check: no [[fault]] entry is written until the tile is laid out.
