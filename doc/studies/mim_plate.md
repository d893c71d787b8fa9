# Floating bottom plates of the switched MIM array

Written by nemo_tiles.studies.mim_plate from its run of 2026-12-24 on the schematic netlist of mim_array_u4, 3u at each locked corner, with every switch off. The tank common mode on TOP rises to half the supply at 10 to 30 ns, falls to 0 V at 1 us and rises again at 1.5 us.

Plate BP0 (V):

| Corner | before the first edge | 40 ns | 330 ns | 990 ns | asleep, 1.41 us | second burst, 1.56 us | 2.99 us |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | -0.0000 | 0.6984 | 0.6983 | 0.6982 | -0.0008 | 0.6975 | 0.6972 |
| ss_125C_1v62 | -0.0000 | 0.6346 | 0.6343 | 0.6335 | -0.0014 | 0.6331 | 0.6314 |
| ff_n40C_1v98 | -0.0000 | 0.7584 | 0.7583 | 0.7582 | -0.0006 | 0.7577 | 0.7574 |

Capacitance from TOP to VSS (fF), with the AC analysis at 0 V for comparison:

| Corner | before the first edge | 40 ns | 330 ns | 990 ns | asleep, 1.41 us | second burst, 1.56 us | 2.99 us | AC at 0 V | Agreement |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 306.3 | 248.9 | 247.9 | 247.8 | 293.1 | 248.3 | 247.9 | 270.0 | 13.5 % within 20 % |
| ss_125C_1v62 | 371.7 | 270.8 | 269.6 | 269.6 | 343.1 | 270.0 | 269.7 | 337.1 | 10.2 % within 20 % |
| ff_n40C_1v98 | 271.9 | 227.8 | 227.1 | 227.0 | 261.4 | 227.4 | 227.0 | 247.6 | 9.8 % within 20 % |

Changes, with the frequency change of a 2.78 pF tank with one such array on each side:

| Corner | At the first edge (fF) | Frequency | 330 ns to 990 ns (fF) | Frequency | Second burst against first (fF) | Frequency |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | -57.50 | +0.5171 % | -0.05 | +0.0004 % | -0.60 | +0.0054 % |
| ss_125C_1v62 | -100.84 | +0.9068 % | +0.01 | -0.0001 % | -0.86 | +0.0078 % |
| ff_n40C_1v98 | -44.15 | +0.3970 % | -0.05 | +0.0004 % | -0.42 | +0.0038 % |
