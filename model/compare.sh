#!/bin/bash
# The hand model beside ngspice for one netlist of hb_nmccb at tt: the model's report, the loop
# bench's figures, and .pz of the closed follower, whose zeros are the open loop's zeros.
# Usage: model/compare.sh NETLIST WORK   (hb_iref comes from cells/hb_iref.spice)
# Prints the model's report, then ngspice's figures as "name = value" and its roots as
# "pz_zero = RE IM" and "pz_pole = RE IM" in Hz. pz_poles and pz_zeros say "done", or "limit"
# when ngspice gave up at its iteration limit, which is a failed comparison.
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
    status=done
    grep -q 'iteration limit reached' pz_$kind.log && status=limit
    echo "${label}s = $status"
    # ngspice prints each root as "pole(N) = RE,IM" in rad/s
    awk -v label=$label -v kind=${label#pz_} '
        $1 ~ "^" kind "\\(" && $2 == "=" {
            split($3, part, ",")
            printf "%s = %.5e %.5e\n", label, part[1] / 6.283185307, part[2] / 6.283185307
            found++
        }
        END { if (!found) exit 1 }' pz_$kind.log || { echo "compare: .pz $kind printed no root" >&2; exit 1; }
done
