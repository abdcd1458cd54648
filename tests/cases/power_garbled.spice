* power_garbled.spice    a capacitor value that is no number, hand-made
Cw0 na 0 10f
Cw1 na nb 5..f
Cw2 nb vss 20f
