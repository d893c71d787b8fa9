* two branches from port A, conductances just under and just over 1e-9 of the largest (1 S)
.subckt open_branch A B
R1 A n1 1
R2 A n2 1.01e9
R3 A n3 0.99e9
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2 n2 B sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X3 n3 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends open_branch
