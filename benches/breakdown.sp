* breakdown study: where the input power of pump3 goes
* ------------------------------------------------------------------------------
* breakdown.sp    pump3's parts on supplies of their own, code 11
* ------------------------------------------------------------------------------
* The top level of pump3 is repeated here with one VIN source a part, so that
* the input power splits into the charge path, each stage's plate drivers, the
* clock generator and the decoder. Run by make breakdown, not by sign-off.

.include header.spice
.include pump3.spice

xclock  clk  ph1 ph2 vclock 0 noc
xdecode bit1 bit2 en1 en2 en3 vdecode 0 decoder
xs1     vpump n1    ph1 ph2 en1 vdrive1 0 stage
xs2     n1    n2    ph1 ph2 en2 vdrive2 0 stage
xs3     n2    vhigh ph1 ph2 en3 vdrive3 0 stage

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vpump   vpump   0  1.8
vdrive1 vdrive1 0  1.8
vdrive2 vdrive2 0  1.8
vdrive3 vdrive3 0  1.8
vclock  vclock  0  1.8
vdecode vdecode 0  1.8
vclk    clk     0  pulse(0 1.8 0 0.2n 0.2n 24.8n 50n)
vbit1   bit1    0  1.8
vbit2   bit2    0  1.8
cload   vhigh   0  100p
iload   vhigh   0  100u

* trapezoidal steps ring on the floating middle node of a series stack
.option method=gear

.ic v(vhigh)=4.5

.control
set num_threads=1
tran 0.1n 4u 0 0.5n
write breakdown.raw
meas tran vout_v avg v(vhigh) from=3u to=4u
meas tran n1_v avg v(n1) from=3u to=4u
meas tran n2_v avg v(n2) from=3u to=4u
.endc
.end
