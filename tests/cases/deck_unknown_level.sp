* a bit level from a parameter that the deck does not set
vbit1   bit1  0  {vdd}
vbit2   bit2  0  {two*vdd}
.control
tran 0.1n 1u
.endc
.end
