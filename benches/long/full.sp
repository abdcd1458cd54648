* full bench: pump3 in code 11 at row 1 conditions
* ------------------------------------------------------------------------------
* full.sp    code 11, VHIGH from 4.5 V, window 3 to 4 us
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
vbit2   bit2  0  {vdd}
cload   vhigh 0  100p
iload   vhigh 0  100u

* trapezoidal steps ring on the floating middle node of a series stack
.option method=gear

* below any output that meets row 3, so a slow copy reads low
.ic v(vhigh)=4.5       v(xdut.n3)=4.5

* inner nodes one Vin apart under 4.5 V, with phase 2 high at the start
* (B boosted, A recharged); an operating point alone leaves A equal to B and
* the first edges then swing the floating plates past the supplies
.ic v(xdut.n1)=2.7      v(xdut.n2)=3.6
.ic v(xdut.xs1.a)=1.8   v(xdut.xs1.b)=2.7
.ic v(xdut.xs2.a)=2.7   v(xdut.xs2.b)=3.6
.ic v(xdut.xs3.a)=3.6   v(xdut.xs3.b)=4.5

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)=0  v(xdut.xs3.e_x)=0

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 4u 0 0.5n
write full.raw
meas tran vout_v avg v(vhigh) from=3u to=4u
.endc
.end
