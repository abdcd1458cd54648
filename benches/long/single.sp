* single bench: pump3 in code 01 at row 2 conditions
* ------------------------------------------------------------------------------
* single.sp    code 01, VHIGH from 2.8 V, window 3 to 4 us
* ------------------------------------------------------------------------------
* One run took about 175 s of one core on the schematic at tt in the bypass
* path's release, eight runs sharing eight cores.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  {vdd}
vbit2   bit2  0  0
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* below any output that meets row 2, with M2 closed onto N1
.ic v(vhigh)=2.8        v(xdut.n1)=2.8
.ic v(xdut.xs1.a)=1.8   v(xdut.xs1.b)=2.8

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)=1.8  v(xdut.xs3.e_x)=1.8

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 4u 0 0.5n
write single.raw
meas tran vout_v avg v(vhigh) from=3u to=4u
.endc
.end
