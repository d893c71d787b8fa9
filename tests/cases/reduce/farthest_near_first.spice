* two groups at unequal distances from port A, the near one written first
.subckt farthest_near_first A B
R1 A n1 2
R2 A n2 7
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2 n2 B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends farthest_near_first
