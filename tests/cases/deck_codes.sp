* bits stepped from 11 to 10 to 00, then held at 01 in a second run
.param one=1  two=1  low=0  first=1u  second=2u
vbit1   bit1  0  pwl(0 {one*vdd} {first} {one*vdd} {first+1n} {low*vdd})
vbit2   bit2  0  pwl(0 {two*vdd} {second} {two*vdd} {second+1n} 0)
.control
tran 0.1n 3u
alterparam low=1
alterparam two=0
reset
tran 0.1n 1u
.endc
.end
