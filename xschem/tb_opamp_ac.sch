v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS LOOP OPENED AT THE OP-AMP OUTPUT (MIDDLEBROOK'S DOUBLE INJECTION)} -100 -400 0 0 0.5 0.5 {}
C {bias_ref.sym} 0 0 0 0 {name=XREF}
N 0 -160 0 -180 {lab=vdd}
C {lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 160 0 180 {lab=0}
C {lab_pin.sym} 0 180 0 0 {name=l2 sig_type=std_logic lab=0}
N -100 -100 -120 -100 {lab=en}
C {lab_pin.sym} -120 -100 0 0 {name=l3 sig_type=std_logic lab=en}
N -100 -60 -120 -60 {lab=vg}
C {lab_pin.sym} -120 -60 0 0 {name=l4 sig_type=std_logic lab=vg}
N 100 -100 120 -100 {lab=iref}
C {lab_pin.sym} 120 -100 0 1 {name=l5 sig_type=std_logic lab=iref}
N 100 -60 120 -60 {lab=inm}
C {lab_pin.sym} 120 -60 0 1 {name=l6 sig_type=std_logic lab=inm}
N 100 -20 120 -20 {lab=inp}
C {lab_pin.sym} 120 -20 0 1 {name=l7 sig_type=std_logic lab=inp}
N 100 20 120 20 {lab=pb}
C {lab_pin.sym} 120 20 0 1 {name=l8 sig_type=std_logic lab=pb}
N 100 60 120 60 {lab=enb}
C {lab_pin.sym} 120 60 0 1 {name=l9 sig_type=std_logic lab=enb}
N 100 100 120 100 {lab=su}
C {lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=su}
C {bias_opamp.sym} 600 0 0 0 {name=XOPA}
N 600 -140 600 -160 {lab=vdd}
C {lab_pin.sym} 600 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 600 140 600 160 {lab=0}
C {lab_pin.sym} 600 160 0 0 {name=l12 sig_type=std_logic lab=0}
N 500 -80 480 -80 {lab=inp}
C {lab_pin.sym} 480 -80 0 0 {name=l13 sig_type=std_logic lab=inp}
N 500 -40 480 -40 {lab=inm}
C {lab_pin.sym} 480 -40 0 0 {name=l14 sig_type=std_logic lab=inm}
N 500 0 480 0 {lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=pb}
N 500 40 480 40 {lab=enb}
C {lab_pin.sym} 480 40 0 0 {name=l16 sig_type=std_logic lab=enb}
N 500 80 480 80 {lab=su}
C {lab_pin.sym} 480 80 0 0 {name=l17 sig_type=std_logic lab=su}
N 700 -80 720 -80 {lab=out}
C {lab_pin.sym} 720 -80 0 1 {name=l18 sig_type=std_logic lab=out}
C {vsource.sym} 900 0 0 0 {name=Vinj value="dc 0 ac 1" savecurrent=false}
N 900 -30 900 -50 {lab=vg}
C {lab_pin.sym} 900 -50 0 0 {name=l19 sig_type=std_logic lab=vg}
N 900 30 900 50 {lab=out}
C {lab_pin.sym} 900 50 0 0 {name=l20 sig_type=std_logic lab=out}
C {isource.sym} 1100 0 0 0 {name=Iinj value="dc 0 ac 0"}
N 1100 -30 1100 -50 {lab=0}
C {lab_pin.sym} 1100 -50 0 0 {name=l21 sig_type=std_logic lab=0}
N 1100 30 1100 50 {lab=out}
C {lab_pin.sym} 1100 50 0 0 {name=l22 sig_type=std_logic lab=out}
C {vsource.sym} -400 400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
N -400 370 -400 350 {lab=vdd}
C {lab_pin.sym} -400 350 0 0 {name=l23 sig_type=std_logic lab=vdd}
N -400 430 -400 450 {lab=0}
C {lab_pin.sym} -400 450 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=Ven value="\{vdd\}" savecurrent=false}
N -200 370 -200 350 {lab=en}
C {lab_pin.sym} -200 350 0 0 {name=l25 sig_type=std_logic lab=en}
N -200 430 -200 450 {lab=0}
C {lab_pin.sym} -200 450 0 0 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=Vsense value="0" savecurrent=false}
N 0 370 0 350 {lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 0 430 0 450 {lab=vref}
C {lab_pin.sym} 0 450 0 0 {name=l28 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MREF
L=0.5
W=8
nf=1
mult=16
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 320 370 320 350 {lab=vref}
C {lab_pin.sym} 320 350 0 0 {name=l29 sig_type=std_logic lab=vref}
N 280 400 260 400 {lab=iref}
C {lab_pin.sym} 260 400 0 0 {name=l30 sig_type=std_logic lab=iref}
N 320 430 320 450 {lab=iref}
C {lab_pin.sym} 320 450 0 0 {name=l31 sig_type=std_logic lab=iref}
N 320 400 340 400 {lab=vref}
C {lab_pin.sym} 340 400 0 1 {name=l32 sig_type=std_logic lab=vref}
C {simulator_commands_shown.sym} -400 600 0 0 {name=COMMANDS
simulator=ngspice
only_toplevel=false
value="
.option gmin=1e-10
.nodeset v(vg)=\{vdd-0.65\} v(out)=\{vdd-0.65\} v(xref.a)=0.75 v(xref.b)=0.75 v(xref.e8)=0.7 v(inm)=0.56 v(inp)=0.56
.nodeset v(xref.vo)=0.75 v(su)=\{vdd\} v(pb)=\{vdd-0.8\} v(enb)=0
.nodeset v(xopa.o1)=0.6 v(xopa.d1)=0.6 v(xopa.ts)=\{vdd-0.5\}
.control
* OPERATING POINT
* ngspice has settled this loop with a tap at -143 V and no error, so a point whose op-amp inputs differ
* by 10 mV or more, or lie outside the supply, is solved again with other options.
op
let live = abs(v(inp)-v(inm)) lt 0.01 and v(inp) gt 0 and v(inp) lt v(vdd)
if live eq 0
  echo op: not the live point, again with source stepping
  option gminsteps=0 srcsteps=200
  op
  let live = abs(v(inp)-v(inm)) lt 0.01 and v(inp) gt 0 and v(inp) lt v(vdd)
end
if live eq 0
  echo op: not the live point, again with gmin 1e-9
  option gmin=1e-9 gminsteps=10 srcsteps=0
  op
end
print i(vsense) v(vg) v(inp) v(inm) v(pb)
wrdata opamp_ac_op.data v(inp) v(inm) v(vdd) i(vsense)

* DOUBLE INJECTION
ac dec 20 1 10g
wrdata opamp_ac_v.data v(out) v(vg) i(vinj) v(inp) v(inm)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 10g
wrdata opamp_ac_i.data v(out) v(vg) i(vinj) v(inp) v(inm)
.endc
"}
