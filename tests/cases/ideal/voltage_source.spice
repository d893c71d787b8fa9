.subckt tail_bias VDD G VSS
XM1 G G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vref VDD G dc 0.6
.ends tail_bias
