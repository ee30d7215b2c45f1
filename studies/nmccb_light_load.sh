#!/bin/bash
# Ideal NMCCB follower at the planned sizing, closed and stepped by 10 mV, then opened for the loop's
# unity-gain frequency and phase margin, once for each load on OUT.
# Usage: studies/nmccb_light_load.sh [LOAD ...]   (loads in F, default 100p 50p 25p 10p 0)
set -eu
loads=${*:-100p 50p 25p 10p 0}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

printf '%-6s %-10s %-8s %-10s %s\n' load ugf_mhz pm_deg peak_mv settled
for load in $loads; do
    cat > "$work/follower.sp" <<DECK
* ideal nmccb follower, load $load
.param gm1=12.5u gmbu=165u gm2=22u gmcg=25u gm3=350u
.param c1=4.6p c2=0.3p cs=0.3p cc1=3.3p cc2=2.5p
vp p 0 dc 0 ac 1 pulse(0 10m 1u 10n 10n 50u 100u)
ein in 0 p fb 1
efb fb 0 out 0 1
g1 0 v1 in 0 {gm1}
r1 v1 0 20meg
c1 v1 0 {c1}
g2 v2 0 v1 0 {gm2}
r2 v2 0 20meg
c2 v2 0 {c2}
g3 out 0 v2 0 {gm3}
r3 out 0 1meg
$( [ "$load" = 0 ] || echo "cl out 0 $load" )
* inner current buffer (common gate) and outer current buffer (mirror)
ccc2 out s {cc2}
gcgs s 0 s 0 {gmcg}
gcgd 0 v2 s 0 {gmcg}
cs s 0 {cs}
ccc1 out m {cc1}
gbud m 0 m 0 {gmbu}
gbuo v1 0 m 0 {gmbu}
cm m 0 0.3p
.control
set num_threads=1
tran 10n 60u
meas tran vmax max v(out) from=1u to=49u
meas tran vlate pp v(out) from=40u to=49u
let peak_mv = vmax * 1000
let late_mv = vlate * 1000
set peak_mv = \$&peak_mv
set late_mv = \$&late_mv
alter efb gain=0
ac dec 30 1 100meg
let gain_db = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac ugf when gain_db=0 fall=last
meas ac phu find phase when gain_db=0 fall=last
let ugf_mhz = ugf / 1e6
let pm_deg = phu + 180
echo "result \$&ugf_mhz \$&pm_deg \$peak_mv \$late_mv"
.endc
.end
DECK
    read -r ugf pm peak late < <(ngspice -b "$work/follower.sp" 2>/dev/null | awk '/^result/ {print $2, $3, $4, $5}')
    # settled: no more than 5x the step at its peak and under 0.1 mV peak to peak from 40 us to 49 us
    settled=$(awk -v p="$peak" -v l="$late" 'BEGIN {print (p < 50 && l < 0.1) ? "yes" : "no"}')
    printf '%-6s %-10.3g %-8.3g %-10.3g %s\n' "$load" "$ugf" "$pm" "$peak" "$settled"
done
