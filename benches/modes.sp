* modes bench: pump3 stepped between codes, each step from a settled level
* ------------------------------------------------------------------------------
* modes.sp    thirteen runs, each from its own preset, 18.4 us in all
* ------------------------------------------------------------------------------
* One deck takes about 900 s of one core at tt on the schematic
* (doc/sizing.rst, section 8).
*
* runs 1 to 6     11 to 01, 11 to 10, 11 to 00, 10 to 01, 10 to 00 and
*                 01 to 00, each after 2 us in code 11 or 1.5 us in code 10
*                 or 01, and followed for 0.3 us
* runs 7 to 12    the same steps from VHIGH 0.2 V above the new node, through
*                 the guard's release and the new switch's closing, 0.6 us
* run 13          00 held 0.5 us, then 11 for 2 us
*
* Short form of architecture section 10. Each step down waits with every
* switch open while the load discharges VHIGH at about 1 V/us, which is not
* simulated. The first run of a step starts from its old code's node levels
* settled at tt, so the last 0.5 us before the step holds the drift check of
* design review S5. The second starts from the node levels that the long
* runs at tt give 0.2 us before the release (doc/sizing.rst, section 10):
* the running stages at their unloaded levels, the stopped ones as they
* sagged. Its new guard starts held. Run 13 starts with N1 to N3 at the
* code 00 output, below the levels that a stop in 00 leaves, so the climb
* reads low rather than high.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* code from the start and after the step
.param first=2u  edge=1n
.param one0=1  two0=1  one1=1  two1=0

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  pwl(0 {one0*vdd} {first} {one0*vdd} {first+edge} {one1*vdd})
vbit2   bit2  0  pwl(0 {two0*vdd} {first} {two0*vdd} {first+edge} {two1*vdd})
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

* run 1, 11 to 01 (alterparam takes one parameter a line, and a reset drops
* the save list; no device-internal nodes are saved)
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes1.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 2, 11 to 10
alterparam one1=0
alterparam two1=1
reset
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes2.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 3, 11 to 00
alterparam two1=0
reset
save nointernals
tran 0.1n 2.3u 0 0.5n
write modes3.raw
meas tran vhigh_11_v avg v(vhigh) from=1.5u to=2u

* run 4, 10 to 01, from code 10 settled at tt
alterparam first=1.5u
alterparam one0=0
alterparam one1=1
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
reset
save nointernals
tran 0.1n 1.8u 0 0.5n
write modes5.raw
meas tran vhigh_10_v avg v(vhigh) from=1u to=1.5u

* run 6, 01 to 00, from code 01 settled at tt after a step from 11
alterparam one0=1
alterparam two0=0
alterparam top=3.31
alterparam n1=3.32
alterparam n2=3.93
alterparam n3=4.09
alterparam b1=3.33
alterparam a2=3.92
alterparam b2=3.29
alterparam a3=4.70
alterparam b3=3.93
alterparam q2=0
alterparam q3=1.8
reset
save nointernals
tran 0.1n 1.8u 0 0.5n
write modes6.raw
meas tran vhigh_01_v avg v(vhigh) from=1u to=1.5u

* run 7, release into 01 after 11, no step within the run
alterparam one1=1
alterparam top=3.77
alterparam n1=3.57
alterparam n2=3.94
alterparam n3=4.50
alterparam b1=3.57
alterparam b2=3.28
alterparam a3=4.79
alterparam b3=3.94
alterparam q2=1.8
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes7.raw
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 8, release into 10 after 11
alterparam one0=0
alterparam two0=1
alterparam one1=0
alterparam two1=1
alterparam top=5.24
alterparam n1=3.45
alterparam n2=5.04
alterparam n3=4.79
alterparam b1=3.45
alterparam a2=3.45
alterparam b2=5.04
alterparam a3=4.92
alterparam b3=4.57
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes8.raw
meas tran release_s when v(xdut.xs2.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs2.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 9, release into 00 after 11
alterparam two0=0
alterparam two1=0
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
write modes9.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 10, release into 01 after 10
alterparam one0=1
alterparam one1=1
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
write modes10.raw
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 11, release into 00 after 10
alterparam one0=0
alterparam one1=0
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
write modes11.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 12, release into 00 after 01
alterparam n1=2.64
alterparam n2=2.85
alterparam n3=2.85
alterparam a1=2.65
alterparam a2=3.45
alterparam b2=2.65
alterparam a3=3.80
alterparam b3=2.88
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write modes12.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 13, 00 to 11, the climb
alterparam first=0.5u
alterparam one1=1
alterparam two1=1
alterparam top=1.76
alterparam n1=1.76
alterparam n2=1.76
alterparam n3=1.76
alterparam a1=1.80
alterparam b1=1.80
alterparam a2=1.76
alterparam b2=1.76
alterparam a3=1.76
alterparam b3=1.76
alterparam q1=0
reset
save nointernals
tran 0.1n 2.5u 0 0.5n
write modes13.raw
meas tran vhigh_00_v avg v(vhigh) from=0.25u to=0.5u
meas tran vhigh_up_v avg v(vhigh) from=2.45u to=2.5u
.endc
.end
