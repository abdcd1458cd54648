* startup01 bench: pump3 in code 01 from 0 V
* ------------------------------------------------------------------------------
* startup01.sp    every node at 0 V, VIN ramped in 100 ns, 4 us
* ------------------------------------------------------------------------------
* One run takes about 85 s at tt on the schematic, as one of eight jobs
* side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Stages 2 and 3 stay disabled, stage 2's plates under N1 and stage 3's
* under N2, which no stage lifts. VHIGH has settled within about 20 mV by
* 3 us at every corner, and vhigh_end_v reads the last microsecond.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vin     vin   0  pwl(0 0 100n {vdd})
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 0 100n {vdd})
vbit2   bit2  0  0
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 4u 0 0.5n
write startup.raw
.endc
.end
