#!/bin/bash
# The hand model beside ngspice for one netlist of hb_nmccb at tt: the model's report, the loop
# bench's figures, and .pz of the closed follower, whose zeros are the open loop's zeros.
# Usage: model/compare.sh NETLIST WORK   (hb_iref comes from cells/hb_iref.spice)
# Prints the model's report, then ngspice's figures as "name = value" and its roots as
# "pz_zero = RE IM" and "pz_pole = RE IM" in Hz. pz_poles and pz_zeros say "done", or how the
# run failed (model/pz_roots.awk), which is a failed comparison. The linear deck of
# model/smallsignal.tcl, written from the same op print, follows with its roots as deck_pole and
# deck_zero (the zeros from its open loop), and its loop gain beside the bench's at 1 kHz, at
# the bench's crossing and at three times it as
# "deck_loop_NAME = HZ BENCH_DB DECK_DB BENCH_DEG DECK_DEG".
set -eu
cd "$(dirname "$0")/.."
source studies/corners.sh
[ $# -eq 2 ] || { echo "usage: model/compare.sh NETLIST WORK" >&2; exit 2; }
netlist=$1
work=$2
[ -s "$netlist" ] || { echo "compare: no netlist $netlist" >&2; exit 1; }
[ -s build/bench/loop_tb.spice ] || { echo "compare: no build/bench/loop_tb.spice, run make benches" >&2; exit 1; }
mkdir -p "$work"
root=$(pwd)
case $netlist in /*) ;; *) netlist=$root/$netlist ;; esac

model/op.sh tt cells/hb_iref.spice "$netlist" > "$work/tt.op"
tclsh model/report.tcl "$work/tt.op" 100

header() {
    corner_header tt typical typical 27 3.3
    echo ".include $root/cells/hb_iref.spice"
    echo ".include $netlist"
}

# loop bench, its title line replaced and $ROOT given as signoff gives it
{ header; echo ".param cload=100p"; sed -e 1d -e "s|\$ROOT\b|$root|g" build/bench/loop_tb.spice; } > "$work/loop.spice"

# .pz of the follower, poles and zeros in runs of their own
for kind in pol zer; do
    { header; cat <<DECK
Vsupply VDD 0 {vdd}
Vin INP 0 dc {vdd/2} ac 1
x1 INP OUT OUT VDD 0 hb_nmccb
Cload OUT 0 100p
.control
set num_threads=1
op
pz INP 0 OUT 0 vol $kind
print all
.endc
.end
DECK
    } > "$work/pz_$kind.spice"
done

# The linear deck from the same op print, in a folder of its own because it writes
# loop_gain.txt. Its .pz decks run 1000 times faster than the follower, because ngspice's pole
# search takes one of its own trial points for a root on the deck at the follower's speed. The
# zeros come from the open loop, whose zeros from INP are the follower's, because on the closed
# loop of the schematic the zero search stops at its iteration limit.
speedup=1000
mkdir -p "$work/deck"
core_devices cells/hb_iref.spice "$netlist" > "$work/deck/core.devices"
tclsh model/smallsignal.tcl "$work/tt.op" "$work/deck/core.devices" 100 pol $speedup > "$work/deck/pol.spice"
tclsh model/smallsignal.tcl "$work/tt.op" "$work/deck/core.devices" 100 zer $speedup open > "$work/deck/zer.spice"
tclsh model/smallsignal.tcl "$work/tt.op" "$work/deck/core.devices" 100 loop > "$work/deck/loop.spice"

cd "$work"
ngspice -b loop.spice > loop.log 2>&1 || { echo "compare: the loop bench failed, see $work/loop.log" >&2; exit 1; }
if grep -q '^Error' loop.log; then
    echo "compare: ngspice reported an error in the loop bench, see $work/loop.log" >&2
    exit 1
fi
for name in gain_db pole_hz gbw_mhz pm_deg; do
    value=$(awk -v name=$name '$1 == name && $2 == "=" { print $3 }' loop.log)
    [ -n "$value" ] || { echo "compare: the loop bench printed no $name" >&2; exit 1; }
    echo "bench_$name = $value"
done

for kind in pol zer; do
    ngspice -b pz_$kind.spice > pz_$kind.log 2>&1 || { echo "compare: .pz $kind failed, see $work/pz_$kind.log" >&2; exit 1; }
    label=$([ $kind = pol ] && echo pz_pole || echo pz_zero)
    awk -v label=$label -v kind=${label#pz_} -f "$root/model/pz_roots.awk" pz_$kind.log ||
        { echo "compare: .pz $kind printed no readable root" >&2; exit 1; }
done

cd deck
for kind in pol zer; do
    ngspice -b $kind.spice > $kind.log 2>&1 || { echo "compare: the deck's .pz $kind failed, see $work/deck/$kind.log" >&2; exit 1; }
    label=$([ $kind = pol ] && echo deck_pole || echo deck_zero)
    awk -v label=$label -v kind=${label#deck_} -v speedup=$speedup -f "$root/model/pz_roots.awk" $kind.log ||
        { echo "compare: the deck's .pz $kind printed no readable root" >&2; exit 1; }
done

# the deck's loop gain beside the bench's, on the same grid of frequencies
ngspice -b loop.spice > loop.log 2>&1 || { echo "compare: the deck's loop failed, see $work/deck/loop.log" >&2; exit 1; }
[ -s loop_gain.txt ] && [ -s ../loop_gain.txt ] || { echo "compare: no loop_gain.txt from the bench or the deck" >&2; exit 1; }
crossing=$(awk '$1 == "gbw_mhz" && $2 == "=" { print $3 * 1e6 }' ../loop.log)
awk -v crossing="$crossing" '
    FNR == 1 { file++; next }
    file == 1 { hertz[FNR] = $1; bench_db[FNR] = $2; bench_deg[FNR] = $3; rows = FNR }
    file == 2 { deck_hertz[FNR] = $1; deck_db[FNR] = $2; deck_deg[FNR] = $3 }
    END {
        split("1khz crossing three_times", names, " ")
        split(1e3 " " crossing " " 3 * crossing, targets, " ")
        for (n = 1; n <= 3; n++) {
            best = 0
            for (row = 2; row <= rows; row++)
                if (!best || (log(hertz[row] / targets[n])) ^ 2 < (log(hertz[best] / targets[n])) ^ 2)
                    best = row
            if (!(best in deck_hertz) || deck_hertz[best] != hertz[best]) {
                print "compare: the deck and the bench have no common frequency near " targets[n] " Hz" > "/dev/stderr"
                exit 1
            }
            printf "deck_loop_%s = %.6g %.5f %.5f %.4f %.4f\n", names[n], hertz[best],
                bench_db[best], deck_db[best], bench_deg[best], deck_deg[best]
        }
    }' ../loop_gain.txt loop_gain.txt
