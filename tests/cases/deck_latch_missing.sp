* code 00 with no preset for stage 3's latch
vbit1   bit1  0  0
vbit2   bit2  0  0
.ic v(xdut.xs1.e_x)=1.8  v(xdut.xs2.e_x)=1.8
.control
tran 0.1n 1u
.endc
.end
