* plate driver nets, just above 25 fF, hand-made
.subckt stage A PA DA_U0 DA_U1 VIN VSS
X0 A PA sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 DA_U1 DA_U0 VIN VIN sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
Cw0 DA_U0 VSS 3f
Cw1 DA_U0 DA_U1 2f
Cw2 DA_U1 VIN 4.5f
Cw3 PA VSS 10f
Cw4 DA_U0 DA_U0 1f
Cw5 A DA_U1 15.5011f
.ends stage
