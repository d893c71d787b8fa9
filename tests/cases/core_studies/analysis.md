# Hand analysis of the VCO tile

## Expected figures

| Corner | Band code | Tank at 2400 / 2480 MHz (ohm) | Current for 1.2 Vpp (mA) |
|---|---|---|---|
| tt_27C_1v80 | 3 | 223.7 / 273.3 | 2.106 |
| ss_125C_1v62 | 3 | 214.9 / 280.1 | 2.192 |
| ff_n40C_1v98 | 2 | 210.3 / 240.0 | 2.240 |

The amplitude control's target is 1.248 Vpp.
