#!/bin/bash
# Single-device operating points of nfet_g5v0d10v5 and pfet_g5v0d10v5 at the amplifier's current
# densities, for the ideal NMCCB model's gm, output resistances and node capacitances.
# Usage: studies/nmccb_gmid.sh [CORNER ...]   (default ss_hot tt ss_cold)
set -eu
cd "$(dirname "$0")/.."
source studies/corners.sh
corners=${*:-ss_hot tt ss_cold}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

currents="0.5 2 5 20"
lengths="1 2 4 8"
ratios="0.5 2 5 20 100"

# drawn devices: corner, kind, W, L and the current of one finger in uA, from model/op.sh CORNER
# on commit 7b3689d (id of M10 over 76 for the PMOS unit, of M5 over 22 for the NMOS unit and of
# M3 over 4 for the load mirror)
drawn="
ss_hot  pfet 1   8  0.1320
ss_hot  nfet 2.5 2  0.1335
ss_hot  pfet 2   16 0.3677
tt      pfet 1   8  0.1171
tt      nfet 2.5 2  0.1187
tt      pfet 2   16 0.3270
ss_cold pfet 1   8  0.07913
ss_cold nfet 2.5 2  0.07844
ss_cold pfet 2   16 0.2142
"

# deck CORNER KIND CURRENT WIDTH LENGTH FILE
deck() {
    local corner=$1 kind=$2 current=$3 width=$4 length=$5 file=$6
    local name process res cap temp vdd junction device
    read -r name process res cap temp vdd < <(echo "$locked_corners" | awk -v c=$corner '$1 == c') || true
    [ -n "${name:-}" ] || { echo "nmccb_gmid: no corner $corner" >&2; exit 1; }
    junction=$(awk -v w=$width 'BEGIN { printf "ad=%g pd=%g as=%g ps=%g", w * 0.29, 2 * (w + 0.29), w * 0.29, 2 * (w + 0.29) }')
    {
        corner_header $process $res $cap $temp $vdd
        # The drain is held 1 V from the source and the gate is servoed until the
        # drain current equals the set current, so no sweep is interpolated.
        echo "XM1 d g 0 0 sky130_fd_pr__${kind}_g5v0d10v5 W=$width L=$length nf=1 $junction"
        if [ $kind = nfet ]; then
            echo "Vd d 0 1"
            echo "Fd 0 x Vd 1"
            echo "Eg g 0 x 0 1"
        else
            echo "Vd d 0 -1"
            echo "Fd x 0 Vd 1"
            echo "Eg g 0 x 0 -1"
        fi
        echo "Iset 0 x ${current}u"
        echo "Rx x 0 1e12"
        device="@m.xm1.msky130_fd_pr__${kind}_g5v0d10v5"
        cat <<CONTROL
.control
set num_threads=1
op
let id = abs(i(vd))
let vgs = abs(v(g))
let gmid = $device[gm] / id
let bodyratio = $device[gmbs] / $device[gm]
let early = id / $device[gds]
let cg = abs($device[cgg]) * 1e15 / ($width * $length)
let cd = (abs($device[cdd]) + $device[capbd]) * 1e15 / $width
let cgd = abs($device[cgd]) * 1e15 / $width
let id_ua = id * 1e6
echo "device $corner $kind \$&id_ua $width $length $(awk -v w=$width -v l=$length 'BEGIN { printf "%g", w / l }') \$&vgs \$&gmid \$&bodyratio \$&early \$&cg \$&cd \$&cgd"
.endc
.end
CONTROL
    } > "$file"
}

# row FILE CURRENT, one table row from a run's output
row() {
    awk '/^device/ && NF == 14' "$1" | awk -v want=$2 '
        function number(x) { return x ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ }
        {
            for (i = 4; i <= 14; i++) if (!number($i)) exit 1
            # the servo must have reached the set current
            if ($4 < want * 0.999 || $4 > want * 1.001) exit 1
            printf "| %s | %s | %g | %g | %g | %g | %.3f | %.1f | %.2f | %.1f | %.2f | %.2f | %.1f |\n",
                $2, $3, want, $5, $6, $7, $8, $9, $10, $11, $12, $13, $14 * 1000
            found = 1
        }
        END { exit !found }' ||
        { echo "nmccb_gmid: no operating point in $(basename "$1")" >&2; exit 1; }
}

# one deck a device, corner, current and size, then one a drawn device
for corner in $corners; do
    for kind in nfet pfet; do
        for current in $currents; do
            for length in $lengths; do
                for ratio in $ratios; do
                    width=$(awk -v l=$length -v r=$ratio 'BEGIN { printf "%g", l * r }')
                    deck $corner $kind $current $width $length $work/${corner}_${kind}_${current}_${length}_${ratio}.sp
                done
            done
        done
    done
    echo "$drawn" | awk -v c=$corner '$1 == c' | grep -q . ||
        { echo "nmccb_gmid: no drawn devices at $corner" >&2; exit 1; }
    while read -r _ kind width length current; do
        deck $corner $kind $current $width $length $work/drawn_${corner}_${kind}_${width}_${length}.sp
    done < <(echo "$drawn" | awk -v c=$corner '$1 == c')
done

# two runs at once, one thread each
ls "$work"/*.sp | xargs -P 2 -I{} sh -c 'cd "$(dirname {})" && ngspice -b "$(basename {})" > "{}.out" 2>&1 || true'

echo "| Corner | Device | ID (uA) | W (um) | L (um) | W/L | VGS (V) | gm/ID (1/V) | gmbs/gm | VA (V) | Cg (fF/um2) | Cd (fF/um) | Cgd (aF/um) |"
echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
for corner in $corners; do
    for kind in nfet pfet; do
        for current in $currents; do
            for length in $lengths; do
                for ratio in $ratios; do
                    row $work/${corner}_${kind}_${current}_${length}_${ratio}.sp.out $current
                done
            done
        done
    done
done

echo
echo "| Corner | Device | ID per finger (uA) | W (um) | L (um) | W/L | VGS (V) | gm/ID (1/V) | gmbs/gm | VA (V) | Cg (fF/um2) | Cd (fF/um) | Cgd (aF/um) |"
echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
for corner in $corners; do
    while read -r _ kind width length current; do
        row $work/drawn_${corner}_${kind}_${width}_${length}.sp.out $current
    done < <(echo "$drawn" | awk -v c=$corner '$1 == c')
done
