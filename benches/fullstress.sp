* fullstress bench: pump3 in code 11 above its settled level
* ------------------------------------------------------------------------------
* fullstress.sp    code 11 from 0.25 V above ss_cold's level, 0.5 us
* ------------------------------------------------------------------------------
* One run takes about 18 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* The stress run of the full bench, a bench of its own so that the mismatch
* samples and the faults that read full do not repeat it. VHIGH starts at
* least 0.2 V above the highest settled level of the five corners, so stress
* is read at a level that no corner settles at.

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
* start (B boosted, A recharged)
.param top=6.65  n1=3.417  n2=5.033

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
tran 0.1n 0.5u 0 0.5n
write stress.raw
.endc
.end
