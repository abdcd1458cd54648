* one bit source only
vbit1   bit1  0  {vdd}
.control
tran 0.1n 1u
.endc
.end
