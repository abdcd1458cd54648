* startup00 bench: pump3 in code 00 from 0 V
* ------------------------------------------------------------------------------
* startup00.sp    every node at 0 V, VIN ramped in 100 ns, 2 us
* ------------------------------------------------------------------------------
* One run takes about 45 s at tt on the schematic, as one of eight jobs
* side by side in a sign-off run (doc/sizing.rst, section 8).
*
* No stage runs and M1 holds VHIGH at VIN, so the bench reads the stress of
* the bypass path, the shifters and the guards while VIN comes up.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vin     vin   0  pwl(0 0 100n {vdd})
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  0
vbit2   bit2  0  0
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 2u 0 0.5n
write startup.raw
.endc
.end
