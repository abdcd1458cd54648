* step_11_00 bench: pump3 stepped from code 11 to code 00
* ------------------------------------------------------------------------------
* step_11_00.sp    the step where S1, S6, T3 and T4 showed, 2.3 us
* ------------------------------------------------------------------------------
* One run takes about 51 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Code 11 from its level settled at tt, held 2 us so that the last 0.5 us
* before the step holds the drift check of design review S5, then followed
* for 0.3 us while M4 opens and every stage stops. The wait for the load's
* discharge and M1's closing are the release bench's.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

.param first=2u  edge=1n

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {vdd} {first} {vdd} {first+edge} 0)
vbit2   bit2  0  pwl(0 {vdd} {first} {vdd} {first+edge} 0)
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* code 11 settled at tt, phase 2 high at the start
.param top=6.30  n1=3.30  n2=4.81  n3=6.30
.param a1=1.80   b1=3.31  a2=3.30  b2=4.81  a3=4.80  b3=6.30

* release latch of each guard, at VIN while held; the closed switch's is released
.param q1=1.8  q2=1.8  q3=1.8  q4=0

.ic v(vhigh)={top}     v(xdut.n1)={n1}    v(xdut.n2)={n2}    v(xdut.n3)={n3}
.ic v(xdut.xs1.a)={a1} v(xdut.xs1.b)={b1}
.ic v(xdut.xs2.a)={a2} v(xdut.xs2.b)={b2}
.ic v(xdut.xs3.a)={a3} v(xdut.xs3.b)={b3}
.ic v(xdut.xb1gd.qb)={q1}      v(xdut.xs1.xbgd.qb)={q2}
.ic v(xdut.xs2.xbgd.qb)={q3}   v(xdut.xs3.xbgd.qb)={q4}

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)=0  v(xdut.xs3.e_x)=0

.control
set num_threads=1

* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 2.3u 0 0.5n
write step.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u
.endc
.end
