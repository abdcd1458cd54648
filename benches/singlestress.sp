* singlestress bench: pump3 in code 01 above its settled level
* ------------------------------------------------------------------------------
* singlestress.sp    code 01 from 0.24 V above ss_cold's level, 0.5 us
* ------------------------------------------------------------------------------
* One run takes about 13 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* The stress run of the single bench, a bench of its own so that the fault
* that reads single does not repeat it. VHIGH starts at least 0.2 V above the
* highest settled level of the five corners, so stress is read at a level
* that no corner settles at.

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
.param top=3.55

.ic v(vhigh)={top}      v(xdut.n1)={top}
.ic v(xdut.xs1.a)={vdd} v(xdut.xs1.b)={top}

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)={vdd}  v(xdut.xs3.e_x)={vdd}

.control
set num_threads=1

* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 0.5u 0 0.5n
write stress.raw
.endc
.end
