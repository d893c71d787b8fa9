# Power-down current of the VCO core

With EN low the pull-up holds the mirror gate (IREF) at VDD, so the reference, tail and buffer legs of the mirror are off and the core's pairs carry no current. The one-shot stays low, so its switches are open. What the supply still draws is the leakage of the off devices.

Written by nemo_tiles.studies.core_powerdown (`make study-core-powerdown`) from its operating points of 2026-12-25 in build/studies/core_powerdown. Each point is one ngspice operating point of the core (EN at 0 V, no current into IREF) with the varactor array as its signed-off reduced extraction, the inductor across the tank and 100 fF on OUTP and OUTN, at the three locked corners, with the bank at code 0 and code 3 and VTUNE at 0 V and VDD. The VDD current is that of the core alone; B0, B1, EN and VTUNE have their own sources.

| Corner | Code | VTUNE (V) | VDD current (nA) | Tail device (nA) | Buffer devices (nA) | IREF (V) | One-shot P (V) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 0.00 | 38.15 | 16.32 | 20.97 | 1.800 | 0.000 |
| tt_27C_1v80 | 0 | 1.80 | 38.15 | 16.32 | 20.97 | 1.800 | 0.000 |
| tt_27C_1v80 | 3 | 0.00 | 38.15 | 16.32 | 20.97 | 1.800 | 0.000 |
| tt_27C_1v80 | 3 | 1.80 | 38.15 | 16.32 | 20.97 | 1.800 | 0.000 |
| ss_125C_1v62 | 0 | 0.00 | 1352 | 584.1 | 756.2 | 1.620 | 0.000 |
| ss_125C_1v62 | 0 | 1.62 | 1352 | 584.1 | 756.2 | 1.620 | 0.000 |
| ss_125C_1v62 | 3 | 0.00 | 1352 | 584.1 | 756.2 | 1.620 | 0.000 |
| ss_125C_1v62 | 3 | 1.62 | 1352 | 584.1 | 756.2 | 1.620 | 0.000 |
| ff_n40C_1v98 | 0 | 0.00 | 1.961 | 0.6757 | 0.8718 | 1.980 | 0.000 |
| ff_n40C_1v98 | 0 | 1.98 | 1.961 | 0.6757 | 0.8718 | 1.980 | 0.000 |
| ff_n40C_1v98 | 3 | 0.00 | 1.961 | 0.6757 | 0.8718 | 1.980 | 0.000 |
| ff_n40C_1v98 | 3 | 1.98 | 1.961 | 0.6757 | 0.8718 | 1.980 | 0.000 |

The largest current of each corner against its row:

| Corner | Row | Limit | Largest (uA) | Margin (uA) |
|---|---|---|---|---|
| tt_27C_1v80 | powerdown_tt | max 1 uA | 0.0381 | 0.9619 |
| ss_125C_1v62 | none | | 1.3518 | |
| ff_n40C_1v98 | powerdown_ff | max 20 uA | 0.0020 | 19.9980 |

Both rows hold. The specification bounds the current at tt and ff only, so ss is given without a row.
The tail and buffer devices carry 78.9 to 99.2 % of the supply current.
Within a corner, the code and VTUNE move the VDD current by at most 0.00 %. VTUNE itself draws at most 0 nA.

Before the EN edge the start-up runs of the core study draw from VDD within 0.53 % of the operating point at the same corner, code and VTUNE (largest difference at ff_n40C_1v98, 1.971 nA in the run, averaged from 1 ns to 0.1 ns before the edge, against 1.961 nA).
