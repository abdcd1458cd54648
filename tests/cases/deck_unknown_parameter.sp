* preset names a parameter that is never set
.param top=5.45
.ic v(vhigh)={top}  v(xdut.n1)={middle}
.control
tran 0.1n 1u
.endc
.end
