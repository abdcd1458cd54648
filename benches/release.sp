* release bench: pump3 guards releasing after each step down
* ------------------------------------------------------------------------------
* release.sp    five runs from just above a new node, 3.2 us in all
* ------------------------------------------------------------------------------
* The five runs take about 72 s at tt on the schematic, as one of eight
* jobs side by side in a sign-off run (doc/sizing.rst, section 8).
*
* run 1    into 10 after 11
* run 2    into 00 after 11
* run 3    into 01 after 10
* run 4    into 00 after 10
* run 5    into 01 after 11
*
* Each run holds its new code from VHIGH about 0.2 V above the new node,
* through the guard's release and the new switch's closing. Its presets are
* the node levels read at tt in a run of the whole step where VHIGH is about
* 0.2 V above the new node (doc/sizing.rst, section 10.1): the running
* stages at their unloaded levels, the stopped ones as they sagged. The new
* switch's guard starts held.

xdut vin 0 clk bit1 bit2 vhigh pump3

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* new code, held through the run
.param one=0  two=1

vin     vin   0  {vdd}
vclk    clk   0  pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1  0  {one*vdd}
vbit2   bit2  0  {two*vdd}
cload   vhigh 0  100p
iload   vhigh 0  100u

.option method=gear

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* 0.2 us before M3's release after code 11, at tt
.param top=5.24  n1=3.45  n2=5.04  n3=4.79
.param a1=1.80   b1=3.45  a2=3.45  b2=5.04  a3=4.92  b3=4.57

* release latch of each guard, at VIN while held
.param q1=1.8  q2=1.8  q3=1.8  q4=1.8

* enable latch of each stage, at VIN where the new code holds it disabled
.param e1=0  e2=0  e3=1.8

.ic v(vhigh)={top}     v(xdut.n1)={n1}    v(xdut.n2)={n2}    v(xdut.n3)={n3}
.ic v(xdut.xs1.a)={a1} v(xdut.xs1.b)={b1}
.ic v(xdut.xs2.a)={a2} v(xdut.xs2.b)={b2}
.ic v(xdut.xs3.a)={a3} v(xdut.xs3.b)={b3}
.ic v(xdut.xb1gd.qb)={q1}      v(xdut.xs1.xbgd.qb)={q2}
.ic v(xdut.xs2.xbgd.qb)={q3}   v(xdut.xs3.xbgd.qb)={q4}
.ic v(xdut.xs1.e_x)={e1}       v(xdut.xs2.e_x)={e2}       v(xdut.xs3.e_x)={e3}

.control
set num_threads=1

* run 1, into 10 after 11 (alterparam takes one parameter a line, and a
* reset drops the save list; no device-internal nodes are saved)
save nointernals
tran 0.1n 0.6u 0 0.5n
write release1.raw
meas tran release_s when v(xdut.xs2.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs2.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 2, into 00 after 11
alterparam two=0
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
alterparam e1=1.8
alterparam e2=1.8
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write release2.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 3, into 01 after 10
alterparam one=1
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
alterparam e1=0
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write release3.raw
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 4, into 00 after 10
alterparam one=0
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
alterparam e1=1.8
reset
save nointernals
tran 0.1n 0.6u 0 0.5n
write release4.raw
meas tran release_s when v(xdut.b1go)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.b1go)=0.9 rise=1
meas tran least_v min v(vhigh)

* run 5, into 01 after 11, 0.8 us since this guard releases about 0.55 us
* after VHIGH passes 0.2 V above N1
alterparam one=1
alterparam top=3.77
alterparam n1=3.57
alterparam n2=3.94
alterparam n3=4.64
alterparam a1=1.80
alterparam b1=3.57
alterparam a2=3.92
alterparam b2=3.28
alterparam a3=4.82
alterparam b3=3.94
alterparam e1=0
reset
save nointernals
tran 0.1n 0.8u 0 0.5n
write release5.raw
meas tran release_s when v(xdut.xs1.bgo)=0.9 rise=1
meas tran close_v find v(vhigh) when v(xdut.xs1.bgo)=0.9 rise=1
meas tran least_v min v(vhigh)
.endc
.end
