* two fingers with drain and source exchanged, on a continuation line, scale suffixes on the areas
.subckt swapped D G S B
X1 D G S B sky130_fd_pr__nfet_01v8 w=7 l=0.15
+ ad=1.4p as=1.0p pd=8.0 ps=7.0
X2 S G D B sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1.0p as=0.6p pd=7.0 ps=8.0
X3 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1p as=1p pd=6 ps=6
.ends swapped
