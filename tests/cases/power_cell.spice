* power_cell.spice    one cell with an inner net and a flying capacitor, hand-made
.subckt cell A B VSS
X0 A MID sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
Cw0 A VSS 10f
Cw1 MID B 5f
Cw2 MID VSS 20f
Cw3 MID A 1f
.ends cell
