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
| `make` | builds every layout and netlist into build/, runs our own layout checks and signs the cells off |
| `make test` | builds, runs the pytest suites and our own checks, then runs `signoff run signoff/primitives.toml` |

`bash .ci/run` is the CI job. It installs what the project uses, runs `make test` and prints
signoff/pending at its end.

The project needs these tools on PATH: Magic, Netgen, KLayout, ngspice, GNU make, Python 3.11 with
klayout and numpy, and `signoff`, the sign-off command of this machine. PDK_ROOT must hold sky130A.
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
| `netlist`, `pins` | SPICE subcircuits (no m=, every device repeated) and port labels with a pin list |
| `primitives` | the cells below, listed in `primitives/catalog.py` |
| `checks` | our own layout checks (`symmetry`, `ring`) |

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

### Ring check

`python -m nemo_tiles.checks.ring signoff/primitives.toml` reads the GDS of every cell that the
configuration lists and passes a cell only if every device in it (poly over diffusion or tap, or a
MIM, resistor, bipolar or diode marker) lies wholly inside the hole of one closed ring of tap. A
stretch of tap counts as ring only within 1.0 um of a licon. The ring_deleted fault in
signoff/primitives.toml removes the pairs' rings in a copy and expects the check to print
RING FAIL.

## Layout

| Folder | Holds |
|---|---|
| `nemo_tiles/` | the library |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `primitives.toml`, the locked limits files and the pending list |
| `doc/` | design review table, the VCO tile note |
| `tests/` | pytest suites, `tests/cases/` for inputs we write |
