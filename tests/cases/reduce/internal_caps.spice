* capacitors on internal nodes of port A's net and of a net without a port
.subckt internal_caps A B
R1 A a1 2
R2 a1 a2 2
R3 p1 p2 4
X1 a2 p1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2 p2 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
C1 a1 B 1f
C2 a2 B 2f
C3 A B 3f
C4 a1 a2 0.5f
C5 p1 B 4f
C6 p2 B 5f
C7 p2 a2 0.25f
.ends internal_caps
