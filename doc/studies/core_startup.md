# Start-up of the VCO core

The core starts from its EN edge. The edge releases the mirror gate and steps IREF, so the tail comes up at three times IREF. A one-shot from the same edge holds the varactor gates (VP, VN) at VDD and the bank's switched plates (BP0, BP1 and their N sides) at VSS while the tank's common mode moves at wake, and then leaves them to their bias resistors. The oscillation grows from the lasting seed as soon as the pairs are biased.

Written by nemo_tiles.studies.core_startup (`make study-core-startup`) from its runs of 2026-12-25 in build/studies/core_startup. We ran the core's transient bench on the netlist build/xschem/vco_core.spice: 340 ns, EN and IREF (0.62 mA) stepped at 10 ns, a seed of 3 uA rms of fixed-seed noise across the tank for the whole run, 1.53 nH with 1.29 ohm across TANKP and TANKN, 100 fF on OUTP and OUTN, a largest step of 5 ps, and the varactor array (varactor_w2_u1536) as its signed-off reduced extraction. The figures are those of the startup bench's measurement, with core_ma and swing_vpp averaged over the last 20 ns. Each corner's code and VTUNE come from the tuning study (build/studies/core_tuning/tuning.json). Where a run's frequency over its last 20 ns is more than 0.2 % from the target, we moved VTUNE by a secant step (first on the code's tuning curve, then through the last two runs) and repeated the run, at most 2 times. Each ngspice run has one thread and its own folder, with 6 runs at a time.

## Code and frequency

| Corner | Target (MHz) | Code | VTUNE of the tuning study (V) | VTUNE run (V) | Refinements | Frequency over the last 20 ns (MHz) | From the target (%) | Ten-cycle frequency spread over the last 40 ns (%) | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 2 | 1.2138 | 1.1977 | 1 | 2402.09 | +0.087 | 0.0036 | 2400_1 |
| tt_27C_1v80 | 2480 | 2 | 1.3967 | 1.3823 | 1 | 2479.09 | -0.037 | 0.0037 | 2480_1 |
| ss_125C_1v62 | 2400 | 3 | 0.9732 | 0.9907 | 1 | 2400.89 | +0.037 | 0.0040 | 2400_1 |
| ss_125C_1v62 | 2480 | 3 | 1.2015 | 1.1648 | 1 | 2478.07 | -0.078 | 0.0032 | 2480_1 |
| ff_n40C_1v98 | 2400 | 2 | 1.6197 | 1.6030 | 1 | 2397.10 | -0.121 | 0.0040 | 2400_1 |
| ff_n40C_1v98 | 2480 | 2 | 1.7946 | 1.7600 | 1 | 2478.19 | -0.073 | 0.0034 | 2480_1 |

Every run ends within 0.2 % of its target.

## Start-up figures

| Corner | Target (MHz) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | OUTP (Vpp) | OUTN (Vpp) | OUTP-OUTN (Vpp) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 141.8 | 1.9605 | 1.592 | 2402.09 | 0.398 | 0.398 | 0.795 |
| tt_27C_1v80 | 2480 | 142.3 | 1.9549 | 1.631 | 2479.09 | 0.403 | 0.403 | 0.807 |
| ss_125C_1v62 | 2400 | 185.0 | 1.8812 | 1.342 | 2400.89 | 0.307 | 0.307 | 0.613 |
| ss_125C_1v62 | 2480 | 178.8 | 1.8807 | 1.434 | 2478.07 | 0.324 | 0.324 | 0.649 |
| ff_n40C_1v98 | 2400 | 100.9 | 2.0906 | 1.731 | 2397.10 | 0.454 | 0.454 | 0.906 |
| ff_n40C_1v98 | 2480 | 101.1 | 2.0830 | 1.771 | 2478.19 | 0.461 | 0.461 | 0.921 |

Margins to the locked rows and to the output condition of the tile's description (OUTP minus OUTN at least 0.6 Vpp within 300 ns of the edge). A negative margin fails.

| Corner | Target (MHz) | startup (max 300 ns) | core_current (max 2.1 mA) | swing (min 1.2 V) | OUTP-OUTN (min 0.6 Vpp) | OUTP-OUTN at or above 0.6 Vpp from (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | +158.2 | +0.1395 | +0.392 | +0.195 | 15.6 |
| tt_27C_1v80 | 2480 | +157.7 | +0.1451 | +0.431 | +0.207 | 16.8 |
| ss_125C_1v62 | 2400 | +115.0 | +0.2188 | +0.142 | +0.013 | 202.9 |
| ss_125C_1v62 | 2480 | +121.2 | +0.2193 | +0.234 | +0.049 | 201.4 |
| ff_n40C_1v98 | 2400 | +199.1 | +0.0094 | +0.531 | +0.306 | 12.8 |
| ff_n40C_1v98 | 2480 | +198.9 | +0.0170 | +0.571 | +0.321 | 12.3 |

- startup, core_current, swing hold in every run.
- OUTP minus OUTN stays at or above 0.6 Vpp within 300 ns of the edge in every run.

## Bias nodes and the one-shot

Each node's value is averaged over every cycle of the tank, between successive rising crossings of TANKP minus TANKN, and compared with its mean over the whole cycles of the last 20 ns. The table gives the time after the edge from which the cycle average stays within 5 mV and 1 mV of that value, and the times at which the one-shot P rises and falls through VDD/2.

| Corner | Target (MHz) | P high (ns) | settle_ns less P's fall (ns) | VP 5 mV / 1 mV (ns) | VN 5 mV / 1 mV (ns) | BP0 5 mV / 1 mV (ns) | BP1 5 mV / 1 mV (ns) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 0.1 to 141.3 | 0.5 | 141.6 / 142.4 | 142.4 / 142.8 | 164.1 / 256.5 | 0.0 / 0.0 |
| tt_27C_1v80 | 2480 | 0.1 to 141.3 | 1.0 | 140.1 / 144.5 | 141.7 / 142.5 | 207.4 / 277.6 | 0.0 / 0.0 |
| ss_125C_1v62 | 2400 | 0.2 to 201.1 | -16.1 | 202.7 / 203.9 | 202.7 / 204.3 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss_125C_1v62 | 2480 | 0.2 to 201.1 | -22.3 | 202.0 / 203.6 | 202.4 / 204.5 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2400 | 0.1 to 99.7 | 1.2 | 101.5 / 103.2 | 99.9 / 102.8 | 243.8 / 295.9 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2480 | 0.1 to 99.7 | 1.4 | 101.3 / 102.9 | 100.9 / 102.5 | 132.0 / 213.9 | 0.0 / 0.0 |

In every run with a value, settle_ns lies -22.3 to +1.4 ns from the one-shot's fall.
The one-shot falls latest at ss_125C_1v62, 201.1 ns after the edge, 88.9 ns before the latest settling that a 340 ns run can report (40 ns before its end).
A bank switch that is on holds its plate at VSS, so a plate moves only where its bit is low: BP0 at tt_27C_1v80 2400 MHz, BP0 at tt_27C_1v80 2480 MHz, BP0 at ff_n40C_1v98 2400 MHz, BP0 at ff_n40C_1v98 2480 MHz.

Cycle averages (V) against time after the edge:

| Corner | Target (MHz) | Node | 5 ns | 20 ns | 50 ns | 100 ns | 150 ns | 200 ns | 250 ns | 300 ns | last 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | VP | 2.1668 | 1.9365 | 1.8579 | 1.8055 | 1.7826 | 1.7827 | 1.7827 | 1.7828 | 1.7828 |
| tt_27C_1v80 | 2400 | VN | 2.1668 | 1.9366 | 1.8579 | 1.8055 | 1.7818 | 1.7818 | 1.7819 | 1.7820 | 1.7820 |
| tt_27C_1v80 | 2400 | BP0 | 0.0083 | 0.0106 | 0.0115 | 0.0120 | 0.0146 | 0.0114 | 0.0096 | 0.0087 | 0.0085 |
| tt_27C_1v80 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2480 | VP | 2.1675 | 1.9434 | 1.8595 | 1.8040 | 1.7837 | 1.7837 | 1.7838 | 1.7839 | 1.7839 |
| tt_27C_1v80 | 2480 | VN | 2.1676 | 1.9435 | 1.8596 | 1.8040 | 1.7835 | 1.7835 | 1.7836 | 1.7837 | 1.7837 |
| tt_27C_1v80 | 2480 | BP0 | 0.0079 | 0.0095 | 0.0107 | 0.0119 | -0.0027 | 0.0054 | 0.0090 | 0.0107 | 0.0111 |
| tt_27C_1v80 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | VP | 1.9722 | 1.7917 | 1.7090 | 1.6467 | 1.6203 | 1.6091 | 1.5970 | 1.5970 | 1.5970 |
| ss_125C_1v62 | 2400 | VN | 1.9723 | 1.7930 | 1.7089 | 1.6467 | 1.6203 | 1.6091 | 1.5965 | 1.5965 | 1.5965 |
| ss_125C_1v62 | 2400 | BP0 | 0.0000 | -0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | BP1 | 0.0000 | -0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | VP | 1.9732 | 1.8040 | 1.7103 | 1.6417 | 1.6149 | 1.6042 | 1.5939 | 1.5939 | 1.5940 |
| ss_125C_1v62 | 2480 | VN | 1.9732 | 1.8058 | 1.7104 | 1.6418 | 1.6149 | 1.6042 | 1.5943 | 1.5943 | 1.5944 |
| ss_125C_1v62 | 2480 | BP0 | 0.0000 | -0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | BP1 | 0.0000 | -0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2400 | VP | 2.3335 | 2.0844 | 2.0129 | 1.9719 | 1.9812 | 1.9812 | 1.9812 | 1.9812 | 1.9812 |
| ff_n40C_1v98 | 2400 | VN | 2.3336 | 2.0845 | 2.0129 | 1.9770 | 1.9815 | 1.9815 | 1.9815 | 1.9815 | 1.9815 |
| ff_n40C_1v98 | 2400 | BP0 | 0.0023 | 0.0082 | 0.0089 | 0.0585 | 0.0345 | 0.0188 | 0.0113 | 0.0077 | 0.0069 |
| ff_n40C_1v98 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2480 | VP | 2.3347 | 2.0876 | 2.0125 | 1.9703 | 1.9830 | 1.9830 | 1.9830 | 1.9830 | 1.9830 |
| ff_n40C_1v98 | 2480 | VN | 2.3348 | 2.0878 | 2.0125 | 1.9753 | 1.9830 | 1.9830 | 1.9830 | 1.9830 | 1.9830 |
| ff_n40C_1v98 | 2480 | BP0 | 0.0020 | 0.0080 | 0.0092 | -0.0113 | 0.0042 | 0.0064 | 0.0073 | 0.0077 | 0.0078 |
| ff_n40C_1v98 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

## Seed

Both seed cases run at tt_27C_1v80, 2400 MHz, code 2 and VTUNE 1.1977 V, as the run above. The growth time constant is fitted to the cycles whose swing lies between 4 % and 40 % of the final swing.

| Seed | Tank swing before the edge (mVpp) | settle_ns | Swing first at 50 % of final (ns) | Swing at or above 90 % of final from (ns) | Growth time constant (ns) | Frequency spread (%) | Frequency (MHz) | swing_vpp | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| 3 uA | 0.627 | 141.8 | 13.89 | 141.78 | 1.38 | 0.0036 | 2402.09 | 1.592 | 2400_1 |
| 30 uA | 6.270 | no value | 10.92 | 141.76 | 1.46 | 0.0350 | no value | no value | 2400_seed_30u |
| 0 uA | 0.000 | 141.9 | 27.48 | 141.87 | 1.16 | 0.0008 | 2402.99 | 1.592 | 2400_seed_0u |

- The 30 uA run gives no value: the frequency still drifts by -0.0203 % between the halves of the last 20 ns, more than 0.0050 %.
- A seed 10 times larger moves the half swing by -2.97 ns, against ln(10) growth time constants of the 3 uA run, 3.18 ns.
- Without a seed the swing grows from the simulator's rounding and reaches half its final value +13.58 ns from the 3 uA run.

## Cost of one run

The first run (tt_27C_1v80, 2400 MHz, 340 ns) ran alone in this study on one thread in 59.0 s of wall time, so one start-up run fits the 90 core-seconds of the plan. The machine's one-minute load average was 1.9 on 8 cores at its end.
The other 340 ns runs, 6 at a time on a shared machine, took 49 to 55 s each. The study took 3.8 minutes of wall time.

## Not run

- The schematic view of the varactor array (every figure here is on its reduced extraction).
- Mismatch samples, the 3 us run of the tile's description and the VDD ramp with EN high.
- The bias (op-amp, PTAT leg, amplitude control): IREF is an ideal current step.
