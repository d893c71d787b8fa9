.subckt vco_core VDD VSS EN B0 B1 VTUNE TANKP TANKN OUTP OUTN IREF
* CROSS-COUPLED PAIRS
XMN1 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=42
XMN2 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=42
XMP1 TANKP TANKN CS CS sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=42
XMP2 TANKN TANKP CS CS sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=42
* MIRROR 50:150:200
XMREF IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=16
XMTAIL CS IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=48
XMBUFP OUTP IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=32
XMBUFN OUTN IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=32
XMOFF IREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* VARACTOR, AC COUPLED
XCCP TANKP VP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
XCCN TANKN VN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
XVAR VP VN VTUNE VSS varactor_w2_u1536
XRBP VP VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XRBN VN VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XSVP VP PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XSVN VN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
* COARSE BANK
XC0P TANKP BP0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
XC0N TANKN BN0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
XC1P TANKP BP1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=2
XC1N TANKN BN1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=2
XS0P BP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=28
XS0N BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=28
XS1P BP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=56
XS1N BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=56
XRP0P BP0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XRP0N BN0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XRP1P BP1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XRP1N BN1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
XFP0P BP0 P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XFP0N BN0 P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XFP1P BP1 P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XFP1N BN1 P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* BUFFER
XCBP TANKP GBP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCBN TANKN GBN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XRGP GBP VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
XRGN GBN VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
XMFP VSS GBP OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8
XMFN VSS GBN OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8
* ONE-SHOT FROM EN
XI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRD EN ND VSS sky130_fd_pr__res_xhigh_po_0p35 l=39
XCD ND VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 m=1
XI2N NDB ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI2P NDB ND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI3N NDD NDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI3P NDD NDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XO1N P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XO2N P NDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XO1P PX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XO2P P NDD PX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XI4N PB P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XI4P PB P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends vco_core
