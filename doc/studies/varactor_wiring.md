# Wiring capacitance of the varactor grid against unit width

Written by nemo_tiles.studies.varactor_wiring (`make study-varactor-wiring`) from its run of 2026-12-25. Each array holds 16 cap_var_lvt units of l = 0.18 um in rows of 4, drawn as the varactor arrays are, and was extracted with Magic ("c"). The model figures are an ngspice AC analysis at 2.44 GHz at tt of the schematic netlist, and the extracted figures are the same analysis of the full netlist (the drawn wiring network with Magic's capacitances). The drive is that of the varactor_ac bench: W at 0.9 V, VP and VN on one bias with opposite AC halves, and the gate minus the well swept from -0.9 V to 0.9 V in 25 mV steps.

Every figure is given per unit, that is, the array's differential figure over its 16 units (a unit's own capacitance is four times that). The fixed capacitance is what Magic's couplings add across VP and VN with W and B at AC ground: VP-VN, and half of VP-W and of VP-B.

| Width (um) | Model Cmin (fF) | Model Cmax (fF) | Model Cmax/Cmin | Extracted Cmin (fF) | Extracted Cmax (fF) | Extracted Cmax/Cmin | Fixed (fF) | Fixed over model tuning |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.312 | 0.626 | 2.01 | 0.876 | 1.190 | 1.36 | 0.565 | 1.80 |
| 2 | 0.425 | 1.031 | 2.43 | 1.019 | 1.625 | 1.59 | 0.594 | 0.98 |
| 5 | 0.765 | 2.242 | 2.93 | 1.465 | 2.942 | 2.01 | 0.701 | 0.47 |

As a check, the extracted Cmin exceeds the model's by as much as the fixed capacitance:

- 1 um: 0.565 fF against 0.565 fF.
- 2 um: 0.594 fF against 0.594 fF.
- 5 um: 0.701 fF against 0.701 fF.

Magic's couplings per unit (fF):

| Width (um) | VP-VN | VP-W | VN-W | VP-B | VN-B |
|---|---|---|---|---|---|
| 1 | 0.323 | 0.317 | 0.317 | 0.165 | 0.165 |
| 2 | 0.343 | 0.328 | 0.328 | 0.173 | 0.173 |
| 5 | 0.399 | 0.406 | 0.406 | 0.198 | 0.198 |

Q at the middle of each netlist's own range, with the bias at which it was picked:

| Width (um) | Model Cmid (fF) | Model Q | Extracted Cmid (fF) | Extracted Q | Bias of the extracted pick (V) |
|---|---|---|---|---|---|
| 1 | 0.467 | 15.0 | 1.032 | 32.9 | +0.275 |
| 2 | 0.725 | 13.3 | 1.319 | 24.0 | +0.275 |
| 5 | 1.494 | 10.1 | 2.195 | 14.7 | +0.275 |
