* preset that is not a number
.ic v(vhigh)=5.4.5
.control
tran 0.1n 1u
.endc
.end
