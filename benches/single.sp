* single bench: pump3 in code 01 at row 2 conditions
* ------------------------------------------------------------------------------
* single.sp    code 01 from just under row 2, 1.5 us
* ------------------------------------------------------------------------------
* One run takes about 36 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Short form of architecture section 10, as the full bench. The run starts
* 0.05 V under row 2 and reads over 1.0 to 1.5 us, and the singlestress
* bench prints stress again from above the highest settled level. The long
* form is benches/long/single.sp.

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

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* M2 closed onto N1, phase 2 high at the start
.param top=3.05

.ic v(vhigh)={top}      v(xdut.n1)={top}
.ic v(xdut.xs1.a)={vdd} v(xdut.xs1.b)={top}

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)={vdd}  v(xdut.xs3.e_x)={vdd}

.control
set num_threads=1

* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 1.5u 0 0.5n
write single.raw
meas tran vout_v avg v(vhigh) from=1u to=1.5u
.endc
.end
