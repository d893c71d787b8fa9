* a block of our own subcircuits, kit devices and primitives, with continuations and comments
.subckt inverter A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1 $ pull-up
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 l = 0.15 w = 1 ; pull-down
.ends inverter

.subckt core TANKP TANKN VTUNE EN VDD VSS
XI1 EN ENB VDD VSS inverter
* the array comes from the library's own netlist
XVAR VP VN VTUNE VSS varactor_u2048
XCCP TANKP VP
+ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
XCCN TANKN VN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
.ends core
.end
