* lowv bench: VLOW rail and LOWV detector of pump3
* ------------------------------------------------------------------------------
* lowv.sp    VHIGH ramped from 1.5 to 7 V in 44 us, the rest of pump3 idle
* ------------------------------------------------------------------------------
* One run takes about 20 s of one core at tt (doc/sizing.rst, section 8).
*
* Sign-off judges benches that instantiate a cell, so the rail is swept inside
* pump3 with the clock stopped and code 00. M1 then ties VHIGH to VIN, which
* the swept source carries and the rail does not see. A DC sweep of the whole
* block falls back on gmin stepping at every point under the kit's ngspice
* settings, so VHIGH is ramped at 0.125 V/us instead, slow against the rail.

xdut vin 0 clk bit1 bit2 vhigh pump3

vin     vin    0  {vdd}
vclk    clk    0  0
vbit1   bit1   0  0
vbit2   bit2   0  0
vhigh   vhigh  0  pwl(0 1.5 44u 7)
vhalf   half   0  {vdd/2}

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 10n 44u 0 20n
meas tran lowv_trip_v find v(vhigh) when v(xdut.lowv)=v(half) fall=1
meas tran vlow_at_62_v find v(xdut.vlow) when v(vhigh)=6.2 rise=1
meas tran vcas_at_62_v find v(xdut.vcas) when v(vhigh)=6.2 rise=1
meas tran floor_at_62_v find v(xdut.floor) when v(vhigh)=6.2 rise=1
meas tran vlow_at_34_v find v(xdut.vlow) when v(vhigh)=3.4 rise=1
.endc
.end
