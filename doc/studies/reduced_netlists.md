# Cost of a time step on the reduced MIM array netlist

Written by nemo_tiles.studies.reduction (`make study-reduction`) from its run of 2026-12-25. Each netlist of mim_array_u4 at tt was run in an ngspice transient of 10n with the step held to 5p (2000 steps), one thread, every switch on and a 10 mV sine at 2.44 GHz on TOP. The time is ngspice's own transient analysis time (`.options acct`) over its count of time points.

| Netlist | Devices | Resistors | Time points | Transient analysis time (s) | ms a step |
|---|---|---|---|---|---|
| Magic's rc netlist | 232 | 17870 | 2008 | 37.308 | 18.580 |
| reduced | 10 | 47 | 2008 | 0.056 | 0.028 |

The reduced netlist costs 0.2 % of the full one a step (662 times faster).
