* modes bench: pump3 stepped between codes, each step from its own preset
* ------------------------------------------------------------------------------
* modes.sp    five runs, each from a settled level, 14.6 us in all
* ------------------------------------------------------------------------------
* RUNTIME
*
* run 1    11 held 2 us, then 01 for 0.3 us
* run 2    11 held 2 us, then 10 for 0.3 us
* run 3    11 held 2 us, then 00 for 1 us
* run 4    10 held 1.5 us, then 00 for 1 us
* run 5    01 held 1.5 us, 00 for 1 us, then 11 for 2 us
*
* Short form of architecture section 10. Each run starts from the node
* levels of its first code, settled at tt in the long form
* (benches/long/modes.sp), so the last 0.5 us before each step down holds
* the drift check of design review S5. The stress and the current into VIN
* of a step peak within 0.1 us of it. A step into 00 is followed for 1 us,
* where the long form reads that code's level.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* codes before the first step, after it and after the second step
.param hold=2u  climb=1u  edge=1n
.param one0=1  one1=1  one2=1
.param two0=1  two1=0  two2=0

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {one0*vdd} {hold} {one0*vdd} {hold+edge} {one1*vdd}
+                  {hold+climb} {one1*vdd} {hold+climb+edge} {one2*vdd})
vbit2   bit2  0  pwl(0 {two0*vdd} {hold} {two0*vdd} {hold+edge} {two1*vdd}
+                  {hold+climb} {two1*vdd} {hold+climb+edge} {two2*vdd})
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* code 11 settled, phase 2 high at the start
.param top=6.30  n1=3.30  n2=4.81  n3=6.30
.param a1=1.80   b1=3.31  a2=3.30  b2=4.81  a3=4.80  b3=6.30

.ic v(vhigh)={top}    v(xdut.n1)={n1}    v(xdut.n2)={n2}    v(xdut.n3)={n3}
.ic v(xdut.xs1.a)={a1} v(xdut.xs1.b)={b1}
.ic v(xdut.xs2.a)={a2} v(xdut.xs2.b)={b2}
.ic v(xdut.xs3.a)={a3} v(xdut.xs3.b)={b3}

.control
set num_threads=1

* run 1, 11 to 01, no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 2, 11 to 10 (alterparam takes one parameter a line, and a reset drops
* the save list)
alterparam one1=0
alterparam two1=1
alterparam one2=0
alterparam two2=1
reset
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes2.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 3, 11 to 00
alterparam two1=0
alterparam two2=0
reset
save nointernals
tran 0.1n 3u 0 0.5n
write modes3.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u
meas tran vhigh_00_v avg v(vhigh) from=2.5u to=3u

* run 4, 10 to 00, from code 10 settled
alterparam hold=1.5u
alterparam one0=0
alterparam top=4.81
alterparam n1=3.31
alterparam n2=4.82
alterparam n3=4.80
alterparam a1=1.80
alterparam b1=3.32
alterparam a2=3.31
alterparam b2=4.83
alterparam a3=4.80
alterparam b3=4.80
reset
save nointernals
tran 0.1n 2.5u 0 0.5n
write modes4.raw
meas tran vhigh_10_v avg v(vhigh) from=1u to=1.5u
meas tran vhigh_00_v avg v(vhigh) from=2u to=2.5u

* run 5, 01 to 00 and back to 11, from code 01 settled; the stopped stages
* 2 and 3 hold their nodes above VHIGH
alterparam one0=1
alterparam two0=0
alterparam one2=1
alterparam two2=1
alterparam top=3.30
alterparam n1=3.30
alterparam n2=3.94
alterparam n3=4.04
alterparam a1=1.80
alterparam b1=3.32
alterparam a2=3.89
alterparam b2=3.28
alterparam a3=4.68
alterparam b3=3.95
reset
save nointernals
tran 0.1n 4.5u 0 0.5n
write modes5.raw
meas tran vhigh_01_v avg v(vhigh) from=1u to=1.5u
meas tran vhigh_00_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_up_v avg v(vhigh) from=4.45u to=4.5u
.endc
.end
