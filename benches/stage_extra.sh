#!/bin/sh
# ------------------------------------------------------------------------------
# stage_extra.sh    extracted stage bench against its schematic
# ------------------------------------------------------------------------------
# The stage bench of benches/stage.sp, run once on the extracted stage and once
# on the committed schematic view at the same corner. About 35 s and 20 s of
# one core at tt, one after the other.

set -e
root=$(pwd)
cd "$SIGNOFF_DIR"

for variant in extracted schematic; do
    mkdir -p $variant
    if [ $variant = extracted ]; then netlist=$SIGNOFF_NETLIST; else netlist=$root/views/stage.spice; fi
    { echo "* stage bench on the $variant netlist, written by stage_extra.sh"
      echo ".include $SIGNOFF_HEADER"
      echo ".include $netlist"
      tail -n +2 "$root/benches/stage.sp"; } > $variant/stage.sp
    (cd $variant && ngspice -b stage.sp > stage.log 2>&1)
    python3 -m segpumpkit.measure efficiency --dir $variant --raw stage.raw --output nout --load 100u --cout 100p \
        --sources vin:vin vp1:p1 vp2:p2 ven:en vsel:sel vlowv:lowv vlow:vlow vcas:vcas vfloor:floor \
        --period 50n --start 3u --stop 4u > $variant/efficiency.log
done

python3 -m segpumpkit.measure extra --extracted extracted/efficiency.log --schematic schematic/efficiency.log
