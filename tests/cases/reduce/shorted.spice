* ports A and B joined through the wiring
.subckt shorted A B
R1 A n1 1
R2 n1 B 2
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends shorted
