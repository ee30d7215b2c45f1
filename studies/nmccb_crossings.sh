#!/bin/bash
# Runs hb_nmccb's amplifier benches outside signoff at the crossings, or at the locked corners
# with --locked, on the schematic or the netlists given, optionally with the resistor's
# temperature coefficient applied. Prints a markdown table of the bench figures, one row per
# corner and load, and then each amplifier row of signoff/hb_nmccb.limits.toml that a corner
# misses, as "miss:crossing_NAME FIGURE ROW" (or "stretch:..." for a stretch row).
# Usage: studies/nmccb_crossings.sh [--locked] [--tc] [-j JOBS] [-b BENCHES] [-k FOLDER] [NETLIST ...]
#   BENCHES is a list such as loop,step,supply (default supply, the shortest bench), each run
#   at every load its rows name. The NETLISTs default to cells/hb_iref.spice and
#   cells/hb_nmccb.spice, JOBS to the number of cores. With -k every run's deck and log is
#   kept in FOLDER, as NAME/BENCH.LOAD/, beside the start-up file. Needs `make benches` first.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage="usage: studies/nmccb_crossings.sh [--locked] [--tc] [-j JOBS] [-b BENCHES] [-k FOLDER] [NETLIST ...]"
source "$root/studies/corners.sh"

corners=$crossings
prefix=crossing_
tcmode=notc
jobs=$(nproc)
benches=supply
keep=
netlists=()
while [ $# -gt 0 ]; do
    case $1 in
        --locked) corners=$locked_corners; prefix=corner_ ;;
        --tc) tcmode=tc ;;
        -j) [ $# -ge 2 ] && [[ $2 =~ ^[1-9][0-9]*$ ]] || { echo "$usage" >&2; exit 2; }
            jobs=$2; shift ;;
        -b) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            benches=${2//,/ }; shift ;;
        -k) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            case $2 in /*) keep=$2 ;; *) keep=$PWD/$2 ;; esac
            shift ;;
        -*) echo "$usage" >&2; exit 2 ;;
        /*) netlists+=("$1") ;;
        *) netlists+=("$PWD/$1") ;;
    esac
    shift
done
cd "$root"
[ ${#netlists[@]} -gt 0 ] || netlists=("$root/cells/hb_iref.spice" "$root/cells/hb_nmccb.spice")
limits=signoff/hb_nmccb.limits.toml

for bench in $benches; do
    case $bench in
        loop|step|supply|noise|powerup) ;;
        offset) echo "nmccb_crossings: offset is a Monte Carlo bench at tt, which signoff runs" >&2; exit 2 ;;
        *) echo "nmccb_crossings: '$bench' is not an amplifier bench" >&2; exit 2 ;;
    esac
    [ -s build/bench/${bench}_tb.spice ] || { echo "nmccb_crossings: no build/bench/${bench}_tb.spice" >&2; exit 1; }
done
for file in "${netlists[@]}" "$limits"; do
    [ -s "$file" ] || { echo "nmccb_crossings: no $file" >&2; exit 1; }
done
for cell in hb_iref hb_nmccb; do
    grep -qi "^\.subckt $cell " "${netlists[@]}" || { echo "nmccb_crossings: no subcircuit $cell in ${netlists[*]}" >&2; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# rows of the benches and the runs they ask for
python3 studies/nmccb_rows.py "$limits" "$benches" > "$work/rows"
awk -v plan=1 -f studies/nmccb_figures.awk -f studies/nmccb_limits.awk -f studies/nmccb_crossings.awk "$work/rows" > "$work/plan"
[ -s "$work/plan" ] || { echo "nmccb_crossings: no row of $limits names the benches $benches" >&2; exit 1; }

# one folder a run, because the benches write their op next to the deck
queue=$work/queue
: > "$queue"
: > "$work/folders"
while read -r name process res cap temp vdd; do
    [ -n "$name" ] || continue
    factor=1
    [ $tcmode = tc ] && factor=$(tc_factor $res $temp)
    while read -r bench where; do
        parameters=${where//;/ }
        [ "$where" != - ] || parameters=
        folder=$work/$name/$bench.${where//[=;]/_}
        mkdir -p "$folder"
        bench_deck "hb_nmccb $bench bench at $name $parameters" build/bench/${bench}_tb.spice $factor \
            $process $res $cap $temp $vdd "$parameters" "${netlists[@]}" > "$folder/run.sp"
        echo "$folder" >> "$queue"
        echo "$name $bench $where $folder" >> "$work/folders"
    done < "$work/plan"
done <<< "$corners"

# ngspice starts in HSPICE compatibility, as the kit's own start-up file and signoff start it.
# Without it the supply current at ff_hot reads 0.3 % low. norefvalue keeps the progress line
# of an analysis from running into the next line of the log.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n' > "$work/.spiceinit"
export SPICE_USERINIT_DIR=$work OMP_NUM_THREADS=1
xargs -P "$jobs" -I{} sh -c 'cd "$1" && { ngspice -b run.sp > run.log 2>&1; echo $? > status; }' sh {} < "$queue"
if [ -n "$keep" ]; then
    mkdir -p "$keep"
    cp -R "$work/." "$keep/"
fi

# table and misses
{
    cat "$work/rows"
    while read -r name process res cap temp vdd; do
        [ -z "$name" ] || echo "crossing $name"
    done <<< "$corners"
    while read -r name bench where folder; do
        echo "run $name $bench $where $(cat "$folder/status" 2>/dev/null || echo none) $folder/run.log"
    done < "$work/folders"
} | awk -v prefix=$prefix -v benches="$benches" -f studies/nmccb_figures.awk -f studies/nmccb_limits.awk -f studies/nmccb_crossings.awk
