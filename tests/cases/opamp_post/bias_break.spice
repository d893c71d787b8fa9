* SUPPLY AND REFERENCE DIODES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsense vdd vref 0
XMREF iref iref vref vref sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=16
Vsense2 vdd vref2 0
XMREF2 iref2 iref2 vref2 vref2 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 m=16

* BIAS, LOOP BROKEN AT THE OP-AMP OUTPUT
XREF vdd 0 en iref vg inm inp pb enb su bias_ref
XOPA vdd 0 inp inm out pb enb su bias_opamp
Lbreak out vg 1e12
Cbreak vg drive 1
Vdrive drive 0 dc 0 ac 1

* REPLICA LOAD
* A second bias_ref at the same operating point loads the op-amp output as the loop side does.
XLOAD vdd 0 en iref2 out loadta loadtb loadpb loadenb loadsu bias_ref
* ngspice has settled this loop at -143 V on a tap with the default gmin; 1e-10 S finds the live point.
.option gmin=1e-10
.nodeset v(vg)={vdd-0.65} v(xref.a)=0.75 v(xref.b)=0.75 v(xref.e8)=0.7 v(inm)=0.56 v(inp)=0.56
.nodeset v(xref.vo)=0.75 v(su)={vdd} v(pb)={vdd-0.8} v(enb)=0
.nodeset v(xopa.o1)=0.6 v(xopa.d1)=0.6 v(xopa.ts)={vdd-0.5}
.nodeset v(out)={vdd-0.65} v(xload.a)=0.75 v(xload.b)=0.75 v(xload.e8)=0.7 v(loadta)=0.56 v(loadtb)=0.56
.nodeset v(xload.vo)=0.75 v(loadsu)={vdd} v(loadpb)={vdd-0.8} v(loadenb)=0

.control
op
print i(vsense) i(vsense2) v(inp) v(inm)
ac dec 20 1 10g
wrdata break.data v(out) v(vg)
.endc
.end
