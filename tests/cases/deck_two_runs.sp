* two runs with presets changed between them
.param top=5.45  n1=3.017
.ic v(vhigh)={top}      v(xdut.n1)={n1}
.ic v(xdut.xs1.a)={vdd}
.control
tran 0.1n 1u
alterparam top=6.65
alterparam n1=3.417
reset
tran 0.1n 1u
.endc
.end
