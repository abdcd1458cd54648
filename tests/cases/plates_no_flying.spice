* cfly, hand-made in the form Magic extracts
.subckt cfly TOP BOT
X0 TOP VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw0 BOT TOP 10f
Cw1 BOT untied_substrate 2f
Cw2 TOP untied_substrate 4f
.ends cfly
