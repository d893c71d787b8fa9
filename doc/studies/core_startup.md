# Start-up of the VCO core

The core starts from its EN edge. The edge releases the mirror gate and steps IREF, so the tail comes up at three times IREF. A one-shot from the same edge holds the varactor gates (VP, VN) at VDD and the bank's switched plates (BP0, BP1 and their N sides) at VSS while the tank's common mode moves at wake, and then leaves them to their bias resistors. The oscillation grows from the lasting seed as soon as the pairs are biased.

Written by nemo_tiles.studies.core_startup (`make study-core-startup`) from its runs of 2026-12-25 in build/studies/core_startup. We ran the core's transient bench on the netlist build/xschem/vco_core.spice: 340 ns, EN and IREF (0.7 mA) stepped at 10 ns, a seed of 3 uA rms of fixed-seed noise across the tank for the whole run, 1.53 nH with 1.29 ohm across TANKP and TANKN, 100 fF on OUTP and OUTN, a largest step of 5 ps, and the varactor array (varactor_w2_u1536) as its signed-off reduced extraction. The figures are those of the startup bench's measurement, with core_ma and swing_vpp averaged over the last 20 ns. Each corner's code and VTUNE come from the tuning study (build/studies/core_tuning/tuning.json). Where a run's frequency over its last 20 ns is more than 0.2 % from the target, we moved VTUNE by a secant step (first on the code's tuning curve, then through the last two runs) and repeated the run, at most 2 times. Each ngspice run has one thread and its own folder, with 3 runs at a time.

## Code and frequency

| Corner | Target (MHz) | Code | VTUNE of the tuning study (V) | VTUNE run (V) | Refinements | Frequency over the last 20 ns (MHz) | From the target (%) | Ten-cycle frequency spread over the last 40 ns (%) | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.2138 | 1.2138 | 0 | 2397.78 | -0.093 | 0.0023 | 2400_0 |
| tt_27C_1v80 | 2480 | 2 | 1.3967 | 1.4093 | 1 | 2480.57 | +0.023 | 0.0034 | 2480_1 |
| ss_125C_1v62 | 2400 | 3 | 0.9732 | 1.0107 | 1 | 2402.41 | +0.100 | 0.0034 | 2400_1 |
| ss_125C_1v62 | 2480 | 3 | 1.2015 | 1.2015 | 0 | 2483.41 | +0.137 | 0.0037 | 2480_0 |
| ff_n40C_1v98 | 2400 | 2 | 1.6197 | 1.6399 | 1 | 2403.60 | +0.150 | 0.0031 | 2400_1 |
| ff_n40C_1v98 | 2480 | 2 | 1.7946 | 1.7946 | 0 | 2482.92 | +0.118 | 0.0039 | 2480_0 |

Every run ends within 0.2 % of its target.

## Start-up figures

| Corner | Target (MHz) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | OUTP (Vpp) | OUTN (Vpp) | OUTP-OUTN (Vpp) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 142.0 | 2.1810 | 1.706 | 2397.78 | 0.430 | 0.430 | 0.860 |
| tt_27C_1v80 | 2480 | 142.6 | 2.1736 | 1.747 | 2480.57 | 0.436 | 0.436 | 0.872 |
| ss_125C_1v62 | 2400 | 157.0 | 2.1001 | 1.480 | 2402.41 | 0.339 | 0.339 | 0.679 |
| ss_125C_1v62 | 2480 | 201.2 | 2.0963 | 1.586 | 2483.41 | 0.360 | 0.360 | 0.719 |
| ff_n40C_1v98 | 2400 | 101.0 | 2.3165 | 1.828 | 2403.60 | 0.482 | 0.482 | 0.963 |
| ff_n40C_1v98 | 2480 | 101.0 | 2.3089 | 1.865 | 2482.92 | 0.489 | 0.489 | 0.977 |

Margins to the locked rows and to the output condition of the tile's description (OUTP minus OUTN at least 0.6 Vpp within 300 ns of the edge). A negative margin fails.

| Corner | Target (MHz) | startup (max 300 ns) | core_current (max 2.1 mA) | swing (min 1.2 V) | OUTP-OUTN (min 0.6 Vpp) | OUTP-OUTN at or above 0.6 Vpp from (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | +158.0 | -0.0810 | +0.506 | +0.260 | 12.6 |
| tt_27C_1v80 | 2480 | +157.4 | -0.0736 | +0.547 | +0.272 | 13.0 |
| ss_125C_1v62 | 2400 | +143.0 | -0.0001 | +0.280 | +0.079 | 63.3 |
| ss_125C_1v62 | 2480 | +98.8 | +0.0037 | +0.386 | +0.119 | 49.9 |
| ff_n40C_1v98 | 2400 | +199.0 | -0.2165 | +0.628 | +0.363 | 10.7 |
| ff_n40C_1v98 | 2480 | +199.0 | -0.2089 | +0.665 | +0.377 | 10.6 |

- core_current fails at tt_27C_1v80 2400 MHz (2.1810), tt_27C_1v80 2480 MHz (2.1736), ss_125C_1v62 2400 MHz (2.1001), ff_n40C_1v98 2400 MHz (2.3165), ff_n40C_1v98 2480 MHz (2.3089).
- startup, swing hold in every run.
- OUTP minus OUTN stays at or above 0.6 Vpp within 300 ns of the edge in every run.

## Bias nodes and the one-shot

Each node's value is averaged over every cycle of the tank, between successive rising crossings of TANKP minus TANKN, and compared with its mean over the whole cycles of the last 20 ns. The table gives the time after the edge from which the cycle average stays within 5 mV and 1 mV of that value, and the times at which the one-shot P rises and falls through VDD/2.

| Corner | Target (MHz) | P high (ns) | settle_ns less P's fall (ns) | VP 5 mV / 1 mV (ns) | VN 5 mV / 1 mV (ns) | BP0 5 mV / 1 mV (ns) | BP1 5 mV / 1 mV (ns) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 0.1 to 141.3 | 0.7 | 121.0 / 144.7 | 118.9 / 143.8 | 141.8 / 144.2 | 0.0 / 0.0 |
| tt_27C_1v80 | 2480 | 0.1 to 141.3 | 1.3 | 142.8 / 144.8 | 113.9 / 144.0 | 141.6 / 225.0 | 0.0 / 0.0 |
| ss_125C_1v62 | 2400 | 0.2 to 201.1 | -44.1 | 201.7 / 203.4 | 202.1 / 203.8 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss_125C_1v62 | 2480 | 0.2 to 201.1 | 0.2 | 185.0 / 201.4 | 186.6 / 202.7 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2400 | 0.1 to 99.7 | 1.2 | 101.6 / 103.3 | 101.2 / 102.8 | 241.8 / 293.4 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2480 | 0.1 to 99.7 | 1.3 | 101.2 / 102.8 | 101.2 / 102.4 | 170.9 / 241.0 | 0.0 / 0.0 |

In every run with a value, settle_ns lies -44.1 to +1.3 ns from the one-shot's fall.
The one-shot falls latest at ss_125C_1v62, 201.1 ns after the edge, 88.9 ns before the latest settling that a 340 ns run can report (40 ns before its end).
A bank switch that is on holds its plate at VSS, so a plate moves only where its bit is low: BP0 at tt_27C_1v80 2400 MHz, BP0 at tt_27C_1v80 2480 MHz, BP0 at ff_n40C_1v98 2400 MHz, BP0 at ff_n40C_1v98 2480 MHz.

Cycle averages (V) against time after the edge:

| Corner | Target (MHz) | Node | 5 ns | 20 ns | 50 ns | 100 ns | 150 ns | 200 ns | 250 ns | 300 ns | last 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | VP | 2.1768 | 1.9352 | 1.8572 | 1.8036 | 1.7888 | 1.7888 | 1.7888 | 1.7889 | 1.7889 |
| tt_27C_1v80 | 2400 | VN | 2.1769 | 1.9352 | 1.8572 | 1.8037 | 1.7895 | 1.7895 | 1.7896 | 1.7896 | 1.7896 |
| tt_27C_1v80 | 2400 | BP0 | 0.0042 | 0.0132 | 0.0140 | 0.0145 | 0.0144 | 0.0143 | 0.0143 | 0.0142 | 0.0142 |
| tt_27C_1v80 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2480 | VP | 2.1774 | 1.9403 | 1.8585 | 1.8023 | 1.7909 | 1.7909 | 1.7909 | 1.7909 | 1.7909 |
| tt_27C_1v80 | 2480 | VN | 2.1775 | 1.9404 | 1.8585 | 1.8023 | 1.7899 | 1.7900 | 1.7900 | 1.7900 | 1.7900 |
| tt_27C_1v80 | 2480 | BP0 | 0.0039 | 0.0121 | 0.0134 | 0.0147 | 0.0258 | 0.0232 | 0.0220 | 0.0216 | 0.0215 |
| tt_27C_1v80 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | VP | 1.9830 | 1.7800 | 1.7057 | 1.6434 | 1.6165 | 1.6047 | 1.5979 | 1.5979 | 1.5979 |
| ss_125C_1v62 | 2400 | VN | 1.9831 | 1.7801 | 1.7057 | 1.6434 | 1.6165 | 1.6048 | 1.5976 | 1.5976 | 1.5976 |
| ss_125C_1v62 | 2400 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | VP | 1.9839 | 1.7864 | 1.7043 | 1.6381 | 1.6110 | 1.5992 | 1.5968 | 1.5968 | 1.5968 |
| ss_125C_1v62 | 2480 | VN | 1.9840 | 1.7867 | 1.7043 | 1.6382 | 1.6109 | 1.5992 | 1.5966 | 1.5965 | 1.5965 |
| ss_125C_1v62 | 2480 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2400 | VP | 2.3392 | 2.0877 | 2.0146 | 1.9722 | 1.9867 | 1.9867 | 1.9867 | 1.9866 | 1.9866 |
| ff_n40C_1v98 | 2400 | VN | 2.3393 | 2.0878 | 2.0146 | 1.9769 | 1.9859 | 1.9859 | 1.9858 | 1.9858 | 1.9858 |
| ff_n40C_1v98 | 2400 | BP0 | 0.0007 | 0.0099 | 0.0106 | 0.0654 | 0.0410 | 0.0231 | 0.0151 | 0.0117 | 0.0110 |
| ff_n40C_1v98 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2480 | VP | 2.3403 | 2.0917 | 2.0144 | 1.9705 | 1.9865 | 1.9865 | 1.9865 | 1.9864 | 1.9864 |
| ff_n40C_1v98 | 2480 | VN | 2.3405 | 2.0918 | 2.0145 | 1.9753 | 1.9853 | 1.9853 | 1.9853 | 1.9853 | 1.9853 |
| ff_n40C_1v98 | 2480 | BP0 | 0.0006 | 0.0098 | 0.0110 | 0.0194 | 0.0216 | 0.0166 | 0.0148 | 0.0141 | 0.0140 |
| ff_n40C_1v98 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

## Seed

Both seed cases run at tt_27C_1v80, 2400 MHz, code 2 and VTUNE 1.2138 V, as the run above. The growth time constant is fitted to the cycles whose swing lies between 4 % and 40 % of the final swing.

| Seed | Tank swing before the edge (mVpp) | settle_ns | Swing first at 50 % of final (ns) | Swing at or above 90 % of final from (ns) | Growth time constant (ns) | Frequency spread (%) | Frequency (MHz) | swing_vpp | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| 3 uA | 0.625 | 142.0 | 11.81 | 141.54 | 1.14 | 0.0023 | 2397.78 | 1.706 | 2400_0 |
| 30 uA | 6.255 | 141.9 | 9.68 | 141.53 | 1.19 | 0.0247 | 2397.67 | 1.706 | 2400_seed_30u |
| 0 uA | 0.000 | 141.9 | 24.08 | 141.53 | 1.00 | 0.0006 | 2398.70 | 1.706 | 2400_seed_0u |

- A seed 10 times larger moves the half swing by -2.13 ns, against ln(10) growth time constants of the 3 uA run, 2.62 ns.
- settle_ns moves by -0.01 ns.
- Without a seed the swing grows from the simulator's rounding and reaches half its final value +12.27 ns from the 3 uA run.

## Cost of one run

The first run (tt_27C_1v80, 2400 MHz, 340 ns) ran alone in this study on one thread in 52.6 s of wall time, so one start-up run fits the 90 core-seconds of the plan. The machine's one-minute load average was 1.9 on 8 cores at its end.
The other 340 ns runs, 3 at a time on a shared machine, took 53 to 62 s each. The study took 4.6 minutes of wall time.

## Not run

- The schematic view of the varactor array (every figure here is on its reduced extraction).
- Mismatch samples, the 3 us run of the tile's description and the VDD ramp with EN high.
- The bias (op-amp, PTAT leg, amplitude control): IREF is an ideal current step.
