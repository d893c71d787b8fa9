# Tuning curves of the VCO core

The core's frequency was simulated at every coarse code and at seven tune voltages from 0 V to VDD at the three locked corners, with the tail mirror fed from IREF = 0.7 mA (a tail of about 2.1 mA). The varactor array is its signed-off reduced extraction. Each point is a transient from the EN edge at 10 ns on the core's transient bench, 320 ns at tt, 360 ns at ss and 320 ns at ff, with a 3.5 ps step. Frequency and swing are measured over the last 20 ns, where the swing is the differential tank swing peak to peak.

Two settings differ from the bench's defaults:

- The step is 3.5 ps rather than 5 ps, because the codes reach 2.7 GHz at the top of VTUNE and the measurement refuses a run with fewer than 80 points a period (5 ps serves up to 2.5 GHz).
- The lasting seed is 0.3 uA rather than 3 uA. The 3 uA seed at 2.44 GHz pulls the core at the beat between the two frequencies (a 30 ns beat at 2407 MHz), and over the 10 ns halves of the final window this reads as a drift of up to 0.009 %, which the measurement refuses above 0.005 %. In a first pass with 3 uA, 5 of the first 36 runs had no value for that reason. The smaller seed still lasts the whole run and only delays the start.

A point counts only if the one-shot that holds the bias nodes has ended at least 60 ns before the run's end, because the frequency moves by about 0.4 % when it releases them. The measured one-shot lasts 188 ns at tt_27C_1v80, 268 ns at ss_125C_1v62 and 133 ns at ff_n40C_1v98 from the EN edge, so the ss runs are longer.

Run: `make study-core-tuning` on 2026-12-25, 86 runs (86 simulated) in build/studies/core_tuning, 3 in parallel with one thread each. Wall time 29.9 min, 87.4 core-minutes of ngspice. The report was written again from the runs' folders on 2026-12-25.

## Frequency against VTUNE

Frequency in MHz, with the swing in Vpp in parentheses.

### tt_27C_1v80

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2451.1 (1.97) | 2406.2 (1.94) | 2363.3 (1.90) | 2322.7 (1.87) |
| 0.30 | 2451.6 (1.97) | 2406.6 (1.93) | 2363.7 (1.90) | 2323.0 (1.87) |
| 0.60 | 2453.0 (1.95) | 2408.0 (1.92) | 2364.9 (1.89) | 2324.2 (1.85) |
| 0.90 | 2459.8 (1.91) | 2414.2 (1.88) | 2370.6 (1.85) | 2329.5 (1.82) |
| 1.20 | 2498.5 (1.85) | 2450.4 (1.83) | 2404.1 (1.80) | 2361.0 (1.77) |
| 1.50 | 2595.6 (1.90) | 2542.8 (1.88) | 2491.5 (1.85) | 2444.8 (1.83) |
| 1.80 | 2673.1 (2.04) | 2617.4 (2.01) | 2563.4 (1.98) | 2513.9 (1.96) |

### ss_125C_1v62

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2485.3 (1.87) | 2431.8 (1.81) | 2381.2 (1.76) | 2333.6 (1.71) |
| 0.27 | 2486.7 (1.85) | 2433.0 (1.80) | 2382.3 (1.75) | 2334.6 (1.70) |
| 0.54 | 2491.5 (1.81) | 2437.3 (1.76) | 2386.1 (1.71) | 2338.0 (1.67) |
| 0.81 | 2512.6 (1.74) | 2456.2 (1.69) | 2403.1 (1.65) | 2353.2 (1.61) |
| 1.08 | 2581.0 (1.74) | 2519.7 (1.69) | 2462.1 (1.65) | 2408.2 (1.61) |
| 1.35 | 2657.9 (1.88) | 2593.6 (1.83) | 2532.6 (1.78) | 2476.3 (1.74) |
| 1.62 | 2696.8 (2.04) | 2631.0 (1.99) | 2568.8 (1.93) | 2511.0 (1.88) |

### ff_n40C_1v98

| VTUNE (V) | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|
| 0.00 | 2400.5 (2.02) | 2363.9 (2.00) | 2328.8 (1.98) | 2295.2 (1.95) |
| 0.33 | 2400.6 (2.02) | 2364.0 (2.00) | 2328.9 (1.97) | 2295.3 (1.95) |
| 0.66 | 2401.1 (2.02) | 2364.5 (1.99) | 2329.3 (1.97) | 2295.7 (1.95) |
| 0.99 | 2403.1 (2.00) | 2366.4 (1.98) | 2331.1 (1.96) | 2297.4 (1.94) |
| 1.32 | 2416.1 (1.96) | 2378.9 (1.94) | 2342.8 (1.92) | 2308.9 (1.90) |
| 1.65 | 2494.6 (1.92) | 2454.4 (1.91) | 2414.3 (1.90) | 2378.4 (1.88) |
| 1.98 | 2608.2 (2.01) | 2563.9 (2.00) | 2519.4 (1.98) | 2479.7 (1.97) |

## Range of each code

The range is taken against the code's centre frequency, 200 (fmax - fmin) / (fmax + fmin). The band margin of a code is the smaller of 2400 MHz - fmin and fmax - 2480 MHz.

| Corner | Code | fmin (MHz) | fmax (MHz) | Centre (MHz) | Range (%) | Band margin (MHz) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 2451.1 | 2673.1 | 2562.1 | 8.66 | -51.1 |
| tt_27C_1v80 | 1 | 2406.2 | 2617.4 | 2511.8 | 8.41 | -6.2 |
| tt_27C_1v80 | 2 | 2363.3 | 2563.4 | 2463.4 | 8.12 | +36.7 |
| tt_27C_1v80 | 3 | 2322.7 | 2513.9 | 2418.3 | 7.91 | +33.9 |
| ss_125C_1v62 | 0 | 2485.3 | 2696.8 | 2591.0 | 8.16 | -85.3 |
| ss_125C_1v62 | 1 | 2431.8 | 2631.0 | 2531.4 | 7.87 | -31.8 |
| ss_125C_1v62 | 2 | 2381.2 | 2568.8 | 2475.0 | 7.58 | +18.8 |
| ss_125C_1v62 | 3 | 2333.6 | 2511.0 | 2422.3 | 7.32 | +31.0 |
| ff_n40C_1v98 | 0 | 2400.5 | 2608.2 | 2504.3 | 8.29 | -0.5 |
| ff_n40C_1v98 | 1 | 2363.9 | 2563.9 | 2463.9 | 8.12 | +36.1 |
| ff_n40C_1v98 | 2 | 2328.8 | 2519.4 | 2424.1 | 7.86 | +39.4 |
| ff_n40C_1v98 | 3 | 2295.2 | 2479.7 | 2387.4 | 7.73 | -0.3 |

## Figures against the locked rows

| Corner | Least range (%) | Margin to 8 % | Band margin (MHz) | Margin to 0 MHz | Codes holding the band | Band code | VTUNE at 2400 MHz (V) | VTUNE at 2480 MHz (V) | Swing at 2400 MHz (Vpp) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7.91 (code 3) | -0.09 | +36.7 (code 2) | +36.7 | 2 (1.807 Vpp), 3 (1.800 Vpp) | 3 | 1.340 | 1.653 | 1.800 |
| ss_125C_1v62 | 7.32 (code 3) | -0.68 | +31.0 (code 3) | +31.0 | 2 (1.663 Vpp), 3 (1.610 Vpp) | 3 | 1.040 | 1.378 | 1.610 |
| ff_n40C_1v98 | 7.73 (code 3) | -0.27 | +39.4 (code 2) | +39.4 | 1 (1.932 Vpp), 2 (1.900 Vpp) | 2 | 1.584 | 1.856 | 1.900 |

The band code is the one the start-up study runs at both band edges. Where several codes hold the band, it is the one with the least swing at 2400 MHz, the swing being interpolated at the VTUNE that gives 2400 MHz on that code's curve. The tune voltages are interpolated linearly between the two tune points around each band edge.

Unmet rows:

- The tuning range row is unmet at tt_27C_1v80: code 3 tunes over 7.91 %, against at least 8 %.
- The tuning range row is unmet at ss_125C_1v62: code 3 tunes over 7.32 %, against at least 8 %.
- The tuning range row is unmet at ff_n40C_1v98: code 3 tunes over 7.73 %, against at least 8 %.

No part of the design was changed for these runs. The range is short mainly because the varactor's wiring adds fixed capacitance, as the comparison with the schematic units below shows.

## Notes

- At tt_27C_1v80 codes 3 and 2 swing within 7 mVpp of each other at 2400 MHz, less than the error of interpolating between tune points, so the pick of code 3 there is not firm.
- At tt_27C_1v80 the band code 3 gains 4 % of its tuning below VTUNE = 0.90 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.
- At ss_125C_1v62 the band code 3 gains 11 % of its tuning below VTUNE = 0.81 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.
- At ff_n40C_1v98 code 0 misses 2400 MHz by 0.5 MHz.
- At ff_n40C_1v98 code 3 misses 2480 MHz by 0.3 MHz.
- At ff_n40C_1v98 the band code 2 gains 1 % of its tuning below VTUNE = 0.99 V, so the band edges lie on the steep upper part of the curve, where the tune points are coarse. The swing study checks the interpolated VTUNE of 2400 MHz with a run.

## What the varactor's wiring costs

At tt_27C_1v80, code 3, the same runs with the varactor array as its schematic units (no wiring capacitance or resistance):

| VTUNE (V) | Extracted (MHz) | Schematic (MHz) | Extracted swing (Vpp) | Schematic swing (Vpp) |
|---|---|---|---|---|
| 0.00 | 2322.7 | 2671.2 | 1.870 | 2.021 |
| 1.80 | 2513.9 | 3002.3 | 1.958 | 2.069 |

The range between these two points is 7.91 % extracted and 11.67 % on the schematic units.

## Not run

- The tune bench of signoff itself (five tune voltages) and the extracted tile. These figures are the core on its schematic with the varactor's reduced extraction.
- The schematic view of the varactor at any point other than the two of the comparison.
