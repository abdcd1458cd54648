* pump stage, hand-made in the form Magic extracts
.lib /nowhere/sky130.lib.spice tt
.include /nowhere/cells.spice
.subckt clock CK CKB VDD VSS
X0 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 CK CKB 2.5f
.ends clock
.subckt stage A B PA PB VDD VSS
X0 A PA sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85 m=4 mult=4
X1 B PB sky130_fd_pr__cap_mim_m3_1
+ l=19.85 w=9.85
X2 pb b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 VOUT PA A VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
Cw0 PA A 0.01p
Cw1 PA VSS 5.67fF
Cw2 PA untied_substrate 2.43e-15
Cw3 A VSS 4.05f
Cw4 a b 8.1f
Cw5 A PB 4.05e-15
Cw6 B PB 5e-14
Cw7 PB VSS 1.95f
Cw8 B VSS 0.9f
Cw9 VOUT VSS 120f
Cw10 PA PA 3f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends stage
