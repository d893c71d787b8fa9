* a resistor with one field too many
.subckt field_count A B
R1 A n1 10 20
X1 n1 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends field_count
