* two groups at unequal distances from port A, the far one written first
.subckt farthest_far_first A B
R1 A n2 7
R2 A n1 2
X1 n2 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends farthest_far_first
