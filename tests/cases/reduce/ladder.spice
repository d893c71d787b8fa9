* resistor ladder from port A to two capacitors in parallel, unequal legs
.subckt ladder A B
R1 A n1 10
R2 n1 n2 20
R3 n2 d1 5
R4 n2 d2 15
X1 d1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2 d2 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ladder
