* power_schematic.spice    a flying capacitor without wiring capacitance, hand-made
X0 na nb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
