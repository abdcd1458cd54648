* presets with no run
.ic v(vhigh)=5.45
.control
op
.endc
.end
