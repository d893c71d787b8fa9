.subckt buffer IN OUT VDD VSS
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XR1 OUT VSS ideal_load r=1k
.ends buffer
