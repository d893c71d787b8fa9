The VCO tile
============

The tile is the complementary cross-coupled LC oscillator of "A Low-Power Low-Phase-Noise LC VCO
With MEMS Cu Inductors" (section II), moved to 1.8 V SKY130 and duty-cycled. It is not laid out
yet. This note holds the rules that its schematic, layout and benches must follow beyond those of
the plan, so that they are in place before the tile is drawn. Each rule comes from a case of the
second review of the plan (see the design review table), and each stays open under the
nemo:block:vco row of signoff/pending until the tile and its benches exist.

Core
----

- An nfet_01v8_lvt pair and a pfet_01v8_lvt pair (the pair primitives) are cross-coupled across
  TANKP and TANKN. The inductor is off the tile.
- A pfet_01v8 tail mirror (the mirror primitive) keeps the 50:150:200 ratio of M6, M5 and M7 of
  that paper (section III).
- The varactor array is AC coupled to the tank and biased through res_xhigh_po resistors. The
  2-bit switched MIM bank sets the coarse code from B0 and B1.
- A buffer pair, AC coupled to the tank, drives OUTP and OUTN.
- A VBE/R bias with a PTAT leg and a two-stage Miller op-amp sets the reference current, and an
  amplitude control trims it.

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
