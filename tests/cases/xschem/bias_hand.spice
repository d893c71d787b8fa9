* bias, bias_ref and bias_opamp in SPICE, as sized in ngspice before they were drawn in xschem, with the
* start-up's sense SU driving the injector directly; kept to compare with xschem's netlist (every MOSFET's
* ad, as, pd and ps are 0 in both and are left out here)
.subckt bias_opamp VDD VSS INP INM OUT PB ENB SU
XMT TS PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=16
XM1 D1 INM TS TS sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=4
XM2 O1 INP TS TS sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=4
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 m=4
XM4 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 m=4
XM6 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 m=8
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=16
XRZ O1 CZ VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.4 mult=1 m=1
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XMINJ O1 SU SJ VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 m=1
XMSJ SJ ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMOFF O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
.subckt bias_ref VDD VSS EN IREF VG TA TB PB ENB SU
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMA A VG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=8
XMB B VG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=8
XQE1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XR1 B E8 VSS sky130_fd_pr__res_xhigh_po_1p41 L=1.6 mult=1 m=1
XQE8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
XR2A A TA VSS sky130_fd_pr__res_xhigh_po_1p41 L=11 mult=1 m=1
XR3A TA VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33 mult=1 m=1
XR2B B TB VSS sky130_fd_pr__res_xhigh_po_1p41 L=11 mult=1 m=1
XR3B TB VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L=33 mult=1 m=1
XMO VO VG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=8
XMND VO VO VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=2
XMNS IREF VO VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=40
XRPB PB NB VSS sky130_fd_pr__res_xhigh_po_0p69 L=17.5 mult=1 m=1
XMNB NB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=8
XMSP SU VG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=2
XRW1 SU WR1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XRW2 WR1 WR2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XRW3 WR2 WR3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XRW4 WR3 WD VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XMWD WD EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMWU SU ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XPD1 VG EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XPD2 PB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XPD3 VO ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
.subckt bias VDD VSS EN IREF
XREF VDD VSS EN IREF VG TA TB PB ENB SU bias_ref
XOPA VDD VSS TB TA VG PB ENB SU bias_opamp
.ends
