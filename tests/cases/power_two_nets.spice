* power_two_nets.spice    two switching nets with known capacitance, hand-made
Cw0 na 0 10f
Cw1 na nb 5f
Cw2 nb vss 20f
* both ends on nb, so no voltage across it
Cw3 NB nb 7f
