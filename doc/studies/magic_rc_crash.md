# Magic extresist crash on the varactor arrays

Magic 8.3.629 exits on signal 11 inside `extresist all` on every flattened varactor array of the catalogue (varactor_u4, varactor_u8, varactor_u16) when it is run with signoff's extraction script. The crash needs two things in the layout:

- a sky130_fd_pr__cap_var_lvt device, whose substrate terminal is the default substrate node, because the device sits in n-well and the kit extracts its substrate from p-well or space only;
- a port label on that substrate node, which in our arrays is the B label on the p-tap ring.

Nothing else matters. Unit count, the ring's shape, the layer of the B label, the well straps, the gate buses and the layer of the VP, VN and W labels (met1 to met5) were all varied, and every layout with both elements crashed. Every layout without one of them extracted.

The smallest crashing layout is one generator unit (nf 1, w 1, l 0.18, guard 0, dev_sub_dist 0, gshield 0) with a single p-tap patch beside its n-well and one label, B, on the patch (run d_u1_patch_b). The case kept in tests/cases/magic_rc_crash adds the VP and W labels, so that the same drawing without the B label still writes a netlist with resistors.

## Mechanism

A backtrace under gdb stops in `ResFixUpConnections` (ResRex.c, line 1361) while node B is written, called from `ResWriteExtFile`. Memcheck reports an invalid read of 8 bytes at ResRex.c line 1359 in every crashing run and in no other run. In Magic's source, the substrate node of a device is taken from the fourth entry of the device's terminal list (`rd_fet_subs` is `rd_terminals[3]`). The varactor's list holds three entries (`rd_nterms` is 3), so the read lands past the end of the list. It returns heap contents (0x61 in the gdb run) that are then used as a node pointer. A MOSFET has four entries, so the same ring and label give a correct resistance network with an nfet in place of the varactor.

The B node is processed only when it carries a port label. Without the label, the ring is the unnamed node `a_n898_n886#` and extresist skips it, so the crash goes away but B is no longer a port of the cell.

## Runs

Every run has its own folder build/bisect/RUNNAME, made by tests/cases/magic_rc_crash/bisect.sh. Runs named `a_` are the built arrays, flattened and edited with klayout.db (array_variant.py). Runs named `d_` are drawn in Magic Tcl with the kit generator (bisect_draw.tcl): a varactor unit of nf fingers, a full p-tap ring 0.5 um outside everything else, and labels on the device's own met1 unless stated. Every run is extracted once with magic and once more under valgrind memcheck. The last column counts invalid reads in `ResFixUpConnections`. Exit 139 is signal 11. The full settings of every run are in tests/cases/magic_rc_crash/runs.txt.

| Run | Layout | Exit | Resistors | Invalid reads |
|---|---|---|---|---|
| a_u8_all | varactor_u8, labels VP VN W B | 139 | 0 | 1 |
| a_u8_vp_vn_w | varactor_u8, labels VP VN W | 0 | 109 | 0 |
| a_u8_vp_vn_b | varactor_u8, labels VP VN B | 139 | 0 | 2 |
| a_u8_vp_w_b | varactor_u8, labels VP W B | 139 | 0 | 1 |
| a_u8_vn_w_b | varactor_u8, labels VN W B | 139 | 0 | 1 |
| a_u8_vp_vn | varactor_u8, labels VP VN | 0 | 108 | 0 |
| a_u8_vp_w | varactor_u8, labels VP W | 0 | 95 | 0 |
| a_u8_vn_w | varactor_u8, labels VN W | 0 | 95 | 0 |
| a_u8_vp_b | varactor_u8, labels VP B | 139 | 0 | 2 |
| a_u8_vn_b | varactor_u8, labels VN B | 139 | 0 | 2 |
| a_u8_w_b | varactor_u8, labels W B | 139 | 0 | 2 |
| a_u8_vp | varactor_u8, label VP | 0 | 94 | 0 |
| a_u8_b | varactor_u8, label B | 139 | 0 | 2 |
| a_u8_none | varactor_u8, no labels | 0 | 80 | 0 |
| a_u8_noring | varactor_u8 without the ring, B label left in place | 0 | 109 | 0 |
| a_u8_ring_pieces | varactor_u8, ring cut into four bars at the corners | 139 | 0 | 1 |
| a_u8_b_on_li | varactor_u8, B label on li instead of met1 | 139 | 0 | 1 |
| a_u4_all | varactor_u4, labels VP VN W B | 139 | 0 | 1 |
| a_u16_all | varactor_u16, labels VP VN W B | 139 | 0 | 2 |
| d_u1_vp_w_b | 1 unit, labels VP W B | 139 | 0 | 1 |
| d_u1_w_b | 1 unit, labels W B | 139 | 0 | 1 |
| d_u1_vp_b | 1 unit, labels VP B | 139 | 0 | 1 |
| d_u1_b | 1 unit, label B | 139 | 0 | 1 |
| d_u1_vp_w | 1 unit, labels VP W | 0 | 2 | 0 |
| d_u1_w | 1 unit, label W | 0 | 1 | 0 |
| d_u1_vp | 1 unit, label VP | 0 | 1 | 0 |
| d_u1_none | 1 unit, no labels | 0 | 0 | 0 |
| d_u2_all | 2 units, labels VP VN W B | 139 | 0 | 1 |
| d_u2_vp_vn_w | 2 units, labels VP VN W | 0 | 5 | 0 |
| d_u2_vp_vn | 2 units, labels VP VN | 0 | 5 | 0 |
| d_u4_all | 4 units, labels VP VN W B, gates of units 3 and 4 left open | 139 | 0 | 1 |
| d_u10_all | 10 units, labels VP VN W B, gates of units 3 to 10 left open | 139 | 0 | 1 |
| d_u1_noring | 1 unit, no ring, B label on nothing | 0 | 2 | 0 |
| d_u1_ring_pieces | 1 unit, ring as four bars that do not touch | 139 | 0 | 1 |
| d_u1_ring_patch | 1 unit, one p-tap patch instead of the ring | 139 | 0 | 1 |
| d_u1_ring_li | 1 unit, ring without mcon and met1, B label on li | 139 | 0 | 1 |
| d_u1_ring_m2 | 1 unit, ring with via1 and met2, B label on met2 | 139 | 0 | 1 |
| d_u1_b_on_li | 1 unit, full ring, B label on li | 139 | 0 | 1 |
| d_u1_nodevice | 1 unit with its varactor type erased, poly left over the well | 0 | 242 | 0 |
| d_u1_nfet | nfet_01v8 nf 1 in place of the varactor, labels VP W B | 0 | 184 | 0 |
| d_u1_nfet_noring | the same nfet without the ring | 0 | 2 | 0 |
| d_u2_straps | 2 units, well columns strapped on met2 | 139 | 0 | 1 |
| d_u2_buses | 2 units, gates on met2 buses | 139 | 0 | 1 |
| d_u2_lift_m2 | 2 units, VP VN W labels on met2 pads through via stairs | 139 | 0 | 1 |
| d_u2_lift_m3 | 2 units, VP VN W labels on met3 | 139 | 0 | 1 |
| d_u2_lift_m5 | 2 units, VP VN W labels on met5 | 139 | 0 | 1 |
| d_u4_full_wiring | 4 units, straps, buses, VP VN W labels on met3 | 139 | 0 | 1 |
| d_u2_redraw_proxy | 2 units, straps, buses, VP VN on met5, W on met3, B on the met1 ring | 139 | 0 | 1 |
| d_u1_patch_b | 1 unit, p-tap patch, label B only | 139 | 0 | 1 |
| d_u1_patch_vp_w | 1 unit, p-tap patch, labels VP W | 0 | 2 | 0 |
| d_u1_patch_nodevice | 1 unit with its varactor type erased, p-tap patch, labels VP W B | 0 | 0 | 0 |

The first report held that any three of the four labels crash the flat varactor_u8 and that any two do not. These runs do not confirm it. VP VN W extracts and every set that holds B crashes, B alone included. The report that removing the ring avoids the crash is confirmed (a_u8_noring), and so is the report that a lone unit extracts (d_u1_vp_w, d_u1_noring), as long as no p-tap carries a label. Every run was made once, and the base case was repeated three times with the same exit. The nets on the device terminals were checked in every `d_` run that has a device, to make sure that each label reached it.

## Drawing changes for the full array

No drawing change that keeps the array whole avoids the crash. Changing the layer of the B label, cutting the ring into pieces, replacing it with one patch, lifting its port to met2, strapping the wells, adding buses and moving VP, VN and W up to met5 all crashed. The varactor's substrate terminal is the default substrate whatever is drawn above it, and any p-tap with a port label on it names that node. The only layouts that extract are those whose substrate node has no port label (no B label, or no p-tap at all), and in those B is not a port of the cell.

The planned redraw (per-finger met1 risers to met2 row buses, met4 trunks, met5 half plates as VP and VN, W on met3 side trunks, B on the met1 ring) keeps the labelled p-tap ring. We expect it to crash. The two-unit drawing d_u2_redraw_proxy has the same layers for its ports and crashed. The full redraw itself was not run, and no deep n-well or isolated p-well arrangement was tried, because that would move the varactors' substrate off B and change the circuit.

## Reproducing

```
make cells
tests/cases/magic_rc_crash/bisect.sh d_u1_patch_b 'set nf 1' 'set ring patch' 'set labels {B}'
xargs -P3 -L1 tests/cases/magic_rc_crash/bisect.sh < tests/cases/magic_rc_crash/runs.txt
```

The case is drawn by case.tcl and extracted by extract.tcl, which holds signoff's extraction script unchanged. Both are in tests/cases/magic_rc_crash and are run in an empty folder, with copies of both scripts in it:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc case.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
```

The test file for this case has two tests. The first is an expected failure, strict, for as long as Magic exits on signal 11. The second shows that the same case without the B label writes a netlist with resistors. The runs used Magic 8.3.629 and valgrind 3.24.0, with the sky130A kit from PDK_ROOT.
