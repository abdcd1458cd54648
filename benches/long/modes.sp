* modes bench: pump3 stepped between codes, each step from a settled level
* ------------------------------------------------------------------------------
* modes.sp    four runs from a code 11 preset, 40.5 us in all
* ------------------------------------------------------------------------------
* Long form of benches/modes.sp, for make corners. One deck takes about
* 60 min of one core at tt on the schematic with the step-down guards.
*
* run 1    11 held to 2.5 us, 01 to 8 us, 00 to 10.5 us, then 11 to 12.5 us
* run 2    11 held to 2.5 us, 10 to 6.5 us, then 01 to 9 us
* run 3    11 held to 2.5 us, 10 to 6.5 us, then 00 to 11 us
* run 4    11 held to 2.5 us, then 00 to 8 us
*
* After a step down every switch stays open until the load has discharged
* VHIGH to the new node at about 1 V/us, so each code is held long enough
* for that and for the drift check before the next step.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

.param first=2.5u second=8u third=10.5u edge=1n
.param one0=1 one1=1 one2=0 one3=1
.param two0=1 two1=0 two2=0 two3=1

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {one0*vdd} {first} {one0*vdd} {first+edge} {one1*vdd} {second} {one1*vdd}
+                  {second+edge} {one2*vdd} {third} {one2*vdd} {third+edge} {one3*vdd})
vbit2   bit2  0  pwl(0 {two0*vdd} {first} {two0*vdd} {first+edge} {two1*vdd} {second} {two1*vdd}
+                  {second+edge} {two2*vdd} {third} {two2*vdd} {third+edge} {two3*vdd})
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* code 11 close to its settled level, phase 2 high at the start
.ic v(vhigh)=6.2        v(xdut.n3)=6.2
.ic v(xdut.n1)=3.3      v(xdut.n2)=4.75
.ic v(xdut.xs1.a)=1.8   v(xdut.xs1.b)=3.3
.ic v(xdut.xs2.a)=3.3   v(xdut.xs2.b)=4.75

* enable latch of each stage, at VIN where its code holds it disabled
.ic v(xdut.xs1.e_x)=0  v(xdut.xs2.e_x)=0  v(xdut.xs3.e_x)=0

.control
set num_threads=1

* run 1, 11 to 01 to 00 to 11 (no device-internal nodes are saved, and a
* reset drops the save list)
save nointernals
tran 0.1n 12.5u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_01_v avg v(vhigh) from=7.5u to=8u
meas tran vhigh_00_v avg v(vhigh) from=10u to=10.5u
meas tran vhigh_up_v avg v(vhigh) from=12.45u to=12.5u

* run 2, 11 to 10 to 01
alterparam second=6.5u
alterparam third=9u
alterparam one1=0
alterparam two1=1
alterparam one2=1
alterparam two2=0
alterparam one3=1
alterparam two3=0
reset
save nointernals
tran 0.1n 9u 0 0.5n
write modes2.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_10_v avg v(vhigh) from=6u to=6.5u
meas tran vhigh_01_v avg v(vhigh) from=8.5u to=9u

* run 3, 11 to 10 to 00
alterparam third=11u
alterparam one2=0
alterparam one3=0
reset
save nointernals
tran 0.1n 11u 0 0.5n
write modes3.raw
meas tran vhigh_10_v avg v(vhigh) from=6u to=6.5u
meas tran vhigh_00_v avg v(vhigh) from=10.5u to=11u

* run 4, 11 to 00
alterparam second=8u
alterparam two1=0
alterparam two2=0
alterparam two3=0
reset
save nointernals
tran 0.1n 8u 0 0.5n
write modes4.raw
meas tran vhigh_00_v avg v(vhigh) from=7.5u to=8u
.endc
.end
