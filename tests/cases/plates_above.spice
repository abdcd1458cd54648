* cfly, hand-made in the form Magic extracts
.subckt cfly TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=9.35 w=9.85
Cw0 BOT TOP 10f
Cw1 BOT untied_substrate 1.502f
Cw2 BOT VSS 0.5f
Cw3 TOP untied_substrate 4.002f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cfly
