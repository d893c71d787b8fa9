v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS FROM THE EN EDGE INTO A STAND-IN OF THE CORE'S REFERENCE DIODE} -100 -300 0 0 0.5 0.5 {}
C {bias.sym} 0 0 0 0 {name=XBIAS}
N 0 -60 0 -80 {lab=vdd}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 60 0 80 {lab=0}
C {lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=0}
N -100 0 -120 0 {lab=en}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=en}
N 100 0 120 0 {lab=iref}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=iref}
C {vsource.sym} -400 400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
N -400 370 -400 350 {lab=vdd}
C {lab_pin.sym} -400 350 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -400 430 -400 450 {lab=0}
C {lab_pin.sym} -400 450 0 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} -200 400 0 0 {name=Ven value="pwl(0 0 20n 0 20.1n \{vdd\})" savecurrent=false}
N -200 370 -200 350 {lab=en}
C {lab_pin.sym} -200 350 0 0 {name=l7 sig_type=std_logic lab=en}
N -200 430 -200 450 {lab=0}
C {lab_pin.sym} -200 450 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=Vsense value="0" savecurrent=false}
N 0 370 0 350 {lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 0 430 0 450 {lab=vref}
C {lab_pin.sym} 0 450 0 0 {name=l10 sig_type=std_logic lab=vref}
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
C {lab_pin.sym} 320 350 0 0 {name=l11 sig_type=std_logic lab=vref}
N 280 400 260 400 {lab=iref}
C {lab_pin.sym} 260 400 0 0 {name=l12 sig_type=std_logic lab=iref}
N 320 430 320 450 {lab=iref}
C {lab_pin.sym} 320 450 0 0 {name=l13 sig_type=std_logic lab=iref}
N 320 400 340 400 {lab=vref}
C {lab_pin.sym} 340 400 0 1 {name=l14 sig_type=std_logic lab=vref}
C {simulator_commands_shown.sym} -400 600 0 0 {name=COMMANDS
simulator=ngspice
only_toplevel=false
value="
.control
* a largest step of 20 ps: 0.1 ns has hidden a relaxation of the start-up at -40 C and 1.98 V
tran 0.02n 400n 0 0.02n
wrdata opamp_step.data v(en) i(vsense)
.endc
"}
