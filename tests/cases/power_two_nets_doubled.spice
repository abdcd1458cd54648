* power_two_nets_doubled.spice    power_two_nets.spice with every capacitor doubled, hand-made
Cw0 na 0 20f
Cw1 na nb 10f
Cw2 nb vss 40f
Cw3 NB nb 14f
