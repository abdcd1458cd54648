* modes bench: pump3 stepped through every code in one chain
* ------------------------------------------------------------------------------
* modes.sp    codes 11, 10, 01, 00 and 11 again, 13.5 us
* ------------------------------------------------------------------------------
* One run takes about 381 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* Each step down waits with every switch open while the load discharges
* VHIGH at about 1 V/us, until the new switch's guard releases. The chain
* keeps those waits, since the climb from code 00 depends on the stopped
* stages' history (doc/sizing.rst, section 10.4). The step 11 to 01, the
* steps into 00 from 11 and from 10, and the release runs are benches of
* their own (step_11_01.sp, step_11_00.sp, step_10_00.sp and release.sp).
* The chain starts from code 11 settled at tt and holds it 2 us, so the last
* 0.5 us before the first step holds the drift check of design review S5.
* Codes 10 and 01 are held 3.5 us each, since a switch closes up to 1.6 us
* after its step and VHIGH then needs about 1.5 us to settle within the
* drift check. Code 01 held 2.5 us drifted 23.3 mV at ss_cold.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* 11 to 10, 10 to 01, 01 to 00 and 00 to 11
.param first=2u  second=5.5u  third=9u  fourth=11.5u  edge=1n

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {vdd} {first} {vdd} {first+edge} 0 {second} 0 {second+edge} {vdd}
+                  {third} {vdd} {third+edge} 0 {fourth} 0 {fourth+edge} {vdd})
vbit2   bit2  0  pwl(0 {vdd} {second} {vdd} {second+edge} 0 {fourth} 0 {fourth+edge} {vdd})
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
tran 0.1n 13.5u 0 0.5n
write modes.raw

* settled levels and the climb
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u
meas tran vhigh_10_v avg v(vhigh) from=5u to=5.5u
meas tran vhigh_01_v avg v(vhigh) from=8.5u to=9u
meas tran vhigh_00_v avg v(vhigh) from=11u to=11.5u
meas tran vhigh_up_v avg v(vhigh) from=13.45u to=13.5u

* each guard's release, and the least VHIGH after each step down
meas tran release_s when v(xdut.xs2.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs2.bgo)=0.9 rise=1
meas tran least_v min v(vhigh) from=2u to=5.5u
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh) from=5.5u to=9u
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh) from=9u to=11.5u
.endc
.end
