* full bench: pump3 in code 11 at row 1 conditions
* ------------------------------------------------------------------------------
* full.sp    code 11 from just under row 1, 1.5 us
* ------------------------------------------------------------------------------
* One run takes about 48 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Short form of architecture section 10. The run starts 0.05 V under row 1,
* so a copy that cannot hold the row cannot read past it, and reads over 1.0
* to 1.5 us. Stress read here is low, since VHIGH has not settled, so the
* fullstress bench prints it again from above the highest settled level. The
* long form is benches/long/full.sp.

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

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* stage outputs evenly spaced from VIN to VHIGH, with phase 2 high at the
* start (B boosted, A recharged); an operating point alone leaves A equal to
* B and the first edges then swing the floating plates past the supplies
.param top=5.45  n1=3.017  n2=4.233

.ic v(vhigh)={top}      v(xdut.n3)={top}
.ic v(xdut.n1)={n1}     v(xdut.n2)={n2}
.ic v(xdut.xs1.a)={vdd} v(xdut.xs1.b)={n1}
.ic v(xdut.xs2.a)={n1}  v(xdut.xs2.b)={n2}
.ic v(xdut.xs3.a)={n2}  v(xdut.xs3.b)={top}

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)=0  v(xdut.xs3.e_x)=0

.control
set num_threads=1

* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 1.5u 0 0.5n
write full.raw
meas tran vout_v avg v(vhigh) from=1u to=1.5u
.endc
.end
