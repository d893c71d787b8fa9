VCO core on the drawn bias, from an EN edge, on the schematic
* Run folder files: header.spice (models, .temp, vdd), varactor.spice (the array's view),
* core.spice (the core's netlist), bias.spice (the bias's netlist) and params.spice (the point,
* with r_tune; its i_ref is not used, because the bias sinks IREF).
.include "header.spice"
.include "varactor.spice"
.include "core.spice"
.include "bias.spice"
.include "params.spice"

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
* the tail leg's supply, tied to VDD through an ammeter, and the bias's supply through another
Vddc vddc vdd 0
Vddb vddb vdd 0
* EN from a logic buffer: an edge of 100 ps into two inverters of kit devices
Venin enin 0 pulse(0 {vdd} {t_edge} 100p 100p 1 2)
XBUF1P enb0 enin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XBUF1N enb0 enin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XBUF2P en enb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XBUF2N en enb0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
Vb0 b0 0 {b0 * vdd}
Vb1 b1 0 {b1 * vdd}
* VTUNE through r_tune (ohm) from its source
Vtune vtsrc 0 {v_tune}
Rtune vtsrc vtune {r_tune}

* BIAS: IREF through an ammeter
Xbias vddb 0 en irefb bias
Viref iref irefb 0

* TANK AND LOADS, as in the core's start-up bench
Iseed tankp tankn dc 0 trrandom(2 50p 0 {i_seed} 0)
.options seed=1
Lt tankp lx 1.53n
Rt lx tankn 1.29
Cop outp 0 100f
Con outn 0 100f

Xdut vdd 0 en b0 b1 vtune tankp tankn outp outn iref vddc vco_core

.save v(tankp) v(tankn) v(outp) v(outn) i(vdd) i(vddc) i(vddb) i(viref) v(en) v(vtune) v(xbias.su)

.tran {t_step} {t_stop} 0 {t_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(tankp) v(tankn) v(outp) v(outn) i(vdd) i(vddc) i(vddb) i(viref) v(en) v(vtune) v(xbias.su)
.endc
.end
