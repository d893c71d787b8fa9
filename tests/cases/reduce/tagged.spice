* one size of capacitor split into two groups by the tag after the last double underscore
.subckt tagged A B
R1 A n1 1
R2 n1 n2 1
R3 n1 n3 3
X1__left n2 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X2__left n2 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
X3__right n3 B sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends tagged
