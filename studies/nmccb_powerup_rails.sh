#!/bin/bash
# Reruns the power-up of every hb_nmccb bench deck in finished runs, stopped at the end of the
# power-up's transient, and prints for each deck the node that strays farthest outside the rails
# over it, with its voltage, how far outside it is and when. A run is a folder left by signoff run
# or signoff sim (decks under spec/, start-up file in spice/) or by studies/nmccb_crossings.sh -k.
# With -s, the amplifier benches' power-up from zero (tran ... uic) takes STEP as its time step
# and its largest time step, to compare steps on the same decks.
# Usage: studies/nmccb_powerup_rails.sh [-j JOBS] [-s STEP] RUN ...
#   JOBS defaults to the number of cores.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/nmccb_powerup_rails.sh [-j JOBS] [-s STEP] RUN ..."
source "$root/studies/corners.sh"

jobs=$(nproc)
step=
runs=()
while [ $# -gt 0 ]; do
    case $1 in
        -j) [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || { echo "$usage" >&2; exit 2; }
            jobs=$2; shift ;;
        -s) [ $# -ge 2 ] && [[ $2 =~ ^[0-9]+(\.[0-9]+)?[munp]?$ ]] || { echo "$usage" >&2; exit 2; }
            step=$2; shift ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *) runs+=("$(cd "$1" && pwd)") || { echo "nmccb_powerup_rails: no folder $1" >&2; exit 1; } ;;
    esac
    shift
done
[ ${#runs[@]} -gt 0 ] || { echo "$usage" >&2; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# one scratch copy a deck, cut after the power-up
: > "$work/queue"
count=0
for run in "${runs[@]}"; do
    if [ -s "$run/spice/.spiceinit" ]; then
        init=$run/spice
    elif [ -s "$run/.spiceinit" ]; then
        init=$run
    else
        echo "nmccb_powerup_rails: $run has no start-up file in spice/ or at its top" >&2
        exit 1
    fi
    found=0
    while read -r deck; do
        grep -Eiq '^x[^ ]* .* hb_nmccb[[:space:]]*$' "$deck" || continue
        grep -Eq '^tran .* uic$|^tran .*\$&stop_time' "$deck" || continue
        found=$((found + 1))
        count=$((count + 1))
        folder=$work/$count
        copy_deck "$(dirname "$deck")" "$folder"
        awk -v step="$step" '
            !cut && /^tran .* uic$/ && step != "" { $2 = step; $5 = step }
            { print }
            !cut && (/^tran .* uic$/ || /^tran .*\$&stop_time/) {
                print "set filetype=ascii"
                print "write power_up_rails.raw all"
                print "quit"
                cut = 1
            }' "$deck" > "$folder/run.sp"
        echo "$folder $init $(basename "$run")/${deck#$run/}" >> "$work/queue"
    done < <(find "$run" -name run.sp | sort)
    [ $found -gt 0 ] || { echo "nmccb_powerup_rails: no deck with a power-up in $run" >&2; exit 1; }
done

export OMP_NUM_THREADS=1
xargs -P "$jobs" -L 1 sh -c 'cd "$0" && { SPICE_USERINIT_DIR=$1 ngspice -b run.sp > run.log 2>&1; echo $? > status; }' < "$work/queue"

# the node farthest outside the rails, deck by deck
echo "| Deck | Node | Voltage (V) | Outside the rails (V) | At (us) |"
echo "|---|---|---|---|---|"
failed=0
while read -r folder init deck; do
    name=${deck%/run.sp}
    if [ "$(cat "$folder/status" 2>/dev/null)" != 0 ] || [ ! -s "$folder/power_up_rails.raw" ]; then
        echo "nmccb_powerup_rails: the power-up of $name did not run (ngspice exit status $(cat "$folder/status" 2>/dev/null || echo none))" >&2
        failed=1
        continue
    fi
    if ! line=$(awk -f "$root/studies/nmccb_rails.awk" "$folder/power_up_rails.raw"); then
        failed=1
        continue
    fi
    read -r node volts outside at <<< "$line"
    printf "| %s | %s | %.4g | %.4g | %.4g |\n" "$name" "$node" "$volts" "$outside" "$(awk -v t="$at" 'BEGIN { print t * 1e6 }')"
done < "$work/queue"
exit $failed
