.subckt detector TANKP TANKN PEAK VSS
XC1 PEAK VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Bpeak PEAK VSS i = {1u * (V(TANKP) - V(TANKN))}
.ends detector
