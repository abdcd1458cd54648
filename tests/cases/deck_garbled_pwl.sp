* a pwl with a time and no level
vbit1   bit1  0  pwl(0 {vdd} 1u)
vbit2   bit2  0  {vdd}
.control
tran 0.1n 1u
.endc
.end
