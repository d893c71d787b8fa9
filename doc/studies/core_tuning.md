# Tuning curves of the VCO core

The core's frequency was simulated at every coarse code and at seven tune voltages from 0 V to VDD at the three locked corners, with the tail mirror fed from IREF = 0.7 mA (a tail of about 2.1 mA). The varactor array is its signed-off reduced extraction. Each point is a transient from the EN edge at 10 ns on the core's transient bench, 320 ns at tt, 360 ns at ss and 320 ns at ff, with a 3.5 ps step. Frequency and swing are measured over the last 20 ns, where the swing is the differential tank swing peak to peak.

The step is 3.5 ps rather than the bench's 5 ps, because the codes reach 2.8 GHz at the top of VTUNE and the measurement refuses a run with fewer than 80 points a period (5 ps serves up to 2.5 GHz). The lasting seed is the bench's, 3 uA rms of fixed-seed noise across the tank.

A point counts only if the one-shot that holds the bias nodes has ended at least 60 ns before the run's end, because the frequency moves by about 0.4 % when it releases them. The measured one-shot lasts 141 ns at tt_27C_1v80, 201 ns at ss_125C_1v62 and 100 ns at ff_n40C_1v98 from the EN edge, so the ss runs are longer.

Run: `make study-core-tuning` on 2026-12-25, 86 runs (86 simulated) in build/studies/core_tuning, 5 in parallel with one thread each. Wall time 21.5 min, 101.8 core-minutes of ngspice.

## Frequency against VTUNE

Frequency in MHz, with the swing in Vpp in parentheses.

### tt_27C_1v80

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2428.1 (1.90) | 2384.0 (1.86) | 2341.8 (1.83) | 2301.9 (1.80) |
| 0.30 | 2428.7 (1.89) | 2384.5 (1.86) | 2342.3 (1.83) | 2302.3 (1.80) |
| 0.60 | 2430.6 (1.87) | 2386.2 (1.84) | 2343.8 (1.81) | 2303.8 (1.78) |
| 0.90 | 2439.1 (1.82) | 2394.0 (1.80) | 2350.9 (1.77) | 2310.3 (1.74) |
| 1.20 | 2489.6 (1.75) | 2440.3 (1.73) | 2394.0 (1.71) | 2350.2 (1.68) |
| 1.50 | 2636.1 (1.83) | 2579.4 (1.81) | 2525.2 (1.79) | 2475.6 (1.77) |
| 1.80 | 2759.6 (2.01) | 2698.3 (1.99) | 2638.9 (1.97) | 2585.1 (1.94) |

### ss_125C_1v62

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2480.2 (1.77) | 2426.4 (1.72) | 2375.6 (1.68) | 2327.9 (1.63) |
| 0.27 | 2482.0 (1.75) | 2428.0 (1.70) | 2377.0 (1.66) | 2329.1 (1.62) |
| 0.54 | 2488.1 (1.70) | 2433.4 (1.66) | 2381.8 (1.62) | 2333.4 (1.58) |
| 0.81 | 2514.9 (1.61) | 2457.2 (1.57) | 2403.2 (1.54) | 2352.4 (1.50) |
| 1.08 | 2615.3 (1.62) | 2549.3 (1.58) | 2488.7 (1.55) | 2431.2 (1.51) |
| 1.35 | 2738.4 (1.82) | 2667.6 (1.78) | 2600.9 (1.74) | 2539.7 (1.70) |
| 1.62 | 2801.6 (2.05) | 2728.4 (2.00) | 2659.2 (1.94) | 2595.7 (1.90) |

### ff_n40C_1v98

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2364.0 (1.96) | 2328.7 (1.94) | 2294.7 (1.92) | 2262.3 (1.90) |
| 0.33 | 2364.2 (1.96) | 2328.8 (1.94) | 2294.9 (1.92) | 2262.4 (1.90) |
| 0.66 | 2364.8 (1.96) | 2329.4 (1.94) | 2295.4 (1.91) | 2262.9 (1.89) |
| 0.99 | 2367.2 (1.94) | 2331.7 (1.92) | 2297.5 (1.90) | 2264.9 (1.88) |
| 1.32 | 2383.3 (1.89) | 2347.0 (1.87) | 2311.9 (1.85) | 2278.8 (1.83) |
| 1.65 | 2490.8 (1.85) | 2449.3 (1.84) | 2408.9 (1.83) | 2372.6 (1.82) |
| 1.98 | 2667.1 (1.96) | 2619.3 (1.96) | 2571.2 (1.94) | 2528.9 (1.93) |

## Range of each code

The range is taken against the code's centre frequency, 200 (fmax - fmin) / (fmax + fmin). The band margin of a code is the smaller of 2400 MHz - fmin and fmax - 2480 MHz.

| Corner | Code | fmin (MHz) | fmax (MHz) | Centre (MHz) | Range (%) | Band margin (MHz) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 2428.1 | 2759.6 | 2593.9 | 12.78 | -28.1 |
| tt_27C_1v80 | 1 | 2384.0 | 2698.3 | 2541.1 | 12.37 | +16.0 |
| tt_27C_1v80 | 2 | 2341.8 | 2638.9 | 2490.4 | 11.93 | +58.2 |
| tt_27C_1v80 | 3 | 2301.9 | 2585.1 | 2443.5 | 11.59 | +98.1 |
| ss_125C_1v62 | 0 | 2480.2 | 2801.6 | 2640.9 | 12.17 | -80.2 |
| ss_125C_1v62 | 1 | 2426.4 | 2728.4 | 2577.4 | 11.72 | -26.4 |
| ss_125C_1v62 | 2 | 2375.6 | 2659.2 | 2517.4 | 11.27 | +24.4 |
| ss_125C_1v62 | 3 | 2327.9 | 2595.7 | 2461.8 | 10.88 | +72.1 |
| ff_n40C_1v98 | 0 | 2364.0 | 2667.1 | 2515.6 | 12.05 | +36.0 |
| ff_n40C_1v98 | 1 | 2328.7 | 2619.3 | 2474.0 | 11.75 | +71.3 |
| ff_n40C_1v98 | 2 | 2294.7 | 2571.2 | 2433.0 | 11.36 | +91.2 |
| ff_n40C_1v98 | 3 | 2262.3 | 2528.9 | 2395.6 | 11.13 | +48.9 |

## Figures against the locked rows

| Corner | Least range (%) | Margin to 8 % | Band margin (MHz) | Margin to 0 MHz | Codes holding the band | Band code | VTUNE at 2400 MHz (V) | VTUNE at 2480 MHz (V) | Swing at 2400 MHz (Vpp) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 11.59 (code 3) | +3.59 | +98.1 (code 3) | +98.1 | 1 (1.787 Vpp), 2 (1.711 Vpp), 3 (1.717 Vpp) | 2 | 1.214 | 1.397 | 1.711 |
| ss_125C_1v62 | 10.88 (code 3) | +2.88 | +72.1 (code 3) | +72.1 | 2 (1.549 Vpp), 3 (1.506 Vpp) | 3 | 0.973 | 1.201 | 1.506 |
| ff_n40C_1v98 | 11.13 (code 3) | +3.13 | +91.2 (code 2) | +91.2 | 0 (1.883 Vpp), 1 (1.856 Vpp), 2 (1.832 Vpp), 3 (1.839 Vpp) | 2 | 1.620 | 1.795 | 1.832 |

The band code is the one the start-up study runs at both band edges. Where several codes hold the band, it is the one with the least swing at 2400 MHz, the swing being interpolated at the VTUNE that gives 2400 MHz on that code's curve. The tune voltages are interpolated linearly between the two tune points around each band edge.

## Notes

- At tt_27C_1v80 codes 2 and 3 swing within 7 mVpp of each other at 2400 MHz, less than the error of interpolating between tune points, so the pick of code 2 there is not firm.
- At tt_27C_1v80 the band code 2 gains 3 % of its tuning below VTUNE = 0.90 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.
- At ss_125C_1v62 the band code 3 gains 9 % of its tuning below VTUNE = 0.81 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.
- At ff_n40C_1v98 codes 2 and 3 swing within 7 mVpp of each other at 2400 MHz, less than the error of interpolating between tune points, so the pick of code 2 there is not firm.
- At ff_n40C_1v98 the band code 2 gains 1 % of its tuning below VTUNE = 0.99 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.

## What the varactor's wiring costs

At tt_27C_1v80, code 3, the same runs with the varactor array as its schematic units (no wiring capacitance or resistance):

| VTUNE (V) | Extracted (MHz) | Schematic (MHz) | Extracted swing (Vpp) | Schematic swing (Vpp) |
|---|---|---|---|---|
| 0.00 | 2301.9 | 2541.8 | 1.803 | 1.918 |
| 1.80 | 2585.1 | 2968.8 | 1.945 | 2.016 |

The range between these two points is 11.59 % extracted and 15.49 % on the schematic units.

## Not run

- The tune bench of signoff itself (five tune voltages) and the extracted tile. These figures are the core on its schematic with the varactor's reduced extraction.
- The schematic view of the varactor at any point other than the two of the comparison.
