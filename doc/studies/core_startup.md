# Start-up of the VCO core

The core starts from its EN edge. The edge releases the mirror gate and steps IREF, so the tail comes up at three times IREF. A one-shot from the same edge holds the varactor gates (VP, VN) at VDD and the bank's switched plates (BP0, BP1 and their N sides) at VSS while the tank's common mode moves at wake, and then leaves them to their bias resistors. The oscillation grows from the lasting seed as soon as the pairs are biased.

Written by nemo_tiles.studies.core_startup (`make study-core-startup`) from its runs of 2026-12-25 in build/studies/core_startup. We ran the core's transient bench on the netlist build/xschem/vco_core.spice: 340 ns, EN and IREF (0.7 mA) stepped at 10 ns, a 3 uA seed at 2.44 GHz across the tank for the whole run, 1.53 nH with 1.29 ohm across TANKP and TANKN, 100 fF on OUTP and OUTN, a largest step of 5 ps, and the varactor array as its signed-off reduced extraction. The figures are those of the startup bench's measurement, with core_ma and swing_vpp averaged over the last 20 ns. Each corner's code and VTUNE come from the tuning study (build/studies/core_tuning/tuning.json). Where a run's frequency over its last 20 ns is more than 0.2 % from the target, we moved VTUNE by a secant step (first on the code's tuning curve, then through the last two runs) and repeated the run, at most 2 times. Each ngspice run has one thread and its own folder, with 3 runs at a time.

## Code and frequency

| Corner | Target (MHz) | Code | VTUNE of the tuning study (V) | VTUNE run (V) | Refinements | Frequency over the last 20 ns (MHz) | From the target (%) | Ten-cycle frequency spread over the last 40 ns (%) | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 3 | 1.3396 | 1.3396 | 0 | 2396.19 | -0.159 | 0.0084 | 2400_0 |
| tt_27C_1v80 | 2480 | 3 | 1.6528 | 1.6306 | 1 | 2479.75 | -0.010 | 0.0136 | 2480_1 |
| ss_125C_1v62 | 2400 | 3 | 1.0396 | 1.0396 | 0 | 2396.76 | -0.135 | 0.0080 | 2400_0 |
| ss_125C_1v62 | 2480 | 3 | 1.3785 | 1.3785 | 0 | 2481.24 | +0.050 | 0.0131 | 2480_0 |
| ff_n40C_1v98 | 2400 | 2 | 1.5839 | 1.6180 | 1 | 2403.23 | +0.135 | 0.0098 | 2400_1 |
| ff_n40C_1v98 | 2480 | 2 | 1.8562 | 1.8562 | 0 | 2482.84 | +0.115 | 0.0142 | 2480_0 |

Every run ends within 0.2 % of its target.

## Start-up figures

| Corner | Target (MHz) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | OUTP (Vpp) | OUTN (Vpp) | OUTP-OUTN (Vpp) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 188.8 | 2.174 | 1.784 | 2396.19 | 0.450 | 0.450 | 0.900 |
| tt_27C_1v80 | 2480 | 189.4 | 2.164 | 1.880 | 2479.75 | 0.470 | 0.470 | 0.940 |
| ss_125C_1v62 | 2400 | no value | no value | no value | no value | no value | no value | no value |
| ss_125C_1v62 | 2480 | no value | no value | no value | no value | no value | no value | no value |
| ff_n40C_1v98 | 2400 | no value | no value | no value | no value | no value | no value | no value |
| ff_n40C_1v98 | 2480 | no value | no value | no value | no value | no value | no value | no value |

The measurement gives no value for these runs:

- ss_125C_1v62 at 2400 MHz: the frequency still drifts by +0.0055 % between the halves of the last 20 ns, more than 0.0050 %.
- ss_125C_1v62 at 2480 MHz: the frequency still drifts by +0.0100 % between the halves of the last 20 ns, more than 0.0050 %.
- ff_n40C_1v98 at 2400 MHz: the frequency still drifts by +0.0060 % between the halves of the last 20 ns, more than 0.0050 %.
- ff_n40C_1v98 at 2480 MHz: the frequency still drifts by -0.0085 % between the halves of the last 20 ns, more than 0.0050 %.

Margins to the locked rows and to the output condition of the tile's description (OUTP minus OUTN at least 0.6 Vpp within 300 ns of the edge). A negative margin fails.

| Corner | Target (MHz) | startup (max 300 ns) | core_current (max 2.1 mA) | swing (min 1.2 V) | OUTP-OUTN (min 0.6 Vpp) | OUTP-OUTN at or above 0.6 Vpp from (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | +111.2 | -0.074 | +0.584 | +0.300 | 10.6 |
| tt_27C_1v80 | 2480 | +110.6 | -0.064 | +0.680 | +0.340 | 10.9 |
| ss_125C_1v62 | 2400 | no value | no value | no value | no value | 15.2 |
| ss_125C_1v62 | 2480 | no value | no value | no value | no value | 15.8 |
| ff_n40C_1v98 | 2400 | no value | no value | no value | no value | 8.4 |
| ff_n40C_1v98 | 2480 | no value | no value | no value | no value | 8.8 |

- startup fails at ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value), ff_n40C_1v98 2400 MHz (no value), ff_n40C_1v98 2480 MHz (no value).
- core_current fails at tt_27C_1v80 2400 MHz (2.174), tt_27C_1v80 2480 MHz (2.164), ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value), ff_n40C_1v98 2400 MHz (no value), ff_n40C_1v98 2480 MHz (no value).
- swing fails at ss_125C_1v62 2400 MHz (no value), ss_125C_1v62 2480 MHz (no value), ff_n40C_1v98 2400 MHz (no value), ff_n40C_1v98 2480 MHz (no value).
- OUTP minus OUTN has no value at ss_125C_1v62 2400 MHz, ss_125C_1v62 2480 MHz, ff_n40C_1v98 2400 MHz, ff_n40C_1v98 2480 MHz.

## Runs without the seed

Where a run gives no value, we ran the same point again with no seed. These runs are no bench figure. They tell whether the core itself settles, since the seed stays on at 2.44 GHz and beats with an oscillation at either band edge.

| Corner | Target (MHz) | settle_ns | core_ma | swing_vpp | Frequency (MHz) | Spread with the seed (%) | Spread without (%) | Run folder |
|---|---|---|---|---|---|---|---|---|
| ss_125C_1v62 | 2400 | 267.6 | 2.098 | 1.598 | 2396.97 | 0.0080 | 0.0000 | 2400_unseeded |
| ss_125C_1v62 | 2480 | 268.6 | 2.089 | 1.758 | 2481.43 | 0.0131 | 0.0004 | 2480_unseeded |
| ff_n40C_1v98 | 2400 | 134.6 | 2.311 | 1.893 | 2403.76 | 0.0098 | 0.0001 | 2400_unseeded |
| ff_n40C_1v98 | 2480 | 134.5 | 2.302 | 1.938 | 2483.37 | 0.0142 | 0.0003 | 2480_unseeded |

The spread is the peak to peak of the ten-cycle frequency over the last 40 ns. The measurement refuses a run whose two halves of the final 20 ns differ by more than 0.005 %.

## Bias nodes and the one-shot

Each node's value is averaged over every cycle of the tank, between successive rising crossings of TANKP minus TANKN, and compared with its mean over the whole cycles of the last 20 ns. The table gives the time after the edge from which the cycle average stays within 5 mV and 1 mV of that value, and the times at which the one-shot P rises and falls through VDD/2.

| Corner | Target (MHz) | P high (ns) | settle_ns less P's fall (ns) | VP 5 mV / 1 mV (ns) | VN 5 mV / 1 mV (ns) | BP0 5 mV / 1 mV (ns) | BP1 5 mV / 1 mV (ns) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | 0.1 to 188.3 | 0.5 | 189.5 / 191.5 | 188.6 / 191.1 | 0.0 / 0.0 | 0.0 / 0.0 |
| tt_27C_1v80 | 2480 | 0.1 to 188.3 | 1.1 | 189.6 / 191.6 | 189.2 / 191.2 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss_125C_1v62 | 2400 | 0.2 to 267.9 | no value | 226.6 / 268.3 | 233.3 / 269.5 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss_125C_1v62 | 2480 | 0.2 to 267.9 | no value | 268.6 / 270.6 | 190.0 / 270.2 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2400 | 0.1 to 132.9 | no value | 134.9 / 136.5 | 134.5 / 136.1 | 226.4 / 285.1 | 0.0 / 0.0 |
| ff_n40C_1v98 | 2480 | 0.1 to 132.9 | no value | 134.7 / 136.3 | 134.3 / 135.9 | 255.1 / 298.6 | 0.0 / 0.0 |

In every run with a value, settle_ns lies +0.5 to +1.1 ns from the one-shot's fall.
The one-shot falls latest at ss_125C_1v62, 267.9 ns after the edge, 22.1 ns before the latest settling that a 340 ns run can report (40 ns before its end).
A bank switch that is on holds its plate at VSS, so a plate moves only where its bit is low: BP0 at ff_n40C_1v98 2400 MHz, BP0 at ff_n40C_1v98 2480 MHz.

Cycle averages (V) against time after the edge:

| Corner | Target (MHz) | Node | 5 ns | 20 ns | 50 ns | 100 ns | 150 ns | 200 ns | 250 ns | 300 ns | last 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2400 | VP | 2.1801 | 1.9378 | 1.8578 | 1.8008 | 1.7810 | 1.7817 | 1.7817 | 1.7817 | 1.7818 |
| tt_27C_1v80 | 2400 | VN | 2.1805 | 1.9379 | 1.8578 | 1.8008 | 1.7810 | 1.7808 | 1.7809 | 1.7809 | 1.7809 |
| tt_27C_1v80 | 2400 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2480 | VP | 2.1820 | 1.9401 | 1.8565 | 1.7967 | 1.7756 | 1.7786 | 1.7787 | 1.7787 | 1.7788 |
| tt_27C_1v80 | 2480 | VN | 2.1823 | 1.9403 | 1.8566 | 1.7967 | 1.7756 | 1.7793 | 1.7794 | 1.7795 | 1.7795 |
| tt_27C_1v80 | 2480 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| tt_27C_1v80 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | VP | 1.9852 | 1.7771 | 1.7031 | 1.6403 | 1.6130 | 1.6008 | 1.5953 | 1.5924 | 1.5924 |
| ss_125C_1v62 | 2400 | VN | 1.9854 | 1.7772 | 1.7031 | 1.6403 | 1.6130 | 1.6008 | 1.5953 | 1.5918 | 1.5918 |
| ss_125C_1v62 | 2400 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | VP | 1.9872 | 1.7759 | 1.6979 | 1.6338 | 1.6057 | 1.5929 | 1.5870 | 1.5903 | 1.5903 |
| ss_125C_1v62 | 2480 | VN | 1.9874 | 1.7761 | 1.6980 | 1.6338 | 1.6057 | 1.5929 | 1.5870 | 1.5898 | 1.5898 |
| ss_125C_1v62 | 2480 | BP0 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ss_125C_1v62 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2400 | VP | 2.3414 | 2.0933 | 2.0160 | 1.9726 | 1.9814 | 1.9813 | 1.9813 | 1.9812 | 1.9813 |
| ff_n40C_1v98 | 2400 | VN | 2.3425 | 2.0933 | 2.0160 | 1.9726 | 1.9802 | 1.9801 | 1.9801 | 1.9800 | 1.9801 |
| ff_n40C_1v98 | 2400 | BP0 | 0.0000 | 0.0113 | 0.0120 | 0.0125 | 0.0358 | 0.0214 | 0.0154 | 0.0130 | 0.0126 |
| ff_n40C_1v98 | 2400 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| ff_n40C_1v98 | 2480 | VP | 2.3429 | 2.0963 | 2.0150 | 1.9695 | 1.9796 | 1.9796 | 1.9796 | 1.9796 | 1.9796 |
| ff_n40C_1v98 | 2480 | VN | 2.3437 | 2.0964 | 2.0151 | 1.9695 | 1.9797 | 1.9797 | 1.9797 | 1.9797 | 1.9797 |
| ff_n40C_1v98 | 2480 | BP0 | 0.0000 | 0.0112 | 0.0127 | 0.0137 | 0.0677 | 0.0371 | 0.0241 | 0.0192 | 0.0183 |
| ff_n40C_1v98 | 2480 | BP1 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

## Seed

Both seed cases run at tt_27C_1v80, 2400 MHz, code 3 and VTUNE 1.3396 V, as the run above. The growth time constant is fitted to the cycles whose swing lies between 4 % and 40 % of the final swing.

| Seed | settle_ns | Swing first at 50 % of final (ns) | Swing at or above 90 % of final from (ns) | Growth time constant (ns) | Frequency spread (%) | Frequency (MHz) | swing_vpp | Run folder |
|---|---|---|---|---|---|---|---|---|
| 3 uA | 188.8 | 9.76 | 61.44 | 1.12 | 0.0084 | 2396.19 | 1.784 | 2400_0 |
| 30 uA | no value | 7.19 | 62.68 | 1.19 | 0.0827 | no value | no value | 2400_seed_30u |
| 0 uA | 188.8 | 22.96 | 47.68 | 0.95 | 0.0006 | 2396.56 | 1.784 | 2400_seed_0u |

- The 30 uA run gives no value: the swing decays by 0.64 % between the halves of the last 20 ns, more than 0.50 %.
- A seed 10 times larger moves the half swing by -2.57 ns, against ln(10) growth time constants of the 3 uA run, 2.58 ns.
- Without a seed the swing grows from the simulator's rounding and reaches half its final value +13.20 ns from the 3 uA run.

## Cost of one run

The first run (tt_27C_1v80, 2400 MHz, 340 ns) ran alone on one thread in 41.3 s of wall time, so one start-up run fits the 90 core-seconds of the plan.
The other 340 ns runs, 3 at a time on a shared machine, took 38 to 47 s each. The study took 4.5 minutes of wall time.

## Not run

- The schematic view of the varactor array (every figure here is on its reduced extraction).
- Mismatch samples, the 3 us run of the tile's description and the VDD ramp with EN high.
- The bias (op-amp, PTAT leg, amplitude control): IREF is an ideal current step.
