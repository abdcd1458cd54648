* breakdown study: where the input power of pump3 goes
* ------------------------------------------------------------------------------
* breakdown.sp    pump3's parts on supplies of their own, code 11
* ------------------------------------------------------------------------------
* The top level of pump3 is repeated here with one VIN source a part, so that
* the input power splits into the charge path, each stage's plate drivers and
* shifter logic, the clock generator, the decoder, the rail and M1's shifter.
* Run by make breakdown, not by sign-off.

.include header.spice
.include pump3.spice

xclock  clk   ph1 ph2 vclock 0 noc
xdecode bit1  bit2 en1 en2 en3 s1 s2 s3 s4 vdecode 0 decoder
xrail   vhigh vlow vcas floor lowv vrail 0 rail
xb1sh   s1    lowv b1g b1gb vhigh vlow vcas floor vshift 0 shifter
xmb1    vhigh b1g vpump b1w sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=8 mult=8
+       ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1w1  b1w vhigh vpump b1w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1 mult=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1w2  b1w vpump vhigh b1w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 m=1 mult=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1     vpump n1 ph1 ph2 en1 s2 lowv vhigh vlow vcas floor vdrive1 0 stage
xs2     n1    n2 ph1 ph2 en2 s3 lowv vhigh vlow vcas floor vdrive2 0 stage
xs3     n2    n3 ph1 ph2 en3 s4 lowv vhigh vlow vcas floor vdrive3 0 stage

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vpump   vpump   0  1.8
vdrive1 vdrive1 0  1.8
vdrive2 vdrive2 0  1.8
vdrive3 vdrive3 0  1.8
vclock  vclock  0  1.8
vdecode vdecode 0  1.8
vrail   vrail   0  1.8
vshift  vshift  0  1.8
vclk    clk     0  pulse(0 1.8 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1    0  1.8
vbit2   bit2    0  1.8
cload   vhigh   0  100p
iload   vhigh   0  100u

* trapezoidal steps ring on the floating middle node of a series stack
.option method=gear

.ic v(vhigh)=4.5 v(n3)=4.5

.control
set num_threads=1
* no device-internal nodes (#body, #dbody, #sbody)
save nointernals
tran 0.1n 4u 0 0.5n
write breakdown.raw
meas tran vout_v avg v(vhigh) from=3u to=4u
meas tran n1_v avg v(n1) from=3u to=4u
meas tran n2_v avg v(n2) from=3u to=4u
.endc
.end
