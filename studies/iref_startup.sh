#!/bin/bash
# Runs hb_iref's startup bench at the 10 us and 1 ms ramps and its restart bench outside
# signoff, at the start-up corners of studies/corners.sh and for each pair of loads on VBN and
# VBP, optionally with the resistor's temperature coefficient applied. Prints a markdown table
# with each corner's worst settle_us and least iout_ua and the runs that gave them, then a line
# that counts the runs missing the limits of iref_startup and iref_started. It exits 0 whenever
# every run printed its figures, misses or not.
# Usage: studies/iref_startup.sh [--tc] [--corners "NAME ..."] [--loads "VBN/VBP ..."]
#     [--runs "RUN ..."] [NETLIST]
#   NETLIST defaults to cells/hb_iref.spice, LOADS to every pair of 0, 1p and 5p, and RUNS to
#   startup_10us startup_1ms restart. Needs `make benches` first.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage='usage: studies/iref_startup.sh [--tc] [--corners "NAME ..."] [--loads "VBN/VBP ..."] [--runs "RUN ..."] [NETLIST]'
source "$root/studies/corners.sh"

tcmode=notc
names=
loads="0/0 0/1p 0/5p 1p/0 1p/1p 1p/5p 5p/0 5p/1p 5p/5p"
runs="startup_10us startup_1ms restart"
netlist=$root/cells/hb_iref.spice
while [ $# -gt 0 ]; do
    case $1 in
        --tc) tcmode=tc ;;
        --corners) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            names=$2; shift ;;
        --loads) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            loads=$2; shift ;;
        --runs) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }
            runs=$2; shift ;;
        -*) echo "$usage" >&2; exit 2 ;;
        /*) netlist=$1 ;;
        *) netlist=$PWD/$1 ;;
    esac
    shift
done
cd "$root"

# corners and loads asked for
corners=$startup_corners
if [ -n "$names" ]; then
    corners=
    for name in $names; do
        row=$(echo "$startup_corners" | awk -v name="$name" '$1 == name')
        [ -n "$row" ] || { echo "iref_startup: '$name' is not a corner of startup_corners in studies/corners.sh" >&2; exit 2; }
        corners+=$row$'\n'
    done
fi
[ -n "$loads" ] || { echo "iref_startup: no loads given" >&2; exit 2; }
for load in $loads; do
    [[ $load =~ ^[0-9]+(\.[0-9]+)?[fpn]?/[0-9]+(\.[0-9]+)?[fpn]?$ ]] ||
        { echo "iref_startup: load '$load' is not VBN/VBP, for example 5p/1p" >&2; exit 2; }
done

[ -n "$runs" ] || { echo "iref_startup: no runs given" >&2; exit 2; }
for run in $runs; do
    case $run in
        startup_10us|startup_1ms|restart) ;;
        *) echo "iref_startup: run '$run' is not startup_10us, startup_1ms or restart" >&2; exit 2 ;;
    esac
done

for file in "$netlist" build/bench/startup_tb.spice build/bench/restart_tb.spice; do
    [ -s "$file" ] || { echo "iref_startup: no $file" >&2; exit 1; }
done
grep -qi '^\.subckt hb_iref ' "$netlist" || { echo "iref_startup: no subcircuit hb_iref in $netlist" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# one folder a run, because the benches write their op next to the deck
: > "$work/queue"
: > "$work/runs"
while read -r name process res cap temp vdd; do
    [ -n "$name" ] || continue
    factor=1
    [ $tcmode = tc ] && factor=$(tc_factor $res $temp)
    for load in $loads; do
        lines="vbn_load=${load%/*} vbp_load=${load#*/}"
        for run in $runs; do
            case $run in
                startup_10us) bench=startup; parameters="ramp_us=10 $lines" ;;
                startup_1ms) bench=startup; parameters="ramp_us=1000 $lines" ;;
                restart) bench=restart; parameters=$lines ;;
            esac
            folder=$work/$name/$run.${load/\//_}
            mkdir -p "$folder"
            bench_deck "hb_iref $bench bench at $name, $parameters" build/bench/${bench}_tb.spice $factor \
                $process $res $cap $temp $vdd "$parameters" "$netlist" > "$folder/run.sp"
            echo "$folder" >> "$work/queue"
            echo "$name $run $load $folder" >> "$work/runs"
        done
    done
done <<< "$corners"

# ngspice starts in HSPICE compatibility, as signoff starts it. nproc reports OMP_NUM_THREADS
# in place of the cores when it is set, so the cores are counted without it.
mkdir -p "$work/spice"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n' > "$work/spice/.spiceinit"
rerun_decks "$work" "$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)" < "$work/queue"

while read -r name run load folder; do
    echo "run $name $run $load $(cat "$folder/status" 2>/dev/null || echo none) $folder/run.log"
done < "$work/runs" | awk -f studies/nmccb_figures.awk -f studies/iref_startup.awk
