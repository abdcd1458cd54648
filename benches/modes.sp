* modes bench: pump3 stepped between codes, each step from a settled level
* ------------------------------------------------------------------------------
* modes.sp    nine runs, each from its own preset, 23.1 us in all
* ------------------------------------------------------------------------------
* One deck takes about 1100 s of one core at tt on the schematic
* (doc/sizing.rst, section 8).
*
* run 1          11 held to 2.5 us, 01 to 8 us, 00 to 10.5 us, then 11 to
*                12.5 us, run 1 of the long form
* runs 2 to 5    11 to 10 and 11 to 00 after 2 us in code 11, 10 to 01 and
*                10 to 00 after 1.5 us in code 10, each followed for 0.3 us
* runs 6 to 9    the same four steps from VHIGH 0.2 V above the new node,
*                through the guard's release and the new switch's closing,
*                0.6 us each
*
* Short form of architecture section 10. Each step down waits with every
* switch open while the load discharges VHIGH at about 1 V/us. Run 1 keeps
* that wait, since the climb from code 00 depends on the stopped stages'
* history, and a climb from presets read up to 0.07 V high at the cold
* corners (doc/sizing.rst, section 10.4). In runs 2 to 9 the wait is not
* simulated. The first run of a step starts from its old code's node levels
* settled at tt, so the last 0.5 us before the step holds the drift check of
* design review S5. The second starts from the node levels read at tt
* 0.2 us before the release in a run of the whole step (doc/sizing.rst,
* section 10.1): the running stages at their unloaded levels, the stopped
* ones as they sagged. Its new guard starts held.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* codes from the start and after each of three steps
.param first=2.5u  second=8u  third=10.5u  edge=1n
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

.control
set num_threads=1

* run 1, 11 to 01 to 00 to 11 (alterparam takes one parameter a line, and a
* reset drops the save list; no device-internal nodes are saved)
save nointernals
tran 0.1n 12.5u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=2u to=2.5u
meas tran vhigh_01_v avg v(vhigh) from=7.5u to=8u
meas tran vhigh_00_v avg v(vhigh) from=10u to=10.5u
meas tran vhigh_up_v avg v(vhigh) from=12.45u to=12.5u
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh) from=2.5u to=10.5u

* run 2, 11 to 10, one step at 2 us
alterparam first=2u
alterparam second=3u
alterparam third=3u
alterparam one1=0
alterparam one2=0
alterparam one3=0
alterparam two1=1
alterparam two2=1
alterparam two3=1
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
tran 0.1n 2.3u 0 0.5n
write modes3.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 4, 10 to 01, from code 10 settled at tt
alterparam first=1.5u
alterparam one0=0
alterparam one1=1
alterparam one2=1
alterparam one3=1
alterparam top=4.81
alterparam n1=3.31
alterparam n2=4.82
alterparam n3=4.80
alterparam b1=3.32
alterparam a2=3.31
alterparam b2=4.83
alterparam b3=4.80
alterparam q3=0
alterparam q4=1.8
reset
save nointernals
tran 0.1n 1.8u 0 0.5n
write modes4.raw
meas tran vhigh_10_v avg v(vhigh) from=1u to=1.5u

* run 5, 10 to 00
alterparam one1=0
alterparam one2=0
alterparam one3=0
reset
save nointernals
tran 0.1n 1.8u 0 0.5n
write modes5.raw
meas tran vhigh_10_v avg v(vhigh) from=1u to=1.5u

* run 6, release into 10 after 11, no step within the run
alterparam two1=1
alterparam two2=1
alterparam two3=1
alterparam top=5.24
alterparam n1=3.45
alterparam n2=5.04
alterparam n3=4.79
alterparam b1=3.45
alterparam a2=3.45
alterparam b2=5.04
alterparam a3=4.92
alterparam b3=4.57
alterparam q3=1.8
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes6.raw
meas tran release_s when v(xdut.xs2.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs2.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 7, release into 00 after 11
alterparam two0=0
alterparam two1=0
alterparam two2=0
alterparam two3=0
alterparam top=2.00
alterparam n1=2.40
alterparam n2=2.65
alterparam n3=2.65
alterparam a1=2.40
alterparam b1=1.80
alterparam a2=3.22
alterparam b2=2.40
alterparam a3=3.60
alterparam b3=2.68
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes7.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 8, release into 01 after 10
alterparam one0=1
alterparam one1=1
alterparam one2=1
alterparam one3=1
alterparam top=3.77
alterparam n1=3.57
alterparam n2=3.96
alterparam n3=3.90
alterparam a1=1.80
alterparam b1=3.57
alterparam a2=3.81
alterparam b2=3.13
alterparam a3=4.61
alterparam b3=4.61
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes8.raw
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 9, release into 00 after 10
alterparam one0=0
alterparam one1=0
alterparam one2=0
alterparam one3=0
alterparam top=2.00
alterparam n1=2.43
alterparam n2=2.89
alterparam n3=2.29
alterparam a1=2.43
alterparam b1=1.80
alterparam a2=3.26
alterparam b2=2.43
alterparam a3=3.67
alterparam b3=3.72
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes9.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)
.endc
.end
