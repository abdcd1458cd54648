* cfly schematic
.subckt cfly TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=35.205 l=35.205 m=4 mult=4
.ends cfly
