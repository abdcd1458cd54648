* modes bench: pump3 stepped between codes, each step from a settled level
* ------------------------------------------------------------------------------
* modes.sp    three runs from a code 11 preset, 20.5 us in all
* ------------------------------------------------------------------------------
* One deck took about 610 s of one core on the schematic at tt in the bypass
* path's release, eight runs sharing eight cores.
*
* run 1    11 held to 2.5 us, 01 to 6.5 us, 00 to 7.5 us, then 11 to 9.5 us
* run 2    11 held to 2.5 us, then 00 to 3.5 us
* run 3    11 held to 2.5 us, 10 to 6.5 us, then 00 to 7.5 us
*
* After a step down VHIGH falls at about the load's 1 V/us, so codes 01 and
* 10 are held 4 us before the next step.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

.param first=2.5u second=6.5u third=7.5u edge=1n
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
.ic v(xdut.xs3.a)=4.75  v(xdut.xs3.b)=6.2

.control
set num_threads=1

* run 1, no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 9.5u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_01_v avg v(vhigh) from=6u to=6.5u
meas tran vhigh_00_v avg v(vhigh) from=7u to=7.5u
meas tran vhigh_up_v avg v(vhigh) from=9.45u to=9.5u

* run 2 (alterparam takes one parameter a line)
alterparam one1=0
alterparam one3=0
alterparam two3=0
reset
save nointernals
tran 0.1n 3.5u 0 0.5n
write modes2.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_00_v avg v(vhigh) from=3u to=3.5u

* run 3
alterparam two1=1
reset
save nointernals
tran 0.1n 7.5u 0 0.5n
write modes3.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_10_v avg v(vhigh) from=6u to=6.5u
meas tran vhigh_00_v avg v(vhigh) from=7u to=7.5u
.endc
.end
