#!/bin/bash
# Reruns every amplifier bench deck of a finished hb_nmccb sign-off run with the resistor's
# temperature coefficient applied, and tabulates each amplifier row of the specification with
# and without it. Each deck is copied to a scratch folder with its cells scaled by tc_factor
# for the corner read from its own header, and the figures are read only as the bench prints
# them. The figures without the coefficient are the run's own logs.
# Usage: studies/nmccb_tc.sh [-j JOBS] [RUN]   (RUN defaults to build/signoff/hb_nmccb, left by
#   `signoff run signoff/hb_nmccb.toml`; JOBS to the number of cores)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=$(nproc)
run=$root/build/signoff/hb_nmccb
while [ $# -gt 0 ]; do
    case $1 in
        -j) [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || { echo "usage: studies/nmccb_tc.sh [-j JOBS] [RUN]" >&2; exit 2; }
            jobs=$2; shift ;;
        -*) echo "usage: studies/nmccb_tc.sh [-j JOBS] [RUN]" >&2; exit 2 ;;
        *) run=$(cd "$1" && pwd) ;;
    esac
    shift
done
cd "$root"
source studies/corners.sh
limits=signoff/hb_nmccb.limits.toml
benches="loop step supply offset noise powerup"
for file in "$run/spice/.spiceinit" "$limits"; do
    [ -s "$file" ] || { echo "nmccb_tc: no $file" >&2; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# corners and amplifier rows, with sign-off's own worst figure of each
spec_rows "$limits" "$run/spec/table.md" "$benches" > "$work/rows"

# decks with the coefficient
queue=$work/queue
: > "$queue"
for bench in $benches; do
    for folder in "$run"/spec/$bench/*/; do
        [ -d "$folder" ] || continue
        folder=${folder%/}
        name=${folder##*/}
        copy=$work/$bench/$name
        echo "folder $bench $name" >> "$work/folders"
        if ! header=$(deck_corner "$folder/run.sp"); then
            echo "nmccb_tc: $bench/$name is not rerun" >&2
            failed=1
            continue
        fi
        read -r passives temperature <<< "$header"
        if ! grep -qi 'res_xhigh_po' "$folder/cells.spice" 2>/dev/null; then
            echo "nmccb_tc: $bench/$name has no res_xhigh_po in cells.spice to scale" >&2
            failed=1
            continue
        fi
        factor=$(tc_factor $passives $temperature)
        copy_deck "$folder" "$copy"
        scale_resistors "$factor" < "$folder/cells.spice" > "$copy/cells.spice"
        echo "$copy" >> "$queue"
    done
done
[ -s "$work/folders" ] || { echo "nmccb_tc: no amplifier bench runs in $run/spec" >&2; exit 1; }

rerun_decks "$run" "$jobs" < "$queue"

# figures of both runs, side by side
while read -r _ bench name; do
    copy=$work/$bench/$name
    without=$run/spec/$bench/$name/run.log
    with=$copy/run.log
    if [ ! -s "$without" ]; then
        echo "nmccb_tc: $bench/$name has no run.log from sign-off" >&2
        failed=1
        without=/dev/null
    fi
    if [ ! -s "$copy/status" ]; then
        with=/dev/null
    elif [ "$(cat "$copy/status")" != 0 ]; then
        echo "nmccb_tc: $bench/$name failed with the coefficient, ngspice exit status $(cat "$copy/status")" >&2
        failed=1
        with=/dev/null
    fi
    echo "folder $bench $name"
    awk -v bench=$bench -v folder=$name -v without="$without" '
        $2 == "=" && NF >= 3 {
            mode = FILENAME == without ? 1 : 2
            if (!($1 in seen)) order[++count] = $1
            seen[$1]
            values[$1, mode] = values[$1, mode] (values[$1, mode] == "" ? "" : ",") $3
        }
        END {
            for (i = 1; i <= count; i++) {
                name = order[i]
                print "run", bench, folder, name, values[name, 1] == "" ? "-" : values[name, 1], values[name, 2] == "" ? "-" : values[name, 2]
            }
        }' "$without" "$with"
done < "$work/folders" > "$work/figures"

cat "$work/rows" "$work/figures" | awk -v benches="$benches" -f studies/nmccb_figures.awk -f studies/nmccb_limits.awk -f studies/nmccb_tc.awk || failed=1
exit $failed
