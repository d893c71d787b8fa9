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
of the varactor_w2_u1536 primitive.

- An nfet_01v8_lvt pair (42 units of 4 um, l 0.15 um) and a pfet_01v8_lvt pair (42 units of 8 um,
  l 0.35 um, its well on the common source CS) are cross-coupled across TANKP and TANKN. The first
  hand analysis sized them for its start-up margin. The inductor is off the tile.
- A pfet_01v8_lvt mirror of 8 um units at l 0.5 um keeps the 50:150:200 ratio of M6, M5 and M7 of
  that paper (section III): 16 units in the diode-connected reference leg on IREF, 48 in the tail
  and 32 in each buffer leg. The tail therefore carries three times the reference current.
- varactor_w2_u1536 (768 units of cap_var_lvt, w 2 um, l 0.18 um, a side) is AC coupled to each tank
  node through 24 cap_mim_m3_1 units of 30 um by 30 um (43.6 pF a side at tt). Its gates (VP, VN)
  are biased to VDD through 258 kohm of res_xhigh_po (0.35 um by 35 um) and its wells sit on VTUNE,
  so the gate minus the well runs from VDD (Cmax) down to 0 V.
- The 2-bit bank puts one 12 um cap_mim_m3_1 unit a side under B0 and two under B1, each unit with
  an nfet_01v8 switch of 28 fingers of 7 um to VSS, as in the MIM array primitive. Each switched
  plate is pulled to VSS through 258 kohm of res_xhigh_po.
- The buffer is a pair of pfet_01v8_lvt source followers (8 units of 5 um, l 0.35 um) fed by the
  buffer legs. Their gates are coupled to the tank through one 7 um cap_mim_m3_1 unit a side
  (102 fF) and biased to VSS through 66 kohm.
- With EN low a pfet_01v8 pulls IREF to VDD, which turns every leg of the mirror off.
- A one-shot made from EN closes switches across the bias resistors for the first part of each run
  (design review finding 14). EN charges a 0.73 pF MIM through 287 kohm, and two inverters and a
  NOR gate with the inverted EN make a pulse P (about 141 ns at tt). P closes a 4 um pfet_01v8 from
  VP and from VN to VDD and a 1 um nfet_01v8 from each plate to VSS, so the common-mode step of the
  tank at wake is taken up at once and the nodes are at their running values when P falls.

The varactor's gates are biased to VDD because the cap_var_lvt capacitance changes between 0 V and
about 0.7 V of gate minus well. A reference near mid-supply would have to draw current while EN is
low, or charge about 2 x 46 pF at wake through a weak source, and the mirror's gate (tried first)
slowed the tail's settling and gave a smaller range (5.5 % against 7.2 % at code 0, tt, in the draft
runs). Note that the tuning therefore happens in the upper 0.8 V of VTUNE, and that supply noise
reaches the varactor directly.

The first hand analysis chose 1 um varactor units for their Q. On the schematic, with the array simulated
as its signed-off reduced extraction, varactor_u2048 (1 um units) left the least range at 7.32 % at
ss, because its wiring adds about as much fixed capacitance as the units tune. varactor_w2_u1536
tunes about twice the capacitance for the same wiring and gives 10.88 % there (the study "Tuning
curves of the VCO core"). The swing at 2.1 mA stays well above 1.2 Vpp, so the lower Q of the wider
unit costs no row.

The one-shot acts on the EN edge. With EN tied high while VDD ramps, or after a supply dip, it may
not fire, and VP and VN then reach their running values only through the bias resistors (about
12 us a time constant). The core still oscillates, but its frequency settles slowly. The tile's
start-up circuit, which acts on a level, must drive these switches in the tile.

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
     - high runs the tile, low powers it down (a level, not an edge)
   * - B0, B1
     - input
     - coarse code, B1 the larger capacitor
   * - VTUNE
     - input
     - fine tuning, 0 V to VDD
   * - TANKP, TANKN
     - analog
     - inductor pins
   * - OUTP, OUTN
     - output
     - buffered differential output into the stated load
   * - IREF
     - analog
     - the core's reference current, sunk by the bias (a port of the core only)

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

Settling is judged against the frequency of the last 20 ns of the run. That is only right if the
frequency has stopped moving by then. A coarse switch that is off leaves its MIM plate without a
DC path, and the plate then drifts slowly after wake, so each switched plate must have a DC path.

- Each switched bottom plate of the MIM bank is biased through a res_xhigh_po resistor to VSS.
  The MIM plate study found that a floating plate follows the common-mode edge at once and then
  holds, so within the 300 ns window it moves the frequency by under 0.001 %. Its slow leak at ss
  still drifts the frequency by about 0.1 % in a burst of about 60 us, and its level depends on
  the array's history, so the plates get a DC path.
  The present MIM array primitive has no such path and does not bring its plates out, so the
  resistors are added inside the array once the resistor primitive exists.
- Once per corner, outside CI, the startup bench is run for 3 us, and the final frequency of the
  short run must lie within 0.1 % of the frequency at the end of the long run. A miss is listed.

Start-up by level
-----------------

The tile must start whenever EN is high and VDD is valid, including when EN is tied high while VDD
ramps and after a supply dip during a burst. The start-up circuit therefore acts on a level: while
EN is high and the reference current is below 10 % of its final value, it pulls the bias loop out
of its zero-current state. It never depends on an EN edge after VDD is valid.

- One run ramps VDD from 0 V to 1.8 V in 1 us with EN already high, and must reach the startup
  and swing rows' conditions at its end.

One code for both band edges
----------------------------

The band row promises that one coarse code covers 2.40 to 2.48 GHz, so the startup rows must run
that one code at both edges. The startup search picks one code for both target_mhz values. Where
several codes hold the whole band, it takes the one with the least swing at 2400 MHz, found on the
schematic, because that is the lossiest setting the user can reach. The datasheet names the code.
