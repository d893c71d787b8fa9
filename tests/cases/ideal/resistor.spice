.subckt bias_leg VDD OUT VSS
XM1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
R1 OUT VSS 10k
.ends bias_leg
