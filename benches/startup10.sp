* startup10 bench: pump3 in code 10 from 0 V
* ------------------------------------------------------------------------------
* startup10.sp    every node at 0 V, VIN ramped in 100 ns, 6 us
* ------------------------------------------------------------------------------
* One run takes about 130 s at tt on the schematic, as one of eight jobs
* side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Stage 3 stays disabled while N2 climbs to code 10's level, so this bench
* holds the clamps that keep its top plates a threshold under N2
* (doc/design_review.rst, V5). VHIGH has settled within about 25 mV by 5 us
* at every corner, and vhigh_end_v reads the last microsecond.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vin     vin   0  pwl(0 0 100n {vdd})
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  0
vbit2   bit2  0  pwl(0 0 100n {vdd})
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 6u 0 0.5n
write startup.raw
.endc
.end
