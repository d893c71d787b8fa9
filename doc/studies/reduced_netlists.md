# Cost of a time step on the reduced netlists

Written by nemo_tiles.studies.reduction (`make study-reduction`) from its run of 2026-12-25. Each netlist was run at tt in an ngspice transient with the step held to 5p, on one thread and with the KLU solver (`.options klu`). The time is ngspice's own transient analysis time (`.options acct`) over its count of time points.

- mim_array_u4 has every switch on and a 10 mV sine at 2.44 GHz on TOP. Its full netlist is Magic's rc netlist.
- varactor_u8 and varactor_u2048 have VP and VN driven by opposite 10 mV sines at 2.44 GHz about 0.9 V, W held at 0.9 V and B at 0. Their full netlist is the drawn wiring network with Magic's "c" capacitances, and both netlists are those that `make reduced` wrote.

| Cell | Netlist | Devices | Resistors | Steps asked | Time points | Transient analysis time (s) | ms a step |
|---|---|---|---|---|---|---|---|
| mim_array_u4 | Magic's rc netlist | 232 | 17870 | 2000 | 2008 | 18.452 | 9.189 |
| mim_array_u4 | reduced | 10 | 47 | 2000 | 2008 | 0.057 | 0.028 |
| varactor_u8 | full | 12 | 63 | 2000 | 2285 | 8.993 | 3.936 |
| varactor_u8 | reduced | 5 | 11 | 2000 | 2008 | 0.451 | 0.225 |
| varactor_u2048 | full | 2080 | 9791 | 2000 | failed | failed | none |
| varactor_u2048 | reduced | 5 | 11 | 2000 | 2008 | 0.353 | 0.176 |

- The reduced netlist of mim_array_u4 costs 0.31 % of the full one a step (325 times faster).
- The reduced netlist of varactor_u8 costs 5.7 % of the full one a step (18 times faster).
- The full netlist of varactor_u2048 gave no figure: ngspice stopped with timestep too small, initial timepoint: trouble with node "xvar.xb_r0f30__vn_far.p2". The study exits with an error for it.
