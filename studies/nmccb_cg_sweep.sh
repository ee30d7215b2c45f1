#!/bin/bash
# Reruns the loop and step decks of a finished hb_nmccb sign-off run with W/L of the common-gate
# buffer device (XM8 of hb_nmccb_core) scaled by each factor of a list, its fingers kept, and
# tabulates corner by corner the figures and the rows that fail. The width is scaled down to the
# least width of the device's model bins in the kit, and below that the length grows instead.
# The decks are copied to a scratch folder as studies/nmccb_tc.sh copies them, and every figure
# is read as the bench prints it. gmCG is the device's gm in the loop bench's op, with both fingers.
# Usage: studies/nmccb_cg_sweep.sh [-j JOBS] [-d INSTANCE] [RUN [FACTOR ...]]
#   RUN defaults to build/signoff/hb_nmccb, left by `signoff run signoff/hb_nmccb.toml`, JOBS to
#   the number of cores, INSTANCE to XM8, and the factors to 1 0.7 0.5 0.35 0.25 0.18 0.12 0.08 0.05
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/nmccb_cg_sweep.sh [-j JOBS] [-d INSTANCE] [RUN [FACTOR ...]]"
jobs=$(nproc)
instance=XM8
run=$root/build/signoff/hb_nmccb
factors="1 0.7 0.5 0.35 0.25 0.18 0.12 0.08 0.05"
while [ $# -gt 0 ]; do
    case $1 in
        -j) [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || { echo "$usage" >&2; exit 2; }
            jobs=$2; shift 2 ;;
        -d) [ $# -ge 2 ] && [[ $2 =~ ^[A-Za-z][A-Za-z0-9_]*$ ]] || { echo "$usage" >&2; exit 2; }
            instance=$2; shift 2 ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *) run=$(cd "$1" && pwd); shift
           [ $# -eq 0 ] || factors="$*"
           break ;;
    esac
done
for factor in $factors; do
    [[ $factor =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v k=$factor 'BEGIN { exit !(k > 0) }' ||
        { echo "nmccb_cg_sweep: factor '$factor' is not a number above 0" >&2; exit 2; }
done
cd "$root"
source studies/corners.sh
limits=signoff/hb_nmccb.limits.toml
cell=hb_nmccb_core
benches="loop step"
for file in "$run/spice/.spiceinit" "$limits"; do
    [ -s "$file" ] || { echo "nmccb_cg_sweep: no $file" >&2; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

spec_rows "$limits" "$run/spec/table.md" "$benches" > "$work/rows"

# The gm of the device inside the kit's subcircuit, named through the bench's instance of
# hb_nmccb and hb_nmccb's instance of the core. Prints the ngspice vector.
# gm_vector DECK_FOLDER
gm_vector() {
    local top core model
    top=$(awk 'tolower($1) ~ /^x/ && tolower($NF) == "hb_nmccb" { print tolower($1) }' "$1/run.sp")
    core=$(awk '
        tolower($1) == ".subckt" { inside = (tolower($2) == "hb_nmccb") }
        tolower($1) == ".ends" { inside = 0 }
        inside && tolower($1) ~ /^x/ && tolower($NF) == "hb_nmccb_core" { print tolower($1) }' "$1/cells.spice")
    model=$(core_devices "$1/cells.spice" | awk -v name="$instance" '
        tolower($1) == tolower(name) { for (i = 2; i <= NF; i++) if ($i ~ /^sky130_fd_pr__/) print tolower($i) }')
    for part in "$top" "$core" "$model"; do
        [[ $part =~ ^[a-z0-9_]+$ ]] || { echo "nmccb_cg_sweep: cannot name the gm of $instance in $1" >&2; return 1; }
    done
    echo "@m.$top.$core.${instance,,}.m$model[gm]"
}

# Prints gm_cg after the first op, which the bench writes out before it checks it.
# probe_gm DECK_FOLDER
probe_gm() {
    local vector
    vector=$(gm_vector "$1") || return 1
    awk -v vector="$vector" '
        { print }
        !done && tolower($0) ~ /^write operating_point\.raw all[ \t]*$/ {
            print "let gm_cg = " vector
            print "print gm_cg"
            done = 1
        }
        END { exit !done }' "$1/run.sp" > "$1/run.sp.probed" || { echo "nmccb_cg_sweep: no op written in $1/run.sp" >&2; return 1; }
    mv "$1/run.sp.probed" "$1/run.sp"
}

# the device as the run has it
device=""
for folder in "$run"/spec/loop/*/; do
    device=$(core_devices "$folder/cells.spice" | awk -v name="$instance" 'tolower($1) == tolower(name)')
    break
done
[ -n "$device" ] || { echo "nmccb_cg_sweep: no $instance in $cell of the loop decks in $run/spec" >&2; exit 1; }
model=$(awk '{ for (i = 2; i <= NF; i++) if ($i ~ /^sky130_fd_pr__/) print $i }' <<< "$device")
bounds=$(kit_bounds "$model") || exit 1
read -r least_width longest_length <<< "$bounds"

# scaled decks
queue=$work/queue
: > "$queue"
: > "$work/runs"
for factor in $factors; do
    for bench in $benches; do
        for folder in "$run"/spec/$bench/*/; do
            [ -d "$folder" ] || continue
            folder=${folder%/}
            name=${folder##*/}
            copy=$work/$factor/$bench/$name
            copy_deck "$folder" "$copy"
            scale_width $cell $instance $factor $least_width $longest_length < "$folder/cells.spice" > "$copy/cells.spice"
            [ $bench = step ] || probe_gm "$copy"
            size=$(core_devices "$copy/cells.spice" | awk -v name="$instance" '
                tolower($1) == tolower(name) {
                    for (i = 2; i <= NF; i++) {
                        if ($i ~ /^[wW]=/) width = substr($i, 3) + 0
                        if ($i ~ /^[lL]=/) length_um = substr($i, 3) + 0
                    }
                    print width, length_um
                }')
            echo "$factor $size $bench $name $copy" >> "$work/runs"
            echo "$copy" >> "$queue"
        done
    done
done
for bench in $benches; do
    grep -q " $bench " "$work/runs" || { echo "nmccb_cg_sweep: no $bench runs in $run/spec" >&2; exit 1; }
done

rerun_decks "$run" "$jobs" < "$queue"

echo "$instance of $cell as the run has it: $device"
echo "Least width of $model in the kit's model bins: $least_width um, longest length there: $longest_length um"
echo
while read -r factor width length_um bench name copy; do
    echo "run $factor $width $length_um $bench $name $(cat "$copy/status" 2>/dev/null || echo -)"
    [ ! -f "$copy/run.log" ] || sed 's/^/log /' "$copy/run.log"
done < "$work/runs" | cat "$work/rows" - | awk -f studies/nmccb_figures.awk -f studies/nmccb_cg_sweep.awk
