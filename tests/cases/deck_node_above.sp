* inner node preset above the output
.param top=3.05
.ic v(vhigh)={top}  v(xdut.n1)=3.2
.control
tran 0.1n 1u
.endc
.end
