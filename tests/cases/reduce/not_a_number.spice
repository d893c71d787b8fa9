* a resistance that is no number
.subckt not_a_number A B
R1 A n1 1.2.3
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends not_a_number
