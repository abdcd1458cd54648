* code 01 with stage 2's latch enabled, then code 11 with stages 2 and 3 held disabled
.param one=1  two=0  e2=0
vbit1   bit1  0  {one*vdd}
vbit2   bit2  0  {two*vdd}
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)={e2}  v(xdut.xs3.e_x)=1.8
.control
tran 0.1n 1u
alterparam two=1
alterparam e2=1.8
reset
tran 0.1n 1u
.endc
.end
