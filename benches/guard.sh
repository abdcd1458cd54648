#!/bin/sh
# ------------------------------------------------------------------------------
# guard.sh    release level and draw of the step-down guard
# ------------------------------------------------------------------------------
# The guard and the VLOW rail of the pump3 netlist, swept in DC with the guard
# selected and its node at the no-load level of VIN, N1, N2 and N3 at tt.
# About 20 s of one core.

set -e
cd "$SIGNOFF_DIR"

cat > guard.sp <<DECK
* guard bench: release of one step-down guard at each node of pump3
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Sparse in place of the header's KLU, which lost the release crossing at
* N1 and ss_cold in this sweep (doc/sizing.rst, section 8.5)
.option sparse

xrail   vhigh vlow vcas floor lowv vin 0 rail
xguard  node sel go supply vlow vcas floor vin 0 guard

vin     vin    0       $SIGNOFF_VDD
vsel    sel    0       $SIGNOFF_VDD
vnode   node   0       1.8
vhigh   vhigh  0       1.8
vsupply supply vhigh   0

.control
set num_threads=1
foreach level 1.8 3.57 5.04 6.3
  alter vnode dc=\$level
  let low = \$level - 0.3
  let high = \$level + 0.6
  let idle = \$level - 0.05
  let held = \$level + 0.5
  dc vhigh \$&low \$&high 0.002
  let draw = -i(vsupply)
  meas dc release find v(vhigh) when v(xguard.out)=$SIGNOFF_VDD/2 cross=1
  meas dc draw_idle find draw at=\$&idle
  meas dc draw_held find draw at=\$&held
  let release_mv = (release - \$level) * 1000
  let idle_na = draw_idle * 1e9
  let held_ua = draw_held * 1e6
  echo "guard: node \$level V"
  print release_mv idle_na held_ua
end
quit
.endc
.end
DECK

ngspice -b guard.sp > guard.out 2>&1 || { cat guard.out; exit 1; }
cat guard.out

# a failed measure leaves ngspice's exit at 0
if grep -q "^ *meas.* failed" guard.out || [ "$(grep -c '^release_mv' guard.out)" -ne 4 ]; then
    echo "guard.sh: a measure failed or a node is missing" >&2
    exit 1
fi
