#!/bin/bash
# Operating point of hb_iref at the locked corners, or at the crossings with --crossings: the
# bias lines, the start-up nodes, the gm/ID of M1 and M3, the start-up currents once the loop
# runs (M6's leakage into VBN and M9's static draw), and the supply current.
# Usage: studies/iref_op.sh [--crossings] [NETLIST]   (default cells/hb_iref.spice)
set -eu
cd "$(dirname "$0")/.."
source studies/corners.sh
corners=$locked_corners
if [ "${1:-}" = --crossings ]; then
    corners=$crossings
    shift
fi
netlist=${1:-cells/hb_iref.spice}
[ -s "$netlist" ] || { echo "iref_op: no $netlist" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

nfet=msky130_fd_pr__nfet_g5v0d10v5
pfet=msky130_fd_pr__pfet_g5v0d10v5
echo "| Corner | VBN (V) | VBP (V) | RS (mV) | SENSE (V) | KICK (mV) | gm/ID M1 (1/V) | gm/ID M3 (1/V) | M6 (pA) | M9 (nA) | Supply (uA) |"
echo "|---|---|---|---|---|---|---|---|---|---|---|"
echo "$corners" | while read -r name process res cap temp vdd; do
    [ -n "$name" ] || continue
    {
        corner_header $process $res $cap $temp $vdd
        cat "$netlist"
        op_fixture hb_iref
        cat <<CONTROL
.control
set num_threads=1
op
let rs_mv = v(x1.rs) * 1000
let kick_mv = v(x1.kick) * 1000
let m1 = @m.x1.xm1.$nfet[gm] / @m.x1.xm1.$nfet[id]
let m3 = @m.x1.xm3.$pfet[gm] / @m.x1.xm3.$pfet[id]
let m6 = @m.x1.xm6.$nfet[id] * 1e12
let m9 = @m.x1.xm9.$nfet[id] * 1e9
let supply = -i(vsupply) * 1e6
echo "point \$&v(vbn) \$&v(vbp) \$&rs_mv \$&v(x1.sense) \$&kick_mv \$&m1 \$&m3 \$&m6 \$&m9 \$&supply"
.endc
.end
CONTROL
    } > "$work/$name.sp"
    line=$(cd "$work" && ngspice -b "$name.sp" 2>&1 | awk '/^point/ && NF == 11')
    [ -n "$line" ] || { echo "iref_op: no operating point at $name" >&2; exit 1; }
    echo "$line" | awk -v name=$name '{ printf "| %s | %.3f | %.3f | %.1f | %.3f | %.3g | %.1f | %.1f | %.3g | %.3g | %.3f |\n", name, $2, $3, $4, $5, $6, $7, $8, $9, $10, $11 }'
done
