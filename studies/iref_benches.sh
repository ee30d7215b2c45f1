#!/bin/bash
# Runs the iref and startup benches of hb_iref outside signoff, at the crossings or the locked
# corners, on the schematic or an extracted netlist, optionally with the resistor's temperature
# coefficient applied. Prints a markdown table of the bench figures.
# Usage: studies/iref_benches.sh [--locked] [--tc] [NETLIST]
#   NETLIST defaults to cells/hb_iref.spice; `signoff extract signoff/hb_nmccb.toml hb_iref`
#   writes the extracted one to build/extracted/hb_iref.spice. Needs `make benches` first.
set -eu
cd "$(dirname "$0")/.."
source studies/corners.sh

corners=$crossings
tcmode=notc
netlist=cells/hb_iref.spice
for argument in "$@"; do
    case $argument in
        --locked) corners=$locked_corners ;;
        --tc) tcmode=tc ;;
        -*) echo "usage: studies/iref_benches.sh [--locked] [--tc] [NETLIST]" >&2; exit 2 ;;
        *) netlist=$argument ;;
    esac
done
for file in "$netlist" build/bench/iref_tb.spice build/bench/startup_tb.spice; do
    [ -s "$file" ] || { echo "iref_benches: no $file" >&2; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# deck BENCH NAME PROCESS RES CAP TEMP VDD [PARAMETERS]
deck() {
    local bench=$1 name=$2 process=$3 res=$4 cap=$5 temp=$6 vdd=$7 parameters=${8:-}
    local factor=1
    [ $tcmode = tc ] && factor=$(tc_factor $res $temp)
    bench_deck "hb_iref $bench bench at $name" build/bench/${bench}_tb.spice $factor \
        $process $res $cap $temp $vdd "$parameters" "$netlist" > "$work/$bench.$name.sp"
}

echo "| Corner | dev_high_pct | dev_low_pct | settle_us, 10 us | iout_ua, 10 us | settle_us, 1 ms | iout_ua, 1 ms |"
echo "|---|---|---|---|---|---|---|"
missing=$work/missing
: > "$missing"
echo "$corners" | while read -r name process res cap temp vdd; do
    [ -n "$name" ] || continue
    deck iref $name $process $res $cap $temp $vdd
    (cd "$work" && ngspice -b "iref.$name.sp" > "iref.$name.out" 2>&1) || true
    row="| $name | $(bench_figure $work/iref.$name.out dev_high_pct) | $(bench_figure $work/iref.$name.out dev_low_pct)"
    for ramp in 10 1000; do
        deck startup $name.$ramp $process $res $cap $temp $vdd "ramp_us=$ramp"
        (cd "$work" && ngspice -b "startup.$name.$ramp.sp" > "startup.$name.$ramp.out" 2>&1) || true
        row="$row | $(bench_figure $work/startup.$name.$ramp.out settle_us) | $(bench_figure $work/startup.$name.$ramp.out iout_ua)"
    done
    echo "$row |"
    case $row in *none*|*several*|*garbled*) echo $name >> "$missing" ;; esac
done
if [ -s "$missing" ]; then
    echo "iref_benches: figures missing or unreadable at $(tr '\n' ' ' < "$missing")" >&2
    exit 1
fi
