* modes bench: pump3 stepped between codes, each step from a settled level
* ------------------------------------------------------------------------------
* modes.sp    four runs, each from its own preset, 17.3 us in all
* ------------------------------------------------------------------------------
* One deck takes about 754 s of one core at tt on the schematic
* (doc/sizing.rst, section 8).
*
* run 1    11 held to 2.5 us, 01 to 6.5 us, 00 to 7.5 us, then 11 to 9.5 us
* run 2    11 held 2 us, then 10 for 0.3 us
* run 3    11 held 2 us, then 00 for 1 us
* run 4    10 held 1.5 us, then 00 for 1 us
*
* Short form of architecture section 10. Run 1 is run 1 of the long form
* (benches/long/modes.sp), since the climb from code 00 depends on the
* stopped stages' history, and a climb from presets read up to 0.07 V high
* at the cold corners. Runs 2 to 4 start from the node levels of their first
* code settled at tt, so the last 0.5 us before each step down holds the
* drift check of design review S5. The stress and the current into VIN of a
* step peak within 0.1 us of it, and a step into 00 is followed for 1 us,
* where the long form reads that code's level.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* codes from the start and after each of three steps
.param first=2.5u  second=6.5u  third=7.5u  edge=1n
.param one0=1  one1=1  one2=0  one3=1
.param two0=1  two1=0  two2=0  two3=1

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {one0*vdd} {first} {one0*vdd} {first+edge} {one1*vdd} {second} {one1*vdd}
+                  {second+edge} {one2*vdd} {third} {one2*vdd} {third+edge} {one3*vdd})
vbit2   bit2  0  pwl(0 {two0*vdd} {first} {two0*vdd} {first+edge} {two1*vdd} {second} {two1*vdd}
+                  {second+edge} {two2*vdd} {third} {two2*vdd} {third+edge} {two3*vdd})
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* code 11 close to its settled level, phase 2 high at the start
.param top=6.20  n1=3.30  n2=4.75  n3=6.20
.param a1=1.80   b1=3.30  a2=3.30  b2=4.75  a3=4.75  b3=6.20

.ic v(vhigh)={top}     v(xdut.n1)={n1}    v(xdut.n2)={n2}    v(xdut.n3)={n3}
.ic v(xdut.xs1.a)={a1} v(xdut.xs1.b)={b1}
.ic v(xdut.xs2.a)={a2} v(xdut.xs2.b)={b2}
.ic v(xdut.xs3.a)={a3} v(xdut.xs3.b)={b3}

.control
set num_threads=1

* run 1, 11 to 01 to 00 to 11, no device-internal nodes (#body, #dbody,
* #sbody)
save nointernals
tran 0.1n 9.5u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_01_v avg v(vhigh) from=6u to=6.5u
meas tran vhigh_00_v avg v(vhigh) from=7u to=7.5u
meas tran vhigh_up_v avg v(vhigh) from=9.45u to=9.5u

* run 2, 11 to 10 from code 11 settled at tt (alterparam takes one parameter
* a line, and a reset drops the save list)
alterparam first=2u
alterparam second=3u
alterparam third=3u
alterparam one1=0
alterparam one2=0
alterparam one3=0
alterparam two1=1
alterparam two2=1
alterparam two3=1
alterparam top=6.30
alterparam n1=3.30
alterparam n2=4.81
alterparam n3=6.30
alterparam b1=3.31
alterparam b2=4.81
alterparam a3=4.80
alterparam b3=6.30
reset
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes2.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 3, 11 to 00
alterparam two1=0
alterparam two2=0
alterparam two3=0
reset
save nointernals
tran 0.1n 3u 0 0.5n
write modes3.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u
meas tran vhigh_00_v avg v(vhigh) from=2.5u to=3u

* run 4, 10 to 00 from code 10 settled at tt
alterparam first=1.5u
alterparam one0=0
alterparam top=4.81
alterparam n1=3.31
alterparam n2=4.82
alterparam n3=4.80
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
.endc
.end
