* stage bench: one latch stage of pump3 on ideal phases
* ------------------------------------------------------------------------------
* stage.sp    NOUT from 3.1 V, window 3 to 4 us
* ------------------------------------------------------------------------------
* One run takes about 20 s of one core on the schematic at tt and about
* 34 s on the extracted netlist.
*
* VHIGH sits on NOUT as in code 01, where M2 closes N1 onto VHIGH. The stage's
* own bypass switch is then shorted, so SEL stays low and the switch open.

xdut vin nout p1 p2 en sel lowv nout vlow vcas floor vin 0 stage

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vin     vin    0  {vdd}

* 20 MHz, 1.8 ns dead time at half swing, as the clock generator at tt
vp1     p1     0  pulse(0 {vdd} 11.8n 0.2n 0.2n 23n 50n)
vp2     p2     0  pulse({vdd} 0 10n 0.2n 0.2n 26.6n 50n)

ven     en     0  {vdd}
vsel    sel    0  0
vlowv   lowv   0  0

* rail's operating point at VHIGH 3.3 V, tt
vlow    vlow   0  0.34
vcas    vcas   0  1.80
vfloor  floor  0  1.99

cload   nout   0  100p
iload   nout   0  100u

.option method=gear

* below the settled output
.ic v(nout)=3.1

* A recharged to NIN and B boosted one Vin above it, with phase 2 high at the
* start; an operating point alone leaves both at 2.4 V, and the first edge
* then pulls B 1 V under NIN
.ic v(xdut.a)=1.8   v(xdut.b)=3.6

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 4u 0 0.5n
write stage.raw
meas tran vout_v avg v(nout) from=3u to=4u
.endc
.end
