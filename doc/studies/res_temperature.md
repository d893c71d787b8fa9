# Temperature drift of the res_xhigh_po resistor

Written by nemo_tiles.studies.res_temperature (`make study-res-temperature`) from its run of 2026-12-25. The schematic netlist of res_xhigh_u2 (2 units of w = 5.73 um, l = 1.47 um) was run in ngspice at tt with the kit's combined models, the ones that signoff uses, with 0.6 V from P to N, at -40, 27, 125 C. The kit's column scales the hand resistance at 27 C by the tc1 and tc2 that the models give the body and each end, read from libs.tech/combined/continuous/models_resistors.spice.

| Temperature (C) | ngspice (ohm) | ngspice change (%) | kit's coefficients (ohm) | kit's change (%) | ends' coefficients alone, change (%) |
|---|---|---|---|---|---|
| -40 | 1095.4 | -0.3 | 1274.9 | +15.8 | -0.3 |
| 27 | 1098.2 | +0.0 | 1100.8 | +0.0 | +0.0 |
| 125 | 1079.8 | -1.7 | 867.6 | -21.2 | -1.7 |

The body is 497.3 ohm of each 550.4 ohm unit at 27 C, with tc1 = -0.00247/K and tc2 = 2.7e-06/K2 about 25 C. Each end is 26.6 ohm, with tc1 = -0.00043/K and tc2 = -1.3e-05/K2 about 25 C.

ngspice keeps only the ends' drift, as the last column shows. The body is a behavioural resistor (its value depends on the voltage across it), and ngspice drops the temperature coefficients of such a resistor. A bias analysis must take the drift of the kit's column.
