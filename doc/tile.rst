The VCO tile
============

The tile is the complementary cross-coupled LC oscillator of "A Low-Power Low-Phase-Noise LC VCO
With MEMS Cu Inductors" (section II), moved to 1.8 V SKY130 and duty-cycled. It is not laid out
yet. This note describes the core as drawn and holds the rules that the tile's schematic, layout
and benches must follow beyond those of the plan. Each rule comes from a case of the
second review of the plan (see the design review table), and each stays open under the
nemo:block:vco row of signoff/pending until the tile and its benches exist.

Core
----

The core is drawn in xschem (xschem/vco_core.sch) and takes its reference current at IREF, where
the bias will sink it. It is not laid out yet. Every part is a kit device at a size that the
primitives can draw, with m=N for parallel units, except the varactor array, which is an instance
of the varactor_w2_u1536 primitive, and the three parts listed at the end of this section.

- An nfet_01v8_lvt pair (42 units of 4 um, l 0.15 um) and a pfet_01v8_lvt pair (42 units of 8 um,
  l 0.35 um, its well on the common source CS) are cross-coupled across TANKP and TANKN. The first
  hand analysis sized them for its start-up margin. The inductor is off the tile.
- The nMOS pair's sources sit on NS, which one res_high_po_5p73 unit of 1 um (about 129 ohm at tt)
  lifts above VSS by about 0.24 V at the tail current. The lift raises the tank's common mode, which
  is the varactor's gate level, to about 0.7 V. Three 30 um cap_mim_m3_1 units (about 5.5 pF) bypass it,
  because the pairs' current at twice the tank frequency otherwise loses power in the resistor (the
  study "Gate bias of the varactor", section on the lift's bypass).
- A pfet_01v8_lvt mirror of 8 um units at l 0.5 um keeps the 50:150:200 ratio of M6, M5 and M7 of
  that paper (section III): 16 units in the diode-connected reference leg on IREF, 48 in the tail
  and 32 in each buffer leg. The tail therefore carries three times the reference current. Its
  source is the port VDDC, so the core current is a pin current on every netlist; the reference and
  buffer legs stay on VDD.
- varactor_w2_u1536 (768 units of cap_var_lvt, w 2 um, l 0.18 um, a side) has its gates on TANKP and
  TANKN and its wells on VTUNE. The gate minus the well is therefore the tank's common mode (about
  0.7 V) less VTUNE, and the tuning happens between VTUNE 0 V and about 0.9 V.
- The 2-bit bank puts one 12 um cap_mim_m3_1 unit a side under B0 and two under B1, each unit with
  an nfet_01v8 switch of 28 fingers of 7 um to VSS, as in the MIM array primitive. Each switched
  plate is pulled to VSS through res_xhigh_po of 0.35 um by 2 um (about 12 kohm), so a plate whose
  switch is off settles within about 10 ns.
- The buffer is a pair of pfet_01v8_lvt source followers (8 units of 5 um, l 0.35 um) fed by the
  buffer legs. Their gates are coupled to the tank through one 7 um cap_mim_m3_1 unit a side
  (102 fF) and biased to VSS through about 52 kohm at tt.
- With EN low a pfet_01v8 pulls IREF to VDD, which turns every leg of the mirror off.

Nothing in the core is held at wake or released later.

The varactor was first AC coupled through 24 MIM units of 30 um a side (43.6 pF) with its gates
biased to VDD through 258 kohm, about 11.5 us a time constant, and held by a one-shot at wake. The
held value was not the running value, so the frequency kept drifting by 0.21 to 0.40 % long after the
start-up window (design review finding 19). The study "Gate bias of the varactor" compares that core
with three others: small coupling capacitors with a fast bias, DC coupling alone, and DC coupling with
the common-mode lift. A fast bias loads the tank through the coupling, so the coupling must come close
to the varactor's own capacitance, and most of the tuning is lost in the divider. DC coupling alone
keeps the gates at the tank's common mode, about 0.48 V, so VTUNE at 0 V leaves part of the
varactor's accumulation unused and the least range at ss falls under 8 %. The lift gives the range
back at the cost of about 0.24 V of the tail's headroom, so at ss the tail carries about 2.75 times
IREF rather than three times. Note that the DC-coupled varactor makes the
frequency follow the tank's common mode, so a change of tail current moves it at once (by about the
local tuning gain times the change of common mode) but leaves nothing to settle afterwards.

Parts that no primitive draws yet, which the layout step must add:

- the mirror array with the tail leg's source apart from the shared source (VDDC);
- the common-mode lift, one res_high_po_5p73 unit of 1 um, with its bypass of three 30 um MIM
  units;
- the plate resistors inside the MIM array, one res_xhigh_po unit of 0.35 um by 2 um a plate, with the
  plates brought to them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V
   * - VDDC
     - supply
     - the tail leg's source, tied to VDD outside; its current is the core current
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high runs the tile, low powers it down (a level, not an edge)
   * - B0, B1
     - input
     - coarse code, B1 the larger capacitor
   * - VTUNE
     - input
     - fine tuning, 0 V to VDD, from a source of at most 1 kohm
   * - TANKP, TANKN
     - analog
     - inductor pins
   * - OUTP, OUTN
     - output
     - buffered differential output into the stated load
   * - IREF
     - analog
     - the core's reference current, sunk by the bias (a port of the core only)

Bias
----

The bias is drawn in xschem (xschem/bias.sch, with its parts xschem/bias_ref.sch and
xschem/bias_opamp.sch) and sinks the core's reference current at IREF. It is a current-mode
VBE/R and PTAT reference: one two-stage Miller op-amp forces both parts, as in a current-mode
bandgap. Two equal pMOS mirror units from VG feed the branches A and B. A is the emitter of one
pnp unit (the centre of the 1:8 group) with R2 to ground, and B is R1 into the eight units of the
group with a second R2 to ground. The op-amp holds A and B equal, so each branch carries
VBE/R2 + dVBE/R1, and an output copy of the same size, an nMOS diode of 2 units and a sink of 40
units give IREF 20 times the branch current. The op-amp senses taps at three quarters of each R2,
because its pMOS input pair cannot take A itself at ss, -40 C and 1.62 V, where VBE is 0.86 V.
The study "Bias topology: one current-mode loop or two legs apart" (make study-bias-topology, run of
2026-12-25) built both forms from the same kit devices with ideal op-amps. Their spread over the
corners is alike, and an op-amp offset of 1 mV moves the reference by up to 1.99 % here against 1.36 %
in the two-leg form, because here it adds to the PTAT part's VBE difference across both taps. The
two-leg form needs two op-amps and two start-up senses (both its loops stay at zero at ss, -40 C),
and this one needs one of each, so the bias takes this one.

- R1 is one res_xhigh_po_1p41 unit of 1.6 um. Each R2 is two units of 1.41 um by 11 um and 33 um
  in series, the tap between them.
- The PTAT part is about 60 % of the branch current at ss. That much is needed because ngspice
  drops the body's temperature coefficient of res_xhigh_po, so the VBE/R part alone spreads by
  1.76 times from ss to ff, more than the factor of 2 window that the amplitude control leaves.
- Every gate of the mirror from VG is a pfet_01v8_lvt unit of 4 um by 1 um; the sink and its diode
  are nfet_01v8 units of 4 um by 1 um.

The op-amp's first stage is a pfet_01v8_lvt pair (4 units of 4 um by 1 um) with its wells on
their common source, on an nfet_01v8_lvt mirror (4 units of 4 um by 2 um). The second stage is an
nfet_01v8_lvt of 8 such units against a pfet_01v8 load of 16 units of 4 um by 1 um. A cap_mim_m3_1
of 16 um a side in series with a res_xhigh_po_0p69 unit of 2.4 um compensates it, the capacitor's
bottom plate on the output. The op-amp's bias PB is a pfet_01v8 diode of 8 units fed through a
res_xhigh_po_0p69 unit of 17.5 um (about 60 kohm) and an EN switch, so the op-amp runs from the EN
edge whether or not the loop does. A first version biased the op-amp from the loop's own current.
That put the output stage's load current in a second, slower loop around VG, which left a
pole-zero pair near 5 MHz and a settling tail of about 20 ns a time constant.

Start-up acts on a level. A pFET copy of the branch (2 units from VG) drives the node SU against
about 250 kohm (four res_xhigh_po_0p69 units of 20 um) switched to VSS by EN. SU is the gate of the
injector, a pfet_01v8 of 1 um by 0.5 um switched by EN, which pulls the op-amp's first-stage output
up, so the second stage pulls VG down and the branches conduct. The injection is strongest with no
current and fades as the branch current lifts SU; with the loop running SU lies 0.11 to 0.30 V
under VDD (the study "Start-up of the bias") and the injector is off. Because it fades rather than
switches, the loop's own overshoot and undershoot cannot fire it again, while a loss of current
turns it back on. One
equality sets both parts, so the PTAT part cannot stay at zero under a running VBE/R part (design
review finding 21). The loop has one zero-current state, and near it a region where the pnps barely
conduct and each branch is little more than its R2, where A and B differ by less than an op-amp
offset. The injector pulls hardest there, so the start-up holds the loop out of both.

With EN low every path is cut: VG and PB are pulled to VDD, the sink's gate, the first-stage output
and SU to VSS, and the PB and SU resistors are switched off. IREF is then released, and the core's own
pull-up turns its mirror off.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high runs the bias, low cuts every path and releases IREF
   * - IREF
     - analog
     - sinks 20 times the branch current from the core's reference diode

signoff runs the op-amp benches on the schematic (signoff/vco.toml, run of 2026-12-25 by
`make signoff`). opamp_ac opens the loop at the op-amp's output with Middlebrook's double
injection, keeping the loop's own load, and opamp_step starts the bias from an EN edge into a
stand-in of the core's reference diode.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (mA)
     - Window from the hand analysis (mA)
     - Op-amp gain (dB)
     - Phase margin (deg)
     - Settling to 1 % (ns)
   * - tt_27C_1v80
     - 0.712
     - 0.500 to 1.000
     - 71.1
     - 71.8
     - 56.2
   * - ss_125C_1v62
     - 0.706
     - 0.656 to 1.312
     - 69.0
     - 73.2
     - 80.8
   * - ff_n40C_1v98
     - 0.768
     - 0.410 to 0.820
     - 71.3
     - 68.3
     - 44.0

IREF is the mean over the last 20 ns of opamp_step. The margins inside the window are thin at ss
(+0.050 mA over the floor) and at ff (0.052 mA under the ceiling), because the reference still
spreads by 1.09 times from ss to ff. The studies "Reference current of the bias", "Start-up of the
bias" and "Mismatch of the bias's reference current" (make study-bias-reference, study-bias-startup and
study-bias-mismatch, runs of 2026-12-25) give the following.

- At the crossings the reference is 0.546 mA (ss, -40 C, 1.62 V) and 0.971 mA (ff, 125 C, 1.62 V).
  The op-amp's least input margin is +0.142 V at the first, where the tail leaves saturation first,
  and +0.125 V at the second, where the input pair does.
- From the EN edge, with EN high through a 1 us ramp of VDD, after a dip of 0.5 V for 1 us and after
  a dip to 1.0 V for 200 ns, and from the zero-current state, the reference reaches 1 % of its final
  value and holds there (peak to peak under 0.01 % over the last 200 ns of runs of at least 1 us,
  with a largest step of 20 ps) at tt, ss and ff and at -40 C and 1.98 V, ff with res and cap high
  and tt. The slowest case is the deep dip at ss, 106.5 ns after VDD returns; from the EN edge the
  slowest is ss, 80.5 ns.
- Over 40 mismatch samples at tt, -25 C and 1.98 V every sample settles from the EN edge within
  49.5 ns and holds.
- With EN low the bias draws 1.2 nA at tt and 0.2 nA at ff, against its share of 0.3 uA and 5 uA of
  the power-down rows.
- The core on the drawn bias, with EN from a logic buffer and VTUNE from 1 kohm (the study "Start-up
  of the tile on the drawn bias", make study-tile-startup, run of 2026-12-25), meets the start-up row
  from the EN edge in 50.1 to 96.8 ns at the three locked corners and at -40 C and 1.98 V (ff with
  res and cap high, and tt). Its core current is 2.324 mA at ff, over the 2.1 mA row until the
  amplitude control is built.
- Over 40 mismatch samples at tt the reference spreads by 8.5 % one sigma (a hand estimate from the
  devices' areas gives 9.6 %), mostly from the op-amp's input pair and loads and the R2 taps, and
  every sample lies inside the tt window. At ss (the study's second run) it spreads by 7.3 % (hand
  estimate 8.0 %), and 8 of 40 samples fall under the analysis's floor of 0.656 mA, the least at
  0.614 mA. The amplitude control can only take current away, so the spread must fall (the op-amp's
  offset first) or the window widen before the tile holds the swing row over mismatch at ss. The
  mismatch rows of the specification run at tt only. Mismatch at ff is not run.

Parts of the bias that no primitive draws yet, which the layout step must add:

- the op-amp's pMOS input pair and its nMOS mirror load, and the nMOS second stage;
- nMOS mirrors (the sink of 40 units with its diode of 2);
- the compensation MIM with its nulling resistor;
- the start-up's sense and injector and the switches of power-down.

Output load and swing
---------------------

The radio uses OUTP and OUTN, so the benches must see them as the radio does. Each output is
loaded with 100 fF to VSS, which stands for a divider or mixer input and its wire. The buffer input
capacitance is part of the tank budget and is simulated with that load in place.

- Every EN-high bench (tune, startup, noise) places that load on OUTP and OUTN.
- The startup measurement prints no value unless OUTP minus OUTN reaches a differential swing of
  at least 0.6 Vpp at the tank frequency within 300 ns of the EN edge. Because this swing is a
  design condition of the project and not a limit of the locked specification, it is kept as a
  row of the project's own configuration when the tile's benches are written.

Settling and the final frequency
--------------------------------

Settling is judged against the frequency of the last 20 ns of the run. That is only right if every
node that sets the frequency has reached its running value by then, so no such node may keep a
memory longer than the start-up window, and the startup measurement projects what is left.

.. list-table::
   :header-rows: 1

   * - Node
     - DC path
     - Time constant
     - In the projected drift
   * - TANKP, TANKN (the varactor's gates)
     - the cross-coupled pairs
     - under 1 ns, then the tail's settling
     - no, set by the devices
   * - NS, CS
     - the lift resistor and its bypass, the tail and the pairs
     - under 1 ns, then the tail's settling
     - no, set by the devices
   * - BP0, BN0, BP1, BN1 (switched plates)
     - about 12 kohm to VSS, or the bit's switch
     - about 10 ns
     - yes
   * - GBP, GBN (buffer gates)
     - about 52 kohm to VSS
     - about 12 ns
     - no, under 30 ns, and they move only the buffer's input capacitance
   * - IREF
     - the reference leg's diode
     - a few nanoseconds
     - no, set by the bias

- Each switched bottom plate of the MIM bank is biased through its resistor to VSS. The MIM plate
  study found that a floating plate follows the common-mode edge at once and then holds, and that
  its slow leak at ss drifts the frequency by about 0.1 % in a burst of about 60 us, with a level
  that depends on the array's history, so every plate has a DC path.
- The projected drift is each slow node's cycle average over the last 20 ns, less its DC
  equilibrium, times the frequency's sensitivity to that node, summed as a percentage of frequency
  (drift_pct of nemo_tiles.measure). For the plates the equilibrium is VSS, the end of their
  resistors, which is an upper bound, because the off switch's drain junction rectifies a little and
  holds the plate a few millivolts up. The sensitivity of each pair of plates comes from a run of
  the same point with their resistors' return lifted by 0.1 V. drift_pct must stay under 0.05 %;
  because this is a design condition of the project and not a limit of the locked specification, it
  is kept as a row of the project's own configuration when the tile's benches are written.
- Once per corner, outside CI, the 2400 MHz start-up point runs for at least three time constants
  of the slowest node that sets the frequency, and never for less than 3 us. The frequency at its
  end must lie within 0.05 % of that over the 340 ns run's last 20 ns, and agree with the projected
  drift. A node added later with a longer time constant (the amplitude control's peak detector, for
  one) lengthens the run to three of its time constants. A miss is listed.

Start-up by level
-----------------

The tile must start whenever EN is high and VDD is valid, including when EN is tied high while VDD
ramps and after a supply dip during a burst. The start-up circuit therefore acts on a level: while
EN is high it injects into each loop of the bias that has a zero-current state, hardest while that
loop carries no current and fading to nothing as the loop reaches its running current (design review
finding 21). It never depends on an EN edge after VDD is valid. The core itself holds nothing at
wake, so once the reference runs it needs no edge either. The varactor's wells sit on VTUNE and take
a step of charge when the core starts, because the tank's common mode rises by about 0.7 V, and they
settle through VTUNE's source and move the frequency while they do, so a source of more resistance
lengthens the start-up: through 1 kohm the core starts at 2400 MHz in 29.2, 19.6 and 35.1 ns at tt,
ss and ff, against 15.0, 19.5 and 10.5 ns from an ideal source (the studies "Start-up of the VCO
core with VTUNE through 1000 ohm", make study-core-startup-vtune, and "Start-up of the VCO core",
runs of 2026-12-25, both with an ideal IREF).

- One run ramps VDD from 0 V to 1.8 V in 1 us with EN already high, and one dips VDD by 0.5 V for
  1 us during a burst, and each must reach the startup and swing rows' conditions, and a frequency
  within 0.1 % of the final one, at its end.

One code for both band edges
----------------------------

The band row promises that one coarse code covers 2.40 to 2.48 GHz, so the startup rows must run
that one code at both edges. The startup search picks one code for both target_mhz values. Where
several codes hold the whole band, it takes the one with the least swing at 2400 MHz, found on the
schematic, because that is the lossiest setting the user can reach. The datasheet names the code.
