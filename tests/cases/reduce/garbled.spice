* a line that is no SPICE element
.subckt garbled A B
R1 A n1 10
this line is no element
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends garbled
