* leakage study: one stage's VIN domain with the clock stopped
* ------------------------------------------------------------------------------
* leakage.sp    operating points in phase 1, phase 2 and the dead time
* ------------------------------------------------------------------------------
* Run by make leakage, not by sign-off. Stage 2 of code 11 with its nodes on
* sources, so that VIN feeds only the plate drivers, the enable latch, the
* charge-sharing gate and the bypass path's logic. The current of every thin
* pMOS of the stage is printed in nanoamperes. The nMOS are not listed, since
* a pfet_01v8 leaks hundreds of times more than an nfet_01v8 of its width at
* ff 125 C (doc/sizing.rst, section 12.2).

.include header.spice
.include pump3.spice

xdut nin nout p1 p2 en sel lowv vhigh vlow vcas floor vin 0 stage

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* code 11 settled at tt, the rail's levels from make breakdown
vin     vin    0  1.8
vnin    nin    0  3.28
vnout   nout   0  4.76
vhigh   vhigh  0  6.25
vp1     p1     0  0
vp2     p2     0  0
ven     en     0  1.8
vsel    sel    0  0
vlowv   lowv   0  0
vlow    vlow   0  1.59
vcas    vcas   0  2.97
vfloor  floor  0  4.06

.control
set num_threads=1


* phase1
alter vp1 dc = 1.8
alter vp2 dc = 0
op
let leak_uw = -i(vin) * 1.8e6
echo "phase1_vin_uw = $&leak_uw"
let current = abs(@m.xdut.xmpda.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpda_na = $&current"
let current = abs(@m.xdut.xmpdau2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdau2_na = $&current"
let current = abs(@m.xdut.xmpdau1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdau1_na = $&current"
let current = abs(@m.xdut.xmpdau0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdau0a_na = $&current"
let current = abs(@m.xdut.xmpdau0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdau0b_na = $&current"
let current = abs(@m.xdut.xmpdau0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdau0k_na = $&current"
let current = abs(@m.xdut.xmpdad1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdad1_na = $&current"
let current = abs(@m.xdut.xmpdad0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdad0a_na = $&current"
let current = abs(@m.xdut.xmpdad0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdad0b_na = $&current"
let current = abs(@m.xdut.xmpdb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdb_na = $&current"
let current = abs(@m.xdut.xmpdbu2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbu2_na = $&current"
let current = abs(@m.xdut.xmpdbu1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbu1_na = $&current"
let current = abs(@m.xdut.xmpdbu0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbu0a_na = $&current"
let current = abs(@m.xdut.xmpdbu0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbu0b_na = $&current"
let current = abs(@m.xdut.xmpdbu0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbu0k_na = $&current"
let current = abs(@m.xdut.xmpdbd1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbd1_na = $&current"
let current = abs(@m.xdut.xmpdbd0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbd0a_na = $&current"
let current = abs(@m.xdut.xmpdbd0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpdbd0b_na = $&current"
let current = abs(@m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpe_na = $&current"
let current = abs(@m.xdut.xmpel.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpel_na = $&current"
let current = abs(@m.xdut.xmpec.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpec_na = $&current"
let current = abs(@m.xdut.xmpeia.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpeia_na = $&current"
let current = abs(@m.xdut.xmpeib.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpeib_na = $&current"
let current = abs(@m.xdut.xmpefa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpefa_na = $&current"
let current = abs(@m.xdut.xmpefb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpefb_na = $&current"
let current = abs(@m.xdut.xmpsa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpsa_na = $&current"
let current = abs(@m.xdut.xmpsb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase1_xmpsb_na = $&current"

* phase2
alter vp1 dc = 0
alter vp2 dc = 1.8
op
let leak_uw = -i(vin) * 1.8e6
echo "phase2_vin_uw = $&leak_uw"
let current = abs(@m.xdut.xmpda.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpda_na = $&current"
let current = abs(@m.xdut.xmpdau2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdau2_na = $&current"
let current = abs(@m.xdut.xmpdau1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdau1_na = $&current"
let current = abs(@m.xdut.xmpdau0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdau0a_na = $&current"
let current = abs(@m.xdut.xmpdau0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdau0b_na = $&current"
let current = abs(@m.xdut.xmpdau0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdau0k_na = $&current"
let current = abs(@m.xdut.xmpdad1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdad1_na = $&current"
let current = abs(@m.xdut.xmpdad0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdad0a_na = $&current"
let current = abs(@m.xdut.xmpdad0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdad0b_na = $&current"
let current = abs(@m.xdut.xmpdb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdb_na = $&current"
let current = abs(@m.xdut.xmpdbu2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbu2_na = $&current"
let current = abs(@m.xdut.xmpdbu1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbu1_na = $&current"
let current = abs(@m.xdut.xmpdbu0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbu0a_na = $&current"
let current = abs(@m.xdut.xmpdbu0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbu0b_na = $&current"
let current = abs(@m.xdut.xmpdbu0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbu0k_na = $&current"
let current = abs(@m.xdut.xmpdbd1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbd1_na = $&current"
let current = abs(@m.xdut.xmpdbd0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbd0a_na = $&current"
let current = abs(@m.xdut.xmpdbd0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpdbd0b_na = $&current"
let current = abs(@m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpe_na = $&current"
let current = abs(@m.xdut.xmpel.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpel_na = $&current"
let current = abs(@m.xdut.xmpec.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpec_na = $&current"
let current = abs(@m.xdut.xmpeia.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpeia_na = $&current"
let current = abs(@m.xdut.xmpeib.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpeib_na = $&current"
let current = abs(@m.xdut.xmpefa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpefa_na = $&current"
let current = abs(@m.xdut.xmpefb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpefb_na = $&current"
let current = abs(@m.xdut.xmpsa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpsa_na = $&current"
let current = abs(@m.xdut.xmpsb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "phase2_xmpsb_na = $&current"

* dead
alter vp1 dc = 0
alter vp2 dc = 0
op
let leak_uw = -i(vin) * 1.8e6
echo "dead_vin_uw = $&leak_uw"
let current = abs(@m.xdut.xmpda.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpda_na = $&current"
let current = abs(@m.xdut.xmpdau2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdau2_na = $&current"
let current = abs(@m.xdut.xmpdau1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdau1_na = $&current"
let current = abs(@m.xdut.xmpdau0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdau0a_na = $&current"
let current = abs(@m.xdut.xmpdau0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdau0b_na = $&current"
let current = abs(@m.xdut.xmpdau0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdau0k_na = $&current"
let current = abs(@m.xdut.xmpdad1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdad1_na = $&current"
let current = abs(@m.xdut.xmpdad0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdad0a_na = $&current"
let current = abs(@m.xdut.xmpdad0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdad0b_na = $&current"
let current = abs(@m.xdut.xmpdb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdb_na = $&current"
let current = abs(@m.xdut.xmpdbu2.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbu2_na = $&current"
let current = abs(@m.xdut.xmpdbu1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbu1_na = $&current"
let current = abs(@m.xdut.xmpdbu0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbu0a_na = $&current"
let current = abs(@m.xdut.xmpdbu0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbu0b_na = $&current"
let current = abs(@m.xdut.xmpdbu0k.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbu0k_na = $&current"
let current = abs(@m.xdut.xmpdbd1.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbd1_na = $&current"
let current = abs(@m.xdut.xmpdbd0a.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbd0a_na = $&current"
let current = abs(@m.xdut.xmpdbd0b.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpdbd0b_na = $&current"
let current = abs(@m.xdut.xmpe.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpe_na = $&current"
let current = abs(@m.xdut.xmpel.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpel_na = $&current"
let current = abs(@m.xdut.xmpec.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpec_na = $&current"
let current = abs(@m.xdut.xmpeia.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpeia_na = $&current"
let current = abs(@m.xdut.xmpeib.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpeib_na = $&current"
let current = abs(@m.xdut.xmpefa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpefa_na = $&current"
let current = abs(@m.xdut.xmpefb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpefb_na = $&current"
let current = abs(@m.xdut.xmpsa.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpsa_na = $&current"
let current = abs(@m.xdut.xmpsb.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "dead_xmpsb_na = $&current"
.endc
.end
