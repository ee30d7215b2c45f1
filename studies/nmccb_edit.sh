#!/bin/bash
# Reruns the exploratory sizings of the hb_nmccb study. It takes hb_nmccb_core as a commit has
# it, applies named edits to a copy, and prints the hand model's figures (model/op.sh and
# model/report.tcl) and, with -b, the figures of this tree's loop, step and supply benches at
# each corner, one row a corner.
# Usage: studies/nmccb_edit.sh [-j JOBS] [-b BENCHES] [-c LOAD_PF] [-k FOLDER] COMMIT CORNERS EDIT ...
#   CORNERS is a comma list of the corners and crossings of studies/corners.sh, or "locked"
#   for the five locked corners. An EDIT is DEVICE=VALUE, "none" for the commit's own core:
#     M5=20, tail=20    fingers of a MOS (m and mult), tail standing for M5
#     C2=4, CC2=4       MIM units of a capacitor, CC1 and CC2 standing for C1 and C2
#     R1=28             length of a resistor in um
#     M15.L=10, M9.W=5  length or width of a MOS in um
#   BENCHES is a list such as loop,step,supply, each run at LOAD_PF (default 100), which is
#   also the hand model's load. JOBS defaults to 2. With -k every netlist, op print, report,
#   deck and log is kept in FOLDER. Needs `make benches` for -b.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/nmccb_edit.sh [-j JOBS] [-b BENCHES] [-c LOAD_PF] [-k FOLDER] COMMIT CORNERS EDIT ..."
source "$root/studies/corners.sh"

jobs=2
benches=
load=100
keep=
while [ $# -gt 0 ]; do
    case $1 in
        -j) [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || { echo "$usage" >&2; exit 2; }
            jobs=$2; shift 2 ;;
        -b) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            benches=${2//,/ }; shift 2 ;;
        -c) [ $# -ge 2 ] && [[ $2 =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "$usage" >&2; exit 2; }
            load=$2; shift 2 ;;
        -k) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            case $2 in /*) keep=$2 ;; *) keep=$PWD/$2 ;; esac
            shift 2 ;;
        -*) echo "$usage" >&2; exit 2 ;;
        *) break ;;
    esac
done
[ $# -ge 3 ] || { echo "$usage" >&2; exit 2; }
commit=$1
corner_list=$2
shift 2
cd "$root"

# corners
[ "$corner_list" != locked ] || corner_list=$(echo "$locked_corners" | awk 'NF { printf "%s%s", sep, $1; sep = "," }')
corners=""
for name in ${corner_list//,/ }; do
    row=$(echo "$locked_corners$crossings" | awk -v name="$name" '$1 == name')
    [ -n "$row" ] || { echo "nmccb_edit: no corner $name in studies/corners.sh" >&2; exit 2; }
    corners="$corners$row"$'\n'
done
[ -n "$corners" ] || { echo "nmccb_edit: no corners in '$corner_list'" >&2; exit 2; }

for bench in $benches; do
    case $bench in
        loop|step|supply) ;;
        *) echo "nmccb_edit: '$bench' is not the loop, step or supply bench" >&2; exit 2 ;;
    esac
    [ -s build/bench/${bench}_tb.spice ] || { echo "nmccb_edit: no build/bench/${bench}_tb.spice" >&2; exit 1; }
done

# edits, as "INSTANCE FIELD VALUE" lines
edits=""
for edit in "$@"; do
    if [ "$edit" = none ]; then
        [ $# -eq 1 ] || { echo "nmccb_edit: none stands with other edits" >&2; exit 2; }
        continue
    fi
    [[ $edit =~ ^([A-Za-z0-9]+)(\.([WL]))?=(.*)$ ]] || { echo "nmccb_edit: '$edit' is not DEVICE=VALUE" >&2; exit 2; }
    device=${BASH_REMATCH[1]}
    dimension=${BASH_REMATCH[3]}
    value=${BASH_REMATCH[4]}
    case $device in
        tail) device=M5 ;;
        CC1) device=C1 ;;
        CC2) device=C2 ;;
    esac
    if [[ $device =~ ^M[0-9]+$ && -n $dimension ]]; then
        field=$dimension kind=um
    elif [[ $device =~ ^[MC][0-9]+$ && -z $dimension ]]; then
        field=m kind=count
    elif [[ $device =~ ^R[0-9]+$ && -z $dimension ]]; then
        field=L kind=um
    else
        false
    fi || { echo "nmccb_edit: unknown edit '$edit'; a device is M, C or R and a number, or tail, CC1 or CC2, and only a MOS takes .W or .L" >&2; exit 2; }
    if [ $kind = count ]; then
        [[ $value =~ ^[1-9][0-9]*$ ]] || { echo "nmccb_edit: '$value' in '$edit' is not a whole number of fingers or units" >&2; exit 2; }
    else
        [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v v=$value 'BEGIN { exit !(v > 0) }' ||
            { echo "nmccb_edit: '$value' in '$edit' is not a length in um above 0" >&2; exit 2; }
    fi
    ! grep -q "^X$device $field " <<< "$edits" || { echo "nmccb_edit: $device $field is edited twice" >&2; exit 2; }
    edits="${edits}X$device $field $value"$'\n'
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the commit's netlists
hash=$(git rev-parse --verify --quiet "$commit^{commit}") || { echo "nmccb_edit: no commit '$commit'" >&2; exit 1; }
for cell in hb_iref hb_nmccb; do
    git show "$hash:cells/$cell.spice" > "$work/$cell.commit.spice" 2> /dev/null ||
        { echo "nmccb_edit: no cells/$cell.spice at $hash" >&2; exit 1; }
done
cp "$work/hb_iref.commit.spice" "$work/hb_iref.spice"

# Every edit must change exactly one line of hb_nmccb_core that holds its field once. A finger
# count sets m and, where the line has it, mult, which the kit reads for mismatch.
awk -v edits="$edits" '
    BEGIN {
        count = split(edits, line, "\n")
        for (i = 1; i <= count; i++) {
            if (line[i] == "") continue
            split(line[i], part, " ")
            field[toupper(part[1])] = part[2]
            value[toupper(part[1])] = part[3]
        }
    }
    tolower($1) == ".subckt" { inside = (tolower($2) == "hb_nmccb_core") }
    tolower($1) == ".ends" { inside = 0 }
    inside && (toupper($1) in field) {
        name = toupper($1)
        hits[name]++
        found = 0
        for (i = 2; i <= NF; i++) {
            if (toupper($i) ~ "^" toupper(field[name]) "=") { $i = substr($i, 1, length(field[name]) + 1) value[name]; found++ }
            else if (field[name] == "m" && tolower($i) ~ /^mult=/) $i = substr($i, 1, 5) value[name]
        }
        if (found != 1) {
            printf "nmccb_edit: %s holds %s= %d times in: %s\n", $1, field[name], found, $0 > "/dev/stderr"
            failed = 1
        }
        print "edited: " $0 > "/dev/stderr"
    }
    { print }
    END {
        for (name in field)
            if (hits[name] != 1) {
                printf "nmccb_edit: the edit of %s matches %d lines of hb_nmccb_core\n", substr(name, 2), hits[name] + 0 > "/dev/stderr"
                failed = 1
            }
        exit failed
    }' "$work/hb_nmccb.commit.spice" > "$work/hb_nmccb.spice" 2> "$work/edited" ||
    { grep -v '^edited: ' "$work/edited" >&2; exit 1; }
netlists=("$work/hb_iref.spice" "$work/hb_nmccb.spice")

echo "hb_nmccb_core of cells/hb_nmccb.spice at $hash, edits: ${*}"
sed 's/^edited: /    /' "$work/edited"
echo

# hand model, one corner after another
{
    echo "load $load"
    while read -r name process res cap temp vdd; do
        [ -n "$name" ] || continue
        mkdir -p "$work/$name"
        echo "corner $name"
        status=0
        { model/op.sh $name "${netlists[@]}" > "$work/$name/model.op" &&
            tclsh model/report.tcl "$work/$name/model.op" $load > "$work/$name/report.txt"; } 2> "$work/$name/model.log" || status=$?
        [ $status -eq 0 ] || sed "s/^/nmccb_edit: $name: /" "$work/$name/model.log" >&2
        echo "model $name $status $work/$name/report.txt"
    done <<< "$corners"
} > "$work/lines"

# benches, one folder a run, because the benches write their op next to the deck
if [ -n "$benches" ]; then
    : > "$work/queue"
    while read -r name process res cap temp vdd; do
        [ -n "$name" ] || continue
        for bench in $benches; do
            folder=$work/$name/$bench
            mkdir -p "$folder"
            bench_deck "hb_nmccb $bench bench at $name, ${load} pF, core of $hash with ${*}" build/bench/${bench}_tb.spice 1 \
                $process $res $cap $temp $vdd "cload=${load}p" "${netlists[@]}" > "$folder/run.sp"
            echo "$folder" >> "$work/queue"
            echo "run $name $bench @ $folder" >> "$work/runs"
        done
    done <<< "$corners"

    # the start-up that signoff and studies/nmccb_crossings.sh give ngspice
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n' > "$work/.spiceinit"
    SPICE_USERINIT_DIR=$work OMP_NUM_THREADS=1 \
        xargs -P "$jobs" -I{} sh -c 'cd "$1" && { ngspice -b run.sp > run.log 2>&1; echo $? > status; }' sh {} < "$work/queue"
    while read -r _ name bench _ folder; do
        echo "run $name $bench $(cat "$folder/status" 2>/dev/null || echo none) $folder"
    done < "$work/runs" >> "$work/lines"
fi

if [ -n "$keep" ]; then
    mkdir -p "$keep"
    cp -R "$work/." "$keep/"
fi
awk -f studies/nmccb_figures.awk -f studies/nmccb_edit.awk "$work/lines"
