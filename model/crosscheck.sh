#!/bin/bash
# The hand model beside second simulations of the hb_nmccb schematic at tt: the loop bench at
# 1, 10 and 100 pF, an AC run of the mirror node D1 alone, and Monte Carlo samples of the
# offset bench with mismatch on, each sample with its own seed.
# Usage: model/crosscheck.sh WORK [SAMPLES]   (40 samples unless told)
# Prints the model's report at 100 pF, then the benches' figures as "name = value" and each
# sample as "offset_sample = SEED VALUE". The curves stay in WORK: loop_NpF/closed_loop.txt
# (closed_db) and mirror/d1.txt (d1_db, the impedance of D1 in dB Ohm).
set -euo pipefail
cd "$(dirname "$0")/.."
source studies/corners.sh
[ $# -eq 1 ] || [ $# -eq 2 ] || { echo "usage: model/crosscheck.sh WORK [SAMPLES]" >&2; exit 2; }
work=$1
samples=${2:-40}
[[ $samples =~ ^[1-9][0-9]*$ ]] || { echo "crosscheck: sample count '$samples' is not a whole number above 0" >&2; exit 2; }
for bench in loop offset; do
    [ -s build/bench/${bench}_tb.spice ] || { echo "crosscheck: no build/bench/${bench}_tb.spice, run make benches" >&2; exit 1; }
done
netlists=(cells/hb_iref.spice cells/hb_nmccb.spice)
corner="tt typical typical 27 3.3"
loads="1 10 100"
mkdir -p "$work"
work=$(cd "$work" && pwd)

model/op.sh tt "${netlists[@]}" > "$work/tt.op"
tclsh model/report.tcl "$work/tt.op" 100

# run folder with its deck on stdin and the start-up file that the benches get in tests
folder() {
    rm -rf "$work/$1"
    mkdir -p "$work/$1"
    cat > "$work/$1/run.sp"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n' > "$work/$1/.spiceinit"
    echo "$work/$1"
}

# loop bench
runs=""
for pf in $loads; do
    runs="$runs$(bench_deck "loop at tt, $pf pF" build/bench/loop_tb.spice 1 $corner "cload=${pf}p" "${netlists[@]}" | folder loop_${pf}pf)"$'\n'
done

# D1 alone
# A 1 F capacitor holds V1 at AC ground and leaves the op alone. We read the node's impedance
# rather than M4's drain current, because the current carries M4's transcapacitance cdg as a
# right-half-plane zero, which levels it off near -14 dB and lifts its -3 dB point.
runs="$runs$( {
    echo "* D1 of hb_nmccb alone at tt"
    corner_header $corner
    cat "${netlists[@]}"
    cat <<'DECK'
Vsupply VDD 0 {vdd}
Vin INP 0 {vdd/2}
x1 INP OUT OUT VDD 0 hb_nmccb
CL OUT 0 100p
Chold x1.xcore.v1 0 1
Idrive 0 x1.xcore.d1 dc 0 ac 1
.control
set num_threads=1
op
ac dec 100 1 1g
let d1_db = db(v(x1.xcore.d1))
set wr_singlescale
set wr_vecnames
wrdata d1.txt d1_db
.endc
.end
DECK
} | folder mirror)"$'\n'

# offset samples
# corner_header turns mismatch off, so the switch is turned on in each sample's copy
deck=$(bench_deck "offset at tt, mismatch on" build/bench/offset_tb.spice 1 $corner "" "${netlists[@]}")
[ "$(grep -c 'MC_MM_SWITCH=0' <<< "$deck")" -eq 1 ] || { echo "crosscheck: the offset deck does not set MC_MM_SWITCH=0 exactly once" >&2; exit 1; }
for seed in $(seq 1 $samples); do
    runs="$runs$(sed -e 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' -e "1a .option seed=$seed" <<< "$deck" | folder offset_$seed)"$'\n'
done

# two runs at once
printf '%s' "$runs" | xargs -P 2 -I{} sh -c 'cd "$1" && { SPICE_USERINIT_DIR="$1" ngspice -b run.sp > run.log 2>&1; echo $? > status; }' sh {}

failed=0
for run in $runs; do
    if [ "$(cat "$run/status")" != 0 ]; then
        echo "crosscheck: ngspice failed in $run, see run.log there" >&2
        failed=1
    fi
done

for pf in $loads; do
    echo "bench_peaking_db_${pf}pf = $(bench_figure "$work/loop_${pf}pf/run.log" peaking_db)"
done
for seed in $(seq 1 $samples); do
    echo "offset_sample = $seed $(bench_figure "$work/offset_$seed/run.log" vos_mv)"
done
exit $failed
