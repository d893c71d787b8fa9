.subckt tank_load TANKP TANKN VSS
XC1 TANKP VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* second plate
+ MF=1 m=1 R1 TANKP TANKN 500
XC2 TANKN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends tank_load
