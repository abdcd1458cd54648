* stacked unit, hand-made in the form Magic extracts
.subckt unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 BOT TOP sky130_fd_pr__cap_mim_m3_2 l=4.85 w=9.85
Cw0 BOT TOP 0.01p
Cw1 BOT VSS 3f
Cw2 TOP VSS 0.6f
.ends unit
