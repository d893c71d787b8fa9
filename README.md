# nemo-tiles

nemo-tiles is a Python library of analog layout primitives for the SKY130 PDK (sky130A). Each
sky130_fd_pr device is drawn by Magic's own device generator in batch Tcl, and the library places,
wires and rings the devices with klayout.db. Every primitive is written as GDS, as a SPICE
subcircuit from the same placement, and as a pin list, and is signed off at three sizes. The
library is being proved on a duty-cycled 2.4 GHz LC VCO tile with its VBE/R bias op-amp.

## Commands

Two commands do all of the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make` | builds every layout and netlist into build/, with the schematics' netlists and the reduced extracted netlists of the tank arrays, runs our own checks and signs the cells off |
| `make test` | the same build, `signoff run` on signoff/primitives.toml and signoff/vco.toml, then the pytest suites (the analysis tests read signoff's report) and our own checks |

`bash .ci/run` is the CI job. It installs what the project uses, runs `make test` and prints
signoff/pending at its end.

The project needs these tools on PATH: Magic, Netgen, KLayout, ngspice, xschem, GNU make, Python 3.11 with
klayout, numpy and scipy, and `signoff`, the sign-off command of this machine. PDK_ROOT must hold sky130A.
`signoff run` judges DRC (KLayout and Magic's full rules), LVS with sizes, extraction and the
benches at the three locked corners. Only a last line of SIGNOFF PASS means that a configuration
is signed off. signoff/pending lists every item that is not met yet, and CI prints it.

## Library

| Module | Role |
|---|---|
| `kit` | layers, the rules that the placer, router and rings use (each once, with its name in the kit's periodic table), device names |
| `magic` | draws devices with Magic's generators, one Magic process for a whole build, cached under build/devices by a hash of device, parameters and tool versions; terminal shapes come from Magic's extraction |
| `place` | common-centroid rows with dummies at every row end |
| `route` | straps, via stacks and point-mirrored routes |
| `rings` | closed p-tap and n-tap rings, and the deep n-well ring, with contacts along every side |
| `extract`, `reduce` | Magic's flat extraction of a built cell ("c" or "rc"), and the reduced netlist made from it |
| `wiring` | a cell's full netlist from the resistance of its drawn wiring and Magic's "c" capacitances |
| `ac` | capacitance and Q of a netlist at one frequency from an ngspice AC analysis |
| `netlist`, `pins` | SPICE subcircuits (no m=, every device repeated) and port labels with a pin list |
| `primitives` | the cells below, listed in `primitives/catalog.py` |
| `checks` | our own layout checks (`symmetry`, `ring`) and the netlist check `ideal` |
| `measure` | the waveform measurements of the core's benches: frequency from interpolated zero crossings, the differential swing of each cycle, settling from the EN edge, core current and output swing, the projected drift of slow nodes (the frequency still to come as they reach their DC equilibrium); for the bias, the op-amp's gain in its loop, the loop's phase margin by Middlebrook's double injection and the reference current's settling; or no value with its reason |

A bad parameter stops the build with a message that names the parameter and the rule, and nothing
is written for that cell. A failed Magic run, or one that writes no GDS, is an error.

## Cells

### Cross-coupled pairs

The two halves of each pair are placed in two rows, ABBA over BAAB, with a dummy at every row end.
The second row and its routing are the first turned by 180 degrees about the cell centre with A
and B exchanged, so each drain reaches the other device's gate through the point mirror of its
twin's wiring. `python -m nemo_tiles.checks.symmetry` confirms this on the routing layers (li to
met3) of every pair. A pfet pair sits in an n-well with its n-tap ring, an nfet pair in a p-tap
ring.

A unit finger is 4 um wide and is drawn as two 2 um fingers, one in each row.

| Cell | Device | Unit fingers a side | W a side (um) | L (um) |
|---|---|---|---|---|
| pair_nfet_f2 | nfet_01v8 | 2 | 8 | 0.15 |
| pair_nfet_f4 | nfet_01v8 | 4 | 16 | 0.15 |
| pair_nfet_f8 | nfet_01v8 | 8 | 32 | 0.15 |
| pair_pfet_f2 | pfet_01v8 | 2 | 8 | 0.15 |
| pair_pfet_f4 | pfet_01v8 | 4 | 16 | 0.15 |
| pair_pfet_f8 | pfet_01v8 | 8 | 32 | 0.15 |
| pair_nfet_lvt_f4 | nfet_01v8_lvt | 4 | 16 | 0.15 |
| pair_pfet_lvt_f4 | pfet_01v8_lvt | 4 | 16 | 0.35 |

pfet_01v8_lvt is drawn at 0.35 um because that is the least length that the kit models for it.

| Port | Layer | Net |
|---|---|---|
| P | met3 | drain of A, gate of B |
| N | met3 | drain of B, gate of A |
| S | met3 | common source |
| B | met1 | ring (body) |

Each pair has one binding row in signoff/primitives.toml: its negative differential conductance at
2.44 GHz with P and N at half the supply must be above zero, so the pair must really be
cross-coupled. Capacitance and imbalance are stretch rows. The worst case at ss_125C_1v62 in the
signoff run of 2026-12-24 was 0.61, 1.22 and 2.43 mS for the three nfet pairs, 0.22, 0.45 and
0.90 mS for the pfet pairs, and 2.00 and 0.42 mS for the lvt pairs.

### Mirror arrays

The tail mirror holds the 50:150:200 ratio of M6, M5 and M7 in "A Low-Power Low-Phase-Noise LC VCO
With MEMS Cu Inductors" (section III), that is 1:3:4 from the reference leg DR. The units of each
leg are spread along the upper row, and the lower row is the upper turned by 180 degrees, so every
leg's centroid sits on the cell centre. Each row has a dummy at each end, tied to S. The ratio is
a parameter, and a ratio whose sum does not divide the unit count stops the build. The pair and
the mirror are drawn by the same two-row builder (`primitives/rows.py`).

A unit is pfet_01v8 with W = 8 um (four fingers of 2 um) and L = 0.5 um.

| Cell | Units | DR : D3 : D4 |
|---|---|---|
| mirror_pfet_u8 | 8 | 1 : 3 : 4 |
| mirror_pfet_u16 | 16 | 2 : 6 : 8 |
| mirror_pfet_u24 | 24 | 3 : 9 : 12 |

| Port | Layer | Net |
|---|---|---|
| DR, D3, D4 | met3 | drains of the three legs |
| G | met3 | shared gate |
| S | met3 | shared source (VDD in the tile) |
| B | met1 | n-tap ring and n-well (VDD in the tile) |

The mirror_dc bench puts 50 uA into DR with G tied to DR and holds D3 and D4 at half the supply.
It prints each leg's current over the reference. In the signoff run of 2026-12-24 on the
extracted mirror_pfet_u16 the ratios were:

| Corner | D3 / DR | D4 / DR | VSG of DR (V) |
|---|---|---|---|
| tt_27C_1v80 | 2.942 | 3.923 | 1.148 |
| ss_125C_1v62 | 2.952 | 3.936 | 1.024 |
| ff_n40C_1v98 | 2.940 | 3.920 | 1.224 |

The ratios read about 2 % low because D3 and D4 sit about 0.25 V below the reference leg's drain.
tests/test_mirror.py runs the bench at tt on the schematic netlist and compares the ratios with
3 and 4 from the unit count within 5 %, which a swapped leg (25 % off) cannot pass. Note that the
reference VSG of this regular-threshold unit leaves only about 0.6 V for the tail's drain at ss
and 1.62 V. The tile will need wider units or pfet_01v8_lvt for its 0.6 mA reference.

### Varactor arrays

cap_var_lvt units share one n-well in a grid of rows, with a dummy at each row end. A is the VP
half and B the VN half, so the array is differential about the common well W. Every row is a run
of ABBA groups, and every second row is the row above turned by 180 degrees with VP and VN
exchanged (BAAB groups). Each pair of rows is therefore the two-row ABBA/BAAB block, and the whole
array, wiring included, is point-symmetric about its centre with the halves exchanged. The
symmetry check confirms this from li to met5 on varactor_u8, varactor_u16 and varactor_u2048. The
single row of varactor_u4 cannot be its own half turn, and its test is kept as a listed miss.
The unit is w = 1 um and l = 0.18 um, the shortest that the kit's rules allow (varac.2 and
varac.1). The width is a parameter of the cell, and widths of 2 and 5 um are built in the tests.

| Cell | Rows x units a row (VP + VN) | Dummies | Area (um2) |
|---|---|---|---|
| varactor_u4 | 1 x 4 | 2 | 144 |
| varactor_u8 | 2 x 4 | 4 | 194 |
| varactor_u16 | 4 x 4 | 8 | 295 |
| varactor_u2048 | 16 x 128 | 32 | 10,429 |

The areas are signoff's figures from the run of 2026-12-25 that the table below also comes from.
varactor_u2048 is 116.7 um wide and 89.4 um tall over its ring.

The wiring is drawn as follows.

- Each gate is contacted at both ends, as the kit's model assumes (its poly term is that of a
  gate fed from both ends). Every gate pad has its own met1 riser and via1 to a met2 bus on its
  side of the row. Each row side holds a VP bus next to the pads and a VN bus 1 um further out,
  which the VN risers pass under.
- The well taps between the fingers are strapped on met2 along the middle of every row and taken
  to met3 trunks at both ends of the rows, which carry W.
- The VP and VN buses rise through two via2 and two via3 cuts to met4 trunks that cross every row,
  alternating VP and VN about every eight fingers (3 um wide in varactor_u2048, narrower in the
  short rows). The VP trunks end in a met5 strap above the rows and the VN trunks in one below,
  so no VP metal lies over VN metal. The two straps carry the VP and VN ports.

| Port | Layer | Net |
|---|---|---|
| VP, VN | met5 | gates of the two halves |
| W | met3 | common n-well |
| B | met1 | p-tap ring |

Magic's resistance extraction exits on signal 11 on every varactor array. The study "Magic
extresist crash on the varactor arrays" traces it to Magic reading a fourth terminal of the
three-terminal cap_var_lvt when the device's substrate carries a port label (our B), so no change
of drawing that keeps B a port avoids it. tests/test_magic_rc_crash.py keeps the smallest crashing
layout as a listed miss.

The arrays are therefore signed off on our own extracted netlist (`extracted` in
signoff/primitives.toml). The builder writes every unit with the resistance of the drawn wiring
as build/wiring/CELL.spice, with sheet and cut resistances read from the kit's Magic technology
file. The licon cuts on the gates and the well taps are left out of it, because the kit's
cap_var_lvt model holds their resistance. `make reduced` adds the capacitances of Magic's "c"
extraction between the ports (`nemo_tiles.wiring`, build/full/CELL.spice) and reduces that full
netlist with `nemo_tiles.reduce`. The units of each half are grouped by the half of the array
that they sit in, near or far from their strap, so varactor_u2048 simulates as four instances with
m=512 and one of dummies with m=32, with eleven resistors. In the run of `make study-reduction`
recorded in the study "Cost of a time step on the reduced netlists", a transient step of the
reduced varactor_u2048 cost 0.18 ms, and varactor_u8 went from 3.9 ms a step on its full netlist to
0.23 ms. ngspice could not start a transient on the full varactor_u2048 netlist at all (the
model's cosh overflows at the first time point with KLU, and a trial without KLU gave no answer
in five minutes), although it runs its AC analysis, so that cell has no full-netlist cost.

tests/test_varactor_pex.py checks the reduction at tt on varactor_u8 and varactor_u2048, at -0.9,
0 and +0.9 V of gate minus well. The reduced netlist's differential capacitance at 2.44 GHz is
within 2 % of the full netlist's and its Q within 10 %. The series resistance from VP and from VN
to the farther group of its half is within 30 % of a hand calculation of the pads, buses, taps,
trunks and via4 cuts, and a netlist reduced from Magic's "c" extraction alone fails that
comparison. On the reduced netlists of `make reduced` that resistance is 5.89 ohm for
varactor_u8 and 0.155 ohm for varactor_u2048, against 5.74 ohm and 0.163 ohm from the
closed-form calculation.

The varactor_ac bench sweeps gate minus well from -0.9 V to +0.9 V on the extracted varactor_u8
and varactor_u2048 and prints the differential capacitance and Q at 2.44 GHz at the least,
middle and greatest capacitance. In the signoff run of 2026-12-25:

| Corner | Cell | Cmin (fF), Q | Cmid (fF), Q | Cmax (fF), Q |
|---|---|---|---|---|
| tt_27C_1v80 | varactor_u8 | 7.41, 467 | 8.65, 34.5 | 9.92, 73.1 |
| ss_125C_1v62 | varactor_u8 | 7.21, 317 | 8.32, 26.8 | 9.30, 48.5 |
| ff_n40C_1v98 | varactor_u8 | 7.61, 755 | 9.19, 43.5 | 10.59, 116 |
| tt_27C_1v80 | varactor_u2048 | 1551, 312 | 1869, 28.2 | 2194, 57.1 |
| ss_125C_1v62 | varactor_u2048 | 1502, 227 | 1783, 22.0 | 2035, 39.2 |
| ff_n40C_1v98 | varactor_u2048 | 1603, 440 | 2007, 35.4 | 2364, 84.1 |

tests/test_varactor.py compares the bench's Cmax on the schematic netlist with a hand calculation
from the model's terms, and its Q with a small-signal transient. The generator's gate shield is
left out (gshield = 0), because it alone added about 0.3 fF between VP and W.

Note that the wiring still adds more fixed capacitance than the unit tunes. In varactor_u2048
Magic finds 653 fF between VP and VN and 492 fF from each half to W, about 0.32 fF and 0.24 fF
a unit, so the extracted Cmax/Cmin at ss is 1.36. Most of it is the dense row wiring at the
0.86 um finger pitch (the risers, the two buses and the crossings), which costs about the same
for a wider unit. The study "Wiring capacitance of the varactor grid against unit width" puts the
fixed capacitance of a 16-unit array at 1.80, 0.98 and 0.47 times the model's tuning for units of
1, 2 and 5 um, while the model's Q at mid-range falls from 15.0 to 13.3 and 10.1. The tile's
analysis must choose the unit width from these figures.

Magic's full DRC rules flag the channel of every cap_var_lvt as a tap with no licon (licon.16),
the kit generator's own unit included, while the KLayout deck passes. That row stands open in
signoff/pending as a tool problem.

### Switched MIM arrays

Each unit is a 12 um by 12 um cap_mim_m3_1 (296 fF at tt from the kit's area and fringe
coefficients) with its own nfet_01v8 switch from the bottom plate to VSS (28 fingers of 7 um at
L = 0.15 um). A group of n units therefore has n switches and the same RC as one unit. The units
sit in two rows mirrored about the centre line, with a dummy unit and switch at each row end.
The top plates join on one met4 sheet. Groups are binary (1, 2, 4 units) while they fit, and the
remainder forms one more group. Every group of two or more units has its centroid on the array
centre. The two 1-unit groups of mim_array_u8 sit half a pitch off, point-symmetric to each
other. The MIM spacing and via rules come from `kit`.

| Cell | Groups (units) | Ports |
|---|---|---|
| mim_array_u2 | B0: 1, B1: 1 | TOP, B0, B1, VSS |
| mim_array_u4 | B0: 1, B1: 2, B2: 1 | TOP, B0, B1, B2, VSS |
| mim_array_u8 | B0: 1, B1: 2, B2: 4, B3: 1 | TOP, B0 to B3, VSS |

TOP is on met4, B0 to B3 on met1 and VSS on met3. The mim_spacing_cut fault moves one unit 0.4 um
towards the other row and must fail DRC.

The arrays are signed off on our own reduced netlist of Magic's rc extraction (`extracted` in
signoff/primitives.toml), because Magic's full netlist is too slow for the tile's transients.
`make reduced` extracts each array with `nemo_tiles.extract` ("rc", flattened) and writes
build/reduced/CELL.spice with `nemo_tiles.reduce`. Parallel fingers of one size on the same nets
become one kit device with m=N, and each net's wiring is reduced to resistors between its port and
each group of devices, with a spread resistor per group for the current that its devices share.
A dummy, whose terminals all sit on one net, is tied to the port and kept out of the reduction.
In the run recorded in the study "Cost of a time step on the reduced netlists", mim_array_u4 went from 17,870 resistors
and 9.2 ms a time step to 47 resistors and 0.028 ms. tests/test_reduce.py holds the reduced
netlist of mim_array_u4 at tt within 2 % of the full one in capacitance and within 10 % in Q, at
code 0 and at full code. Note that Magic's rc netlist moves the coupling of the bottom plates to
TOP and to the B pins onto VSS, so it holds 262 fF of wiring capacitance against 336 fF in the
"c" extraction.

The VSS bands run on met3 and met4 and are strapped on met5 to the VSS trunk, so the return
current does not crowd into the single VSS pin. Note that met5 therefore covers three sides of
the cell, and the tile can reach TOP on met5 only from the side away from the VSS pin.

The mim_ac bench prints, for the extracted mim_array_u4 at 2.44 GHz, the capacitance from TOP
to VSS with every switch off and with every switch on, and the Q with every switch on. In the
signoff run of 2026-12-24, on signoff's own rc netlist:

| Corner | C at code 0 (fF) | C at full code (fF) | Q at full code |
|---|---|---|---|
| tt_27C_1v80 | 470 | 1240 | 33.4 |
| ss_125C_1v62 | 523 | 1394 | 22.3 |
| ff_n40C_1v98 | 425 | 1095 | 52.4 |

On the reduced netlist (signoff run of 2026-12-25), tt gives 472.7 fF, 1240.5 fF and Q 36.4, and
the three corners span 430 to 512 fF, 1095 to 1395 fF and Q 24.1 to 57.6. The higher Q is not the
reduction's: Magic's own rc netlist gives Q 36.7 at tt, and signoff's rc netlist, built from the
same extraction, gives 33.4.

tests/test_mim.py compares the full-code capacitance on the schematic netlist with 4 x 296 fF from
the kit's coefficients, and the Q with one from the mean power of a transient. The extracted Q is
well under the schematic's (57 at tt). Of the 1.66 ohm of series resistance at tt, 0.31 ohm is
the switches' diffusion contacts, one column of about 20 on each 7 um strip, which the schematic
does not model. At ss the array gives 2.09 kohm differential, short of the plan's 2.7 kohm budget
for the coarse switches. A trial with 10 um fingers met the budget (2.84 kohm) at 22 % more
code-0 capacitance, so the switch width is left to the tile's capacitance budget. The off-state residue is large, because each switch's drain
junction and 43 fF of bottom plate to VSS sit in series with the MIM. Note also that a switch
that is off leaves its bottom plate without a DC path. The tile must bias each plate (see the
VCO tile note).

### Poly resistors

The resistor cells are res_xhigh_po units (about 2 kohm a square) in one row, joined in series on
met1 at their top and bottom ends in turn, with a dummy unit at each end of the row. Both ends of
each dummy are tied to the ring, so no dummy floats. The row sits in one p-tap ring, 0.48 um from
the poly (poly.9, which also sets the gap between units). Magic's generator draws each unit
(guard 0, the ring is ours), and the widths are the kit's fixed ones (0.35, 0.69, 1.41, 2.85 and
5.73 um). Width, length and unit count are parameters of the cell.

The unit is 5.73 um wide and 1.47 um long, so two units give 1.10 kohm at tt, the resistor of a
VBE/R reference near 0.6 mA in the plan. The hand analysis finds 0.81 mA at tt through two units,
because VBE is 0.885 V at that current. We took the widest unit for matching. The kit's body mismatch falls
as one over the root of the area, and the end resistance, which is less well controlled than the
body, is 10 % of a 5.73 um unit against 16 % of a 2.85 um unit of the same value. A 550 ohm unit
of 1.41 um or less would be shorter than the generator's least length of 0.5 um.

| Cell | Units in series | Dummies | Size over the implant (um) |
|---|---|---|---|
| res_xhigh_u2 | 2 | 2 | 26.4 x 7.7 |
| res_xhigh_u4 | 4 | 2 | 38.8 x 7.7 |
| res_xhigh_u8 | 8 | 2 | 63.7 x 7.7 |

| Port | Layer | Net |
|---|---|---|
| P | met2 | first unit's free end |
| N | met2 | last unit's free end |
| B | met1 | p-tap ring, dummies and substrate |

The plate and varactor bias resistors of the tile need tens to hundreds of kohm, where matching
matters little and area a great deal. They are the same cell with a narrow, long unit. Eight units
of 0.69 um by 20 um give about 505 kohm, and eight of 0.69 um by 5 um about 126 kohm, from the
kit's figures. tests/test_resistor.py builds a 0.35 um and a 0.69 um unit. The met1 end of a
0.35 um unit is widened under its via1, and both narrow forms pass DRC and LVS in signoff.

signoff's LVS merges the series units into one resistor and compares its summed length, and it
drops the dummies, whose ends are both on B. It does not compare the resistor bodies (the
substrate terminal), so a unit whose body were on another net would pass. The schematic netlist
writes every unit and both dummies as kit resistors, with no m=.

The res_dc bench holds P 0.6 V above N, with N and B at ground, and prints the resistance from P
to N. In the signoff run of 2026-12-25:

| Corner | res_xhigh_u2 (ohm) | res_xhigh_u4 (ohm) | res_xhigh_u8 (ohm) |
|---|---|---|---|
| tt_27C_1v80 | 1098.1 | 2199.9 | 4401.7 |
| ss_125C_1v62 | 1239.5 | 2483.4 | 4969.1 |
| ff_n40C_1v98 | 933.65 | 1870.4 | 3742.4 |

ss and ff differ by the resistor's process corner alone (1.33 times), because ngspice drops the
temperature coefficient of the body (see the study "Temperature drift of the res_xhigh_po
resistor"). `nemo_tiles.resistance` evaluates a unit from the kit's model files, its sheet
resistance, its end resistance and its chain of resistors, at zero bias. In the combined models
that signoff uses a unit is 497.3 ohm of body and two ends of 26.6 ohm, 550.4 ohm in all, so two
units are 1100.8 ohm against the bench's 1098.1 ohm (the rest is the body's voltage coefficient
at 0.3 V a unit). tests/test_resistor.py holds the bench within 1 % of that figure for all three
cells, which a missing end (4.8 %) cannot pass. It also runs the bench on the older models under
libs.tech/ngspice, where a unit is 513.1 ohm of body and one end term of 77.0 ohm, and holds that
result (1180.9 ohm for two units) within 1 % of its own hand figure. Note that the two model sets
of the kit differ by 7 % on this unit, and the tile should take the combined models, as signoff
does.

### Rings

The rings are primitives of their own, and the pairs draw theirs with the same code.

| Cell | Kind | Enclosed area (um) | Port |
|---|---|---|---|
| ring_ptap_s, ring_ptap_m, ring_ptap_l | p-tap ring | 5 x 5, 10 x 10, 20 x 20 inside the tap | B (met1) |
| ring_dnw_s, ring_dnw_m, ring_dnw_l | deep n-well with its n-well ring and n-tap | 5 x 5, 10 x 10, 20 x 20 of isolated p-well clear of n-well | NW (met1) |

The deep n-well ring holds no p-tap for the isolated p-well. A parent cell that puts n-diffusion
inside it must add one.

signoff cannot judge LVS of a ring, because the cell holds no device. That row stands open in
signoff/pending with a 'tool:' reason, and tests/test_ring.py checks in its place that each
ring's port label sits on the met1 net that holds the whole ring.

### PNP arrays

The units are pnp_05v5_W3p40L3p40, with an emitter 3.4 um square, the device that the plan's bias
figures were run with. Magic's generator places the kit's fixed layout of it, which brings its own
n-well base ring and p-tap collector ring, and nothing of the kit is copied into the repository. The
units sit in a square grid at 6.44 um, the generator's own array step, where neighbouring collector
rings abut and share their tap. Each group's centroid is the cell centre.

- pnp_u1 is one unit.
- pnp_u4 is a 2 x 2 cross-quad of two groups of two, E2A on one diagonal and E2B on the other, a
  matched 1:1 pair. A 1:3 grouping was not chosen, because in a 2 x 2 grid its single unit must sit
  in a corner, off the centroid of the other three.
- pnp_u9 is the 1:8 pair of the PTAT leg: E1 is the centre unit and E8 the eight around it.

No cell has dummies. A unit's current is set by its emitter, which lies inside the unit's own base
well and collector ring, so every emitter has the same surroundings out to 1.5 um in any position. In
pnp_u9 only units of E8 face the array's edge, each on one or two sides, and E1 is enclosed by its
eight twins; in pnp_u4 every unit is a corner unit, the four turned copies of one another. A row of
dummies round pnp_u9 would take 16 more units, 2.8 times the area.

The collector is the substrate. A p-tap ring 0.5 um clear of the units closes the array, li joins
it to the units' collector rings, and one p implant fills the gap between them.

The wiring is drawn as follows.

- Each emitter's met1, the kit's own, has nine via1 cuts to a met2 pad. A group on met3 has eight
  via2 cuts around those to a met3 pad.
- In pnp_u4, E2A runs on met2 and E2B on met3, each an S from one unit of its diagonal through the
  centre to the other. Each route is its own half turn, and the two are mirror images about the
  vertical centre line that differ only in their layer.
- In pnp_u9, E8 is a met2 square ring through the centres of the eight outer units, and E1 rises to
  met3 at the centre.
- Every unit's base li ring is contacted all round to a met1 ring, and met1 bridges join each base
  to its neighbours' across the shared collector.

| Cell | Grid | Groups (units) | Area (um2) |
|---|---|---|---|
| pnp_u1 | 1 x 1 | E: 1 | 76.9 |
| pnp_u4 | 2 x 2 | E2A: 2, E2B: 2 | 231.3 |
| pnp_u9 | 3 x 3 | E1: 1, E8: 8 | 468.7 |

| Port | Layer | Net |
|---|---|---|
| E | met3 | emitter of pnp_u1 |
| E2A, E2B | met2, met3 | emitters of the two diagonals of pnp_u4 |
| E1 | met3 | emitter of the centre unit of pnp_u9 |
| E8 | met2 | emitters of the eight outer units of pnp_u9 |
| B | met1 | shared base (the units' n-tap rings) |
| C | met1 | collector: the p-tap ring and the substrate (VSS in the tile) |

The generator instances the kit's cell inside the device cell that it draws. Magic now writes the
extraction of that kit cell beside the device (`extract path`); before, it wrote it into the kit's
own libs.ref folder. `magic.parse_ext` reads the cells that an extraction uses, and a bipolar's
device line, whose region is the base, its terminal the emitter and its substrate the collector,
with the emitter's area (11.56 um2) in place of l and w. The unit's pnp marker covers its own
collector ring, so the ring check never takes a unit's own guard ring for its ring; the array's
outer ring is that ring, and tests/test_pnp.py confirms that the check fails on all nine units of
pnp_u9 without it.

The pnp_dc bench grounds every base and collector, puts 10 uA into the emitter of pnp_u1 and 10 uA
into each of E1 and E8 of pnp_u9, and prints VBE of pnp_u1 and VBE(E1) - VBE(E8) of pnp_u9. In the
signoff run of 2026-12-25, on the extracted cells:

| Corner | VBE of pnp_u1 (V) | VBE(E1) - VBE(E8) (mV) | kT/q ln 8 (mV) |
|---|---|---|---|
| tt_27C_1v80 | 0.7403 | 54.88 | 53.78 |
| ss_125C_1v62 | 0.5708 | 73.12 | 71.35 |
| ff_n40C_1v98 | 0.8473 | 42.52 | 41.78 |

The difference reads 1.8 % to 2.5 % above kT/q ln 8. At tt the collector currents keep 8.003:1, and
the rest is the model's base charge, which grows with VBE and with current: its reverse Early voltage
(4.3 V) adds about 0.4 mV to the single unit, its knee current (0.39 mA) about 0.45 mV, and the base
and emitter resistances about 0.1 mV. tests/test_pnp.py runs the bench at tt on the schematic
netlists and compares the difference with kT/q ln 8 within 5 %. A copy of pnp_u9 with its two groups
swapped reads -54.9 mV, and one with only one of the eight wired to E8 (1:1) reads 0.00 mV; both
fail the comparison.

### Ring check

`python -m nemo_tiles.checks.ring signoff/primitives.toml` reads the GDS of every cell that the
configuration lists and passes a cell only if every device in it (poly over diffusion or tap, or a
MIM, resistor, bipolar or diode marker) lies wholly inside the hole of one closed ring of tap. A
stretch of tap counts as ring only within 1.0 um of a licon. The ring_deleted fault in
signoff/primitives.toml removes the pairs' rings in a copy and expects the check to print
RING FAIL.

## Schematics

The VCO core is drawn in xschem as xschem/vco_core.sch, with its symbol xschem/vco_core.sym for the
tile and the benches, and the bias as xschem/bias.sch with its two parts, bias_ref.sch and
bias_opamp.sch, each with a symbol. Every device is a symbol of the kit's sky130_fd_pr library. The varactor
array is an instance of our varactor_w2_u1536 through its own symbol, xschem/primitives/varactor_w2_u1536.sym,
which writes the instance line alone, so a bench includes the array from build/spice or build/reduced.

`make netlist` writes build/xschem/vco_core.spice and build/xschem/bias.spice (the bias with its parts'
subcircuits) and runs the ideal-element check on each. It then writes the op-amp testbenches,
xschem/tb_opamp_ac.sch and xschem/tb_opamp_step.sch, as the decks build/xschem/tb_opamp_ac.spice and
build/xschem/tb_opamp_step.spice that signoff runs. xschem exits with an error where a symbol's pin
direction differs from its schematic's, and make stops there. xschem
runs in batch (`-n -s -q -x`) with the kit's xschemrc, xschem/ added to its library path through
XSCHEM_USER_LIBRARY_PATH, and `top_is_subckt` set, so the core is written as `.subckt vco_core`
with the ports in the order of its symbol. It needs no display, and it gets a home of its own under
build/xschem, because xschem has crashed with HOME unset. A netlist that names a symbol xschem did
not find fails the check.

| Order | Port | Pin |
|---|---|---|
| 1, 2 | VDD, VSS | iopin |
| 3 to 6 | EN, B0, B1, VTUNE | ipin |
| 7, 8 | TANKP, TANKN | iopin |
| 9, 10 | OUTP, OUTN | opin |
| 11 | IREF | iopin |
| 12 | VDDC | iopin |

Every MOSFET keeps the kit model's own ad, as, pd and ps (0) and nrd and nrs (0.14 / W), as the
primitives' netlists do, in place of the values in the kit symbols' template. The template's nrd and
nrs of 0.29 / W move the supply current by 0.13 % and OUTP by 0.33 % at the test's operating point at
tt, and the junction capacitance comes with the layout's extraction.

tests/test_xschem.py compares the built netlist with a second netlist of the core, kept apart from the schematic
(tests/cases/xschem/vco_core_hand.spice). The ports must come in order, and every instance must
have the same name, model, nodes, w, l and m, with ad, as, pd and ps at 0. Copies of the hand
netlist with one net swapped, the tail's source moved back to VDD, one m changed or one device of
the regular flavour each fail that comparison. An operating point at tt of both netlists, with the
varactor array's schematic, agrees within 1e-6.

### Ideal-element check

`python -m nemo_tiles.checks.ideal NETLIST...` passes a netlist only if every element is an X
instance of a kit device (sky130_fd_pr__*), of one of our primitives, of a subcircuit defined in the
file or of a name given with `--allow`. Every other element (R, C, L, V, I, E, F, G, H, B, K, D, Q,
M, S, W, T, A or any other letter) fails with its line. So do a missing or empty file, a file with
no .subckt, a line that cannot be parsed, a card other than .subckt, .ends, .end, .param and
.global, and xschem's comment in place of an instance whose symbol it did not find. Continuation
lines are joined first, so an element carried on a '+' line is found too. tests/test_ideal.py runs
it on the core's netlist and on the cases in tests/cases/ideal.

### The core on the schematic

The core's studies run its xschem netlist with the varactor array as its signed-off reduced
extraction, because the array's wiring is about a third of the tank's capacitance. Every run starts
from an EN edge with IREF stepped at the same edge and a lasting seed of 3 uA rms of fixed-seed
noise across the tank (a sine seed beats with the oscillation and moved the frequency by about
0.01 % at the band edges). benches/core_tran.spice is the deck, nemo_tiles/studies/core_bench.py
writes each run's folder, and nemo_tiles.measure reads the waveforms. The core current is the
current of VDDC, the tail leg's own supply pin. The figures below come from `make
study-core-tuning` (IREF 0.7 mA) and `make study-core-startup` (IREF 0.62 mA), run on 2026-12-25
on the core with the DC-coupled varactor, and their reports in doc/studies.

| Corner | Least range (%) | Band margin (MHz) | Band code | settle_ns at 2400 / 2480 MHz | core_ma | swing_vpp | drift_pct |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 13.80 | 120.2 | 1 | 15.0 / 12.7 | 1.821 | 1.464 | -0.0002 |
| ss_125C_1v62 | 11.65 | 90.9 | 2 | 19.5 / 20.8 | 1.704 | 1.184 | -0.0003 |
| ff_n40C_1v98 | 15.87 | 148.8 | 0 | 10.5 / 10.6 | 1.953 | 1.631 | -0.0001 |

core_ma, swing_vpp and drift_pct are those of the 2400 MHz run. Nothing is held at wake, so
settling is the growth of the oscillation and the settling of the tail. At ss the fixed 0.62 mA
leaves the swing at 1.184 Vpp, under the 1.2 Vpp row, because the common-mode lift takes about
0.24 V of the tail's headroom; at 0.66 mA the core meets the row there (the study "Final frequency
of the VCO core"). One 340 ns run takes about 40 s on one thread. With EN low the core draws
38 nA at tt and 2 nA at ff. These are schematic figures of the core alone with an ideal IREF.
The drawn bias sinks more (0.768 mA at ff), so the core on it misses the 2.1 mA row at ff until the
amplitude control is built (the tile note, section Bias, gives the figure on the drawn bias). The
amplitude control and the layout are not built, and no signoff bench runs the core yet.

### The bias on the schematic

The bias (doc/tile.rst, section Bias) is a current-mode VBE/R and PTAT reference with one two-stage
Miller op-amp, a start-up that acts on the branch current's level, and a sink of 20 times the
branch current at IREF. signoff/vco.toml starts with it: the bias, bias_ref and bias_opamp are cells
with `layout = ""` and build/xschem/bias.spice as their schematic, and two benches run on them.

| Bench | Testbench | Post script | Figures |
|---|---|---|---|
| opamp_ac | xschem/tb_opamp_ac.sch: bias_ref and bias_opamp apart, the loop opened at the op-amp's output by Middlebrook's double injection (a 0 V source in series and a current source at the break, two AC runs) | benches/opamp_ac.py | gain_db (the op-amp's gain from its inputs to its output at 1 Hz, in the loop), phase_margin_deg (the loop gain's least margin over its unity crossings) |
| opamp_step | xschem/tb_opamp_step.sch: the bias from an EN edge at 20 ns into a stand-in of the core's reference diode (pfet_01v8_lvt, 16 units of 8 um by 0.5 um) | benches/opamp_step.py | settle_ns (from the EN edge to the last entry into 1 % of the final current, the mean of the last 20 ns) |

The post scripts read the decks' wrdata files from $SIGNOFF_DIR with `nemo_tiles.measure` and
print nothing, and exit with 1, where a figure cannot be found: a loop that never crosses unity
gain, a current that does not settle or settles within 40 ns of the run's end, a final current
under 1 uA, or a missing or garbled file. ngspice has settled the bias loop at a point with a tap
at -143 V and reported no error, so the AC testbench solves its operating point again with other
options where the op-amp's inputs differ by 10 mV or more or lie outside the supply, and writes
the point it keeps to opamp_ac_op.data. The post script gives no figure unless that point is live. tests/test_opamp_post.py holds their cases, including a
behavioural two-stage loop whose margin an ideal break gives independently and a copy of the bias
whose loop side is loaded by a second bias_ref. tests/test_bias_second.py compares the figures at tt
with hand calculations in `nemo_tiles.analysis.opamp`: the gain with the product of each stage's gm
and output resistance (+0.5 %), the phase margin with the Miller poles, the nulling zero and the
first stage's output capacitance (-0.4 degrees; without that capacitance the estimate is 26.7
degrees high, an expected failure kept in the suite), and the reference current with VBE/R2 plus
the VBE difference over R1 from the same run (-2.1 %, the rest being the sink mirror's drain
voltages). In the signoff run of 2026-12-25 (`make signoff`)
the op-amp rows (stretch rows opamp_gain, opamp_phase_margin and opamp_settling) are met at the
three corners: 69.0 to 71.3 dB, 68.3 to 73.2 degrees and 44.0 to 80.8 ns.

## Hand analysis

`make analysis` writes doc/analysis.md, which is generated and committed with its generator
(`nemo_tiles.analysis.report`, about two minutes with STUDY_WORKERS=6, six ngspice runs at a time). Its ledger is
the core as drawn. `nemo_tiles.analysis.drawn` reads the instances of build/xschem/vco_core.spice,
splits them into the tank's parts (the pairs with the tail and the common-mode lift, the varactor
array, the bank with its switches, the buffer) and drives each part in ngspice by a differential
sine at the operating point's amplitude and frequency. The pairs' part settles its own common mode,
and every other part is driven on a copy of it, because the DC-coupled varactor's gates sit there. Each
ledger line is the fundamental of the current that the part draws, its describing function. The
pair's line is what the pairs give beyond an ideal switch steering the tail current, so the
differential amplitude is (4/pi) I R of the ledger's R. A counted search of such runs (at most 14)
finds the amplitude, or the reference current, and the tune voltage or frequency where the core
balances. An instance of the core that belongs to no part stops the analysis.

| Module | Role |
|---|---|
| `analysis.drawn` | the core's netlist split into parts, the driven runs and their fundamentals, the ledger of the drawn core, and the balance search |
| `analysis.report` | the ledger against the schematic studies, the figures at each corner, the amplitude target and the reference current, and the report |
| `analysis.tank` | the inductor, the ledger's lines and sums, the current for a swing, and the earlier ledger built from kit units and the primitives' signed-off figures |
| `analysis.core` | the pairs' gm, output conductance and capacitance from kit runs, headroom at the crossing, growth time |
| `analysis.bias` | VBE/R and PTAT currents of an ideal loop at the corners, with ngspice's resistor and with the kit's body drift, and the trim range |
| `analysis.opamp` | the bias op-amp's gain from its stages' gm and output resistance, its loop's phase margin from the Miller poles and the nulling zero, and the reference current from the branch's node voltages |
| `analysis.noise` | Leeson's expression and the FOM of expression (1) |
| `analysis.cost` | the core-seconds of a start-up run from a timed slice of the reduced netlist |

The analysis of 2026-12-25 (`make analysis`, on the core with the DC-coupled varactor) predicts
the schematic within 1 % in swing and tail current and within 2.5 % in range. The figures below
are its comparison with the core studies of the same day, which `make schematic-figures` copies
from their records into doc/studies/core_schematic_figures.toml.

| Corner | Swing at 2400 MHz, schematic / ledger (Vpp) | Tail at 2400 MHz, schematic / ledger (mA) | Least range, schematic / ledger (%) |
|---|---|---|---|
| tt_27C_1v80 | 1.464 / 1.470 | 1.8208 / 1.8259 | 13.80 / 14.01 |
| ss_125C_1v62 | 1.184 / 1.192 | 1.7035 / 1.7086 | 11.65 / 11.68 |
| ff_n40C_1v98 | 1.631 / 1.642 | 1.9531 / 1.9614 | 15.87 / 16.27 |

The swings and tails are those of the start-up study's 2400 MHz runs at IREF 0.62 mA, and the
ranges those of the tuning study at 0.7 mA. The earlier ledger, built from kit units and the
primitives' figures, gave 1.29 to 1.47 times less swing, chiefly because it counted the pairs'
small-signal output conductance as a loss. Switching pairs instead deliver more fundamental
current than an ideal switch, a line of about -2.6 kohm at ss. tests/test_analysis_report.py holds
the swing and tail comparison at tt within 10 %.

The amplitude control's target is 1.248 Vpp (1.2 Vpp with 4 % for the detector's offset, mismatch
and the loop's error). At the band edge that needs more, the target takes a tail of 1.513 mA at
tt, 1.786 mA at ss and 1.386 mA at ff (margins +0.587, +0.314 and +0.714 mA to 2.1 mA), which the
drawn mirror gives from an IREF of 0.500, 0.656 and 0.410 mA. The bias must deliver at least
those currents and at most twice them, because the control takes out at most about half. At ss,
-40 C and 1.62 V the pairs, the tail's saturation and the 0.227 V across the lift sum to 1.855 V,
0.235 V over the supply, and the start-up margin at the ss target is 2.04 against the plan's 2.5.
Both are open items of the tile (the crossing runs and the amplitude control).

## Studies

Studies run outside CI, each by its own make target, and write a short report into doc/studies.

| Target | Study |
|---|---|
| `make study-mim-plate` | the floating bottom plates of mim_array_u4 with every switch off, across two enable edges at the three locked corners, 3 us each (about 3 minutes on two cores) |
| `make study-reduction` | the cost of a transient time step on the full and reduced netlists of mim_array_u4, varactor_u8 and varactor_u2048, 2000 steps of 5 ps at tt with KLU (a few minutes on one core; ngspice cannot run the full varactor_u2048 netlist in a transient, so the target ends in an error) |
| `make study-varactor-wiring` | the wiring capacitance of a 16-unit varactor array at unit widths of 1, 2 and 5 um against the model's tuning, and the Q at mid-range (about a minute on one core) |
| `make study-res-temperature` | the resistance of res_xhigh_u2 at -40, 27 and 125 C at tt in ngspice, against the drift that the kit's temperature coefficients imply (seconds on one core) |
| `make study-core-tuning` | the core's frequency and swing at every code and seven tune voltages at the three locked corners, the range of each code, the band margin and the code that holds both band edges (about 30 minutes on three cores) |
| `make study-core-swing` | the core's swing against its current through IREF at the band code and 2400 MHz at each corner, the saturation point and the current at 1.2 Vpp (about 15 minutes on three cores) |
| `make study-core-startup` | the core's start-up from its EN edge at 2400 and 2480 MHz at the three locked corners, with the code and VTUNE of the tuning study, the bias nodes' settling, two seed cases and the wall time of one run (about 5 minutes on three cores) |
| `make study-core-startup-vtune` | the same start-up study at 2400 MHz only, with VTUNE driven through 1 kohm from its source, the source that the tile note states (about 5 minutes on six cores) |
| `make study-core-faults` | the pair_quartered and tail_doubled patches of tests/faults applied to a copy of the core's schematic, netlisted by xschem and run from the EN edge at the good core's points (about 5 minutes on three cores) |
| `make study-core-powerdown` | the core's supply current with EN low and no reference current, operating points at the three corners, codes 0 and 3 and both ends of VTUNE (seconds) |
| `make study-core-settling` | a 3 us run at each corner's 2400 MHz start-up point against the 340 ns run's final frequency and its projected drift, the projection against the real drift of a core whose gates settle in about 130 ns, and a VDD ramp with EN high and a 0.5 V dip during a burst at tt and ff (about 20 minutes on three cores) |
| `make study-gate-bias` | the varactor's gate bias options (DC coupling with and without the common-mode lift, small coupling capacitors with a fast bias) as variant netlists of the core, each with a tuning study of its own and power-down operating points (about an hour on three cores) |
| `make study-bias-reference` | the bias's reference current with its VBE/R and PTAT parts from an EN edge at the three locked corners and the crossings ss_n40C_1v62 and ff_125C_1v62, against the hand analysis's loop and the amplitude control's window, with the op-amp's input headroom (seconds on four cores) |
| `make study-bias-startup` | the bias's start-up from an EN edge, a 1 us VDD ramp, a shallow and a deep VDD dip and the zero-current state forced by .ic, each run to 1 us after its last event with a largest step of 20 ps, at the three locked corners and at ff_n40C_1v98 with res and cap high and tt_n40C_1v98; the edge case over 40 fixed-seed mismatch samples at tt_n25C_1v98; its supply current with EN low (about 15 minutes on six cores) |
| `make study-tile-startup` | the core on its schematic with the drawn bias sinking IREF, EN from a logic buffer and VTUNE from 1 kohm, from the EN edge for 350 ns at ff_n40C_1v98 with res and cap high, tt_n40C_1v98 and the three locked corners, against the start-up row (about 10 minutes on two cores) |
| `make study-bias-mismatch` | 40 fixed-seed mismatch samples of the reference current at tt, and 40 more at ss, each against a hand estimate of its spread from the devices' areas (about a minute on four cores) |
| `make study-bias-topology` | the bias reference as one current-mode loop and as a VBE/R leg and a PTAT leg built apart, both with ideal op-amps on the kit's pnp, resistor and pMOS devices, at the three locked corners and the two crossings: IREF against its window, the sensitivity to 1 mV of op-amp offset, the loops left at zero from a zero initial condition and the device count (seconds on three cores) |

The core studies run three ngspice runs at a time, one thread each, and STUDY_WORKERS sets another
count (`make STUDY_WORKERS=2 study-core-startup`). The fault and power-down studies read the good
core's points from the start-up study's build/studies/core_startup/runs.json, and make runs the
start-up study first where that file is missing.

The MIM plate study probes the capacitance from TOP to VSS with a small sine in the transient and
compares it, before the first edge, with an AC analysis at 0 V. The two agree within 14 %. The
gap comes from ngspice itself, which gives one off switch finger about 12 % more drain
capacitance in a transient than in an AC analysis. tests/test_mim_plate.py holds a 5 % form of
that comparison as an expected failure.

The temperature study ran res_xhigh_u2 at tt with the combined models. ngspice prints 1095.4,
1098.2 and 1079.8 ohm at -40, 27 and 125 C (-0.3 % and -1.7 %), which is the drift of the two ends
alone. The kit's coefficients (body tc1 = -2.47e-3/K, tc2 = 2.7e-6/K2 about 25 C) give 1274.9,
1100.8 and 867.6 ohm (+15.8 % and -21.2 %), and the bias analysis must take those.

## Layout

| Folder | Holds |
|---|---|
| `nemo_tiles/` | the library |
| `xschem/` | schematics and symbols, with the symbols of our primitives in `xschem/primitives` |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `primitives.toml`, the locked limits files and the pending list |
| `doc/` | design review table, the VCO tile note, study reports |
| `tests/` | pytest suites, `tests/cases/` for inputs we write |
