v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -540 -120 0 0 0.6 0.6 {}
C {iopin.sym} -500 -40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 0 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 40 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 80 0 0 {name=p4 lab=IREF}
C {ipin.sym} -500 120 0 0 {name=p5 lab=VG}
C {iopin.sym} -500 160 0 0 {name=p6 lab=TA}
C {iopin.sym} -500 200 0 0 {name=p7 lab=TB}
C {iopin.sym} -500 240 0 0 {name=p8 lab=PB}
C {iopin.sym} -500 280 0 0 {name=p9 lab=ENB}
C {iopin.sym} -500 320 0 0 {name=p10 lab=SU}
T {ENABLE} 0 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=INVP
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 30 20 50 {lab=ENB}
N -20 0 -40 0 {lab=EN}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=INVN
L=0.15
W=0.5
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 -30 220 -50 {lab=ENB}
N 180 0 160 0 {lab=EN}
N 220 30 220 50 {lab=VSS}
N 220 0 240 0 {lab=VSS}
T {VBE/R AND PTAT BRANCHES} 0 300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MA
L=1
W=4
nf=1
mult=8
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 20 430 20 450 {lab=A}
N -20 400 -40 400 {lab=VG}
N 20 370 20 350 {lab=VDD}
N 20 400 40 400 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MB
L=1
W=4
nf=1
mult=8
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 220 430 220 450 {lab=B}
N 180 400 160 400 {lab=VG}
N 220 370 220 350 {lab=VDD}
N 220 400 240 400 {lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 400 400 0 0 {name=QE1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
N 420 430 420 450 {lab=VSS}
N 380 400 360 400 {lab=VSS}
N 420 370 420 350 {lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 600 400 0 0 {name=QE8
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X}
N 620 430 620 450 {lab=VSS}
N 580 400 560 400 {lab=VSS}
N 620 370 620 350 {lab=E8}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 400 0 0 {name=R1
L=1.6
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 800 370 800 350 {lab=B}
N 800 430 800 450 {lab=E8}
N 780 400 760 400 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 400 0 0 {name=R2A
L=11
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 1000 370 1000 350 {lab=A}
N 1000 430 1000 450 {lab=TA}
N 980 400 960 400 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 620 0 0 {name=R3A
L=33
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 0 590 0 570 {lab=TA}
N 0 650 0 670 {lab=VSS}
N -20 620 -40 620 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 620 0 0 {name=R2B
L=11
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 200 590 200 570 {lab=B}
N 200 650 200 670 {lab=TB}
N 180 620 160 620 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 620 0 0 {name=R3B
L=33
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
N 400 590 400 570 {lab=TB}
N 400 650 400 670 {lab=VSS}
N 380 620 360 620 {lab=VSS}
T {OUTPUT SINK AT IREF} 0 1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MO
L=1
W=4
nf=1
mult=8
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 20 1130 20 1150 {lab=VO}
N -20 1100 -40 1100 {lab=VG}
N 20 1070 20 1050 {lab=VDD}
N 20 1100 40 1100 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MND
L=1
W=4
nf=1
mult=2
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 1070 220 1050 {lab=VO}
N 180 1100 160 1100 {lab=VO}
N 220 1130 220 1150 {lab=VSS}
N 220 1100 240 1100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNS
L=1
W=4
nf=1
mult=40
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 1070 420 1050 {lab=IREF}
N 380 1100 360 1100 {lab=VO}
N 420 1130 420 1150 {lab=VSS}
N 420 1100 440 1100 {lab=VSS}
T {OP-AMP BIAS} 0 1400 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPB
L=1
W=4
nf=1
mult=8
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 1530 20 1550 {lab=PB}
N -20 1500 -40 1500 {lab=PB}
N 20 1470 20 1450 {lab=VDD}
N 20 1500 40 1500 {lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1500 0 0 {name=RPB
L=17.5
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 1470 200 1450 {lab=PB}
N 200 1530 200 1550 {lab=NB}
N 180 1500 160 1500 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNB
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 1470 420 1450 {lab=NB}
N 380 1500 360 1500 {lab=EN}
N 420 1530 420 1550 {lab=VSS}
N 420 1500 440 1500 {lab=VSS}
T {START-UP BY LEVEL} 0 1800 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=MSP
L=1
W=4
nf=1
mult=2
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 20 1930 20 1950 {lab=SU}
N -20 1900 -40 1900 {lab=VG}
N 20 1870 20 1850 {lab=VDD}
N 20 1900 40 1900 {lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 1900 0 0 {name=RW1
L=20
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 200 1870 200 1850 {lab=SU}
N 200 1930 200 1950 {lab=WR1}
N 180 1900 160 1900 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 400 1900 0 0 {name=RW2
L=20
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 400 1870 400 1850 {lab=WR1}
N 400 1930 400 1950 {lab=WR2}
N 380 1900 360 1900 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 1900 0 0 {name=RW3
L=20
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 600 1870 600 1850 {lab=WR2}
N 600 1930 600 1950 {lab=WR3}
N 580 1900 560 1900 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 1900 0 0 {name=RW4
L=20
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
N 800 1870 800 1850 {lab=WR3}
N 800 1930 800 1950 {lab=WD}
N 780 1900 760 1900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=MWD
L=0.5
W=0.42
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1020 1870 1020 1850 {lab=WD}
N 980 1900 960 1900 {lab=EN}
N 1020 1930 1020 1950 {lab=VSS}
N 1020 1900 1040 1900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2120 0 0 {name=MWU
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 820 2090 820 2070 {lab=SU}
N 780 2120 760 2120 {lab=ENB}
N 820 2150 820 2170 {lab=VSS}
N 820 2120 840 2120 {lab=VSS}
T {POWER-DOWN} 0 2500 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=PD1
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 20 2630 20 2650 {lab=VG}
N -20 2600 -40 2600 {lab=EN}
N 20 2570 20 2550 {lab=VDD}
N 20 2600 40 2600 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=PD2
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 2630 220 2650 {lab=PB}
N 180 2600 160 2600 {lab=EN}
N 220 2570 220 2550 {lab=VDD}
N 220 2600 240 2600 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=PD3
L=0.15
W=1
nf=1
mult=1
ad=0
pd=0
as=0
ps=0
nrd='0.14/W' nrs='0.14/W'
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 420 2570 420 2550 {lab=VO}
N 380 2600 360 2600 {lab=ENB}
N 420 2630 420 2650 {lab=VSS}
N 420 2600 440 2600 {lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} -40 400 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 450 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 160 400 0 0 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 350 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 450 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 450 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 350 0 0 {name=l22 sig_type=std_logic lab=E8}
C {lab_pin.sym} 800 350 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 450 0 0 {name=l24 sig_type=std_logic lab=E8}
C {lab_pin.sym} 760 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 350 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1000 450 0 0 {name=l27 sig_type=std_logic lab=TA}
C {lab_pin.sym} 960 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 570 0 0 {name=l29 sig_type=std_logic lab=TA}
C {lab_pin.sym} 0 670 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 620 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 570 0 0 {name=l32 sig_type=std_logic lab=B}
C {lab_pin.sym} 200 670 0 0 {name=l33 sig_type=std_logic lab=TB}
C {lab_pin.sym} 160 620 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 570 0 0 {name=l35 sig_type=std_logic lab=TB}
C {lab_pin.sym} 400 670 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 620 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l38 sig_type=std_logic lab=VO}
C {lab_pin.sym} -40 1100 0 0 {name=l39 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 1050 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1050 0 0 {name=l42 sig_type=std_logic lab=VO}
C {lab_pin.sym} 160 1100 0 0 {name=l43 sig_type=std_logic lab=VO}
C {lab_pin.sym} 220 1150 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1050 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 360 1100 0 0 {name=l47 sig_type=std_logic lab=VO}
C {lab_pin.sym} 420 1150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1550 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} -40 1500 0 0 {name=l51 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1450 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1500 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1450 0 0 {name=l54 sig_type=std_logic lab=PB}
C {lab_pin.sym} 200 1550 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 160 1500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1450 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 360 1500 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 1550 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1950 0 0 {name=l61 sig_type=std_logic lab=SU}
C {lab_pin.sym} -40 1900 0 0 {name=l62 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 1850 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 1900 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1850 0 0 {name=l65 sig_type=std_logic lab=SU}
C {lab_pin.sym} 200 1950 0 0 {name=l66 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 160 1900 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1850 0 0 {name=l68 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 400 1950 0 0 {name=l69 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 360 1900 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1850 0 0 {name=l71 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 600 1950 0 0 {name=l72 sig_type=std_logic lab=WR3}
C {lab_pin.sym} 560 1900 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1850 0 0 {name=l74 sig_type=std_logic lab=WR3}
C {lab_pin.sym} 800 1950 0 0 {name=l75 sig_type=std_logic lab=WD}
C {lab_pin.sym} 760 1900 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1850 0 0 {name=l77 sig_type=std_logic lab=WD}
C {lab_pin.sym} 960 1900 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 1950 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 1900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2070 0 0 {name=l97 sig_type=std_logic lab=SU}
C {lab_pin.sym} 760 2120 0 0 {name=l98 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 2170 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 2120 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2650 0 0 {name=l101 sig_type=std_logic lab=VG}
C {lab_pin.sym} -40 2600 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2550 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 2600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2650 0 0 {name=l105 sig_type=std_logic lab=PB}
C {lab_pin.sym} 160 2600 0 0 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 2550 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2550 0 0 {name=l109 sig_type=std_logic lab=VO}
C {lab_pin.sym} 360 2600 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 2650 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2600 0 1 {name=l112 sig_type=std_logic lab=VSS}
