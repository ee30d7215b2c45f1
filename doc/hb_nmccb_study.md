# hb_nmccb compensation study

hb_nmccb_core is a three-stage amplifier with nested Miller compensation through two current
buffers. Stage 1 (M1 to M5) drives V1, the common-source stage 2 (M6) drives V2 through the
common-gate device M8, and stage 3 (M9, with M10 as its load or, in the push-pull variant, as a
second driven device) drives OUT. CC2 feeds the output back into the source of M8 (node X),
which passes the current into V2. CC1 feeds it into the diode M11 of the outer buffer (node Y),
whose output M12 sinks the current from V1. Before any of it is drawn, we sized the loop on an
ideal small-signal model, with every gm and capacitance tied to the kit's own device figures at
ss_hot, and held each sizing to the follower rows of signoff/hb_nmccb.limits.toml at every load.

## Kit figures

`studies/nmccb_gmid.sh` runs single-device `op` points of nfet_g5v0d10v5 and pfet_g5v0d10v5
with the drain 1 V from the source and the gate servoed until the drain current equals the set
current. It covers 0.5, 2, 5 and 20 uA, L of 1, 2, 4 and 8 um and W/L from 0.5 to 100, at tt,
ss_hot and ss_cold, with the junction areas of a single-finger layout (0.29 um of diffusion).
It also runs the three fingers that the schematic draws for its bias and load, each at the
current one finger carries in the amplifier at that corner. These currents were read from
`model/op.sh CORNER` on commit 7b3689d, as the drain current of M10 over its 76 fingers, of M5
over 22 and of M3 over 4.

| Finger | Drawn as | tt | ss_hot | ss_cold |
|---|---|---|---|---|
| pfet W 1 L 8 | the reference's PMOS unit | 0.117 uA | 0.132 uA | 0.079 uA |
| nfet W 2.5 L 2 | the reference's NMOS unit | 0.119 uA | 0.134 uA | 0.078 uA |
| pfet W 2 L 16 | load mirror | 0.327 uA | 0.368 uA | 0.214 uA |

The rows below are the ones the model uses, at 0.1 uA per square of the ss_hot current unless
named. The grid rows are from `studies/nmccb_gmid.sh` on commit 2ac542f. The same script on
commit a65c276 (default corners) printed the same grid as before and the three drawn fingers,
whose rows are at each corner's own current from the table above.

| Device | Use | gm/ID tt | gm/ID ss_hot | gm/ID ss_cold | gmbs/gm | VA (V) | Cg (fF/um2) | Cd (fF/um) |
|---|---|---|---|---|---|---|---|---|
| nfet L 2 | pair, buffer mirror | 18.5 | 14.0 | 23.7 | 0.45 | 70.0 | 1.96 | 0.35 |
| nfet L 1 | M8, M9 | 18.8 | 14.2 | 24.1 | 0.43 | 22.8 | 1.76 | 0.35 |
| nfet L 1, 20 uA, W/L 100 | stage 3 at 0.2 uA per square | 18.2 | 13.8 | 23.2 | 0.42 | 24.2 | 1.79 | 0.34 |
| pfet L 2 | M6 | 16.4 | 13.7 | 18.8 | 0.33 | 12.8 | 1.30 | 0.39 |
| pfet L 1 | M10 in push-pull | 18.0 | 14.2 | 21.8 | 0.32 | 10.5 | 1.31 | 0.39 |
| pfet W 4 L 8, 0.5 uA | the plan's unit source, never drawn (M3, M4, M13, M14, class-A M10 in the sweeps) | 7.9 | 6.8 | 8.9 | 0.32 | 55.3 | 1.71 | 0.40 |
| pfet W 1 L 8, one finger | unit source: M10 (76 fingers), M13 and M14 (11 each), M16 (4) | 7.9 | 6.2 | 10.5 | 0.33 | 50.0 | 1.71 | 0.44 |
| nfet W 2.5 L 2, one finger | unit sink: M5 (22 fingers), M7 (20) | 18.3 | 13.8 | 23.7 | 0.45 | 26.7 | 1.95 | 0.37 |
| pfet W 2 L 16, one finger | load mirror M3, M4 (stage 2 M6 is the same finger at 0.43 uA) | 4.6 | 3.6 | 6.6 | 0.33 | 83.8 | 1.92 | 0.44 |

Columns that name no corner are at ss_hot. The gate capacitance includes overlap. The nfet's VA
at L 2 falls with its width in this kit, so the drawn sink reads 26.7 V where the plan's W 10 um
sink read 70 V (at 0.5 uA and ss_hot the grid gives 27.8 V at W 1 um and 42.4 V at W 4 um). The
gate-drain capacitance is below 1 aF per um of width at these densities (for example 0.5 aF/um
for the nfet of L 1), so the model leaves out the Miller coupling of M6 and M9. The
weak-inversion ceiling is reached at about 0.1 uA per square: at 20 uA an nfet of L 1 reads 10.3
at W/L 20 and 13.8 at W/L 100 at ss_hot, so stage 3 needs its W/L of about ten per uA.

## The ideal model

`studies/nmccb_ideal.sh` builds one ngspice deck a point from transconductors, resistors and
capacitors only, on the five nodes V1, V2, OUT, X and Y. D1, the mirror pole of stage 1, is left
out. The follower is closed by a voltage source that drives the input pair with the input minus
the output, so the loop gain is the open-loop gain A(s) and is read by setting that source's
feedback to zero.

| Element | Between | Value |
|---|---|---|
| g1 | into V1 | gm1 (INP - OUT) |
| r1, c1 | V1 to ground | 1 / (gds2 + gds4 + gds12 + gds14), C1 |
| gbu | out of V1 | gmBU vy |
| g2 | out of V2 | gm2 v1 |
| r2, c2 | V2 to ground | 1 / (gds6 + gds8 gds7 / gmCG), C2 |
| gcg | into V2 | gmCG vx |
| g3 | out of OUT | gm3 v2 |
| r3, cpar, cl | OUT to ground | 1 / (gds9 + gds10), drain capacitance, load |
| cc2 | OUT to X | CC2 |
| gx, cx | X to ground | gmCG + gds8 + gds7, Cx |
| cc1 | OUT to Y | CC1 |
| gy, cy | Y to ground | gmBU + gds11 + gds13, Cy |

Every bias current is a whole number of reference units, and each gm is sized at ss_hot, where
the unit is 0.554 uA, with the gm/ID above. Every device in the signal path sits at 0.1 uA per
square of its ss_hot current, so its area grows with its current. The bias sinks (M5, M7) copy
the reference's NMOS unit, fingers of W 2.5 um and L 2 um, and the sources (M13, M14, M16 and
the class-A M10) copy its PMOS unit, fingers of W 1 um and L 8 um, four fingers to a unit as in
the reference's diodes. The load mirror M3, M4 is drawn as fingers of W 2 um and L 16 um. Each
node capacitance is the sum of what its devices bring at those sizes, so a larger gm always
comes with its capacitance. The sweeps and the best points below were run with the plan's units
instead, a pfet of W 4 um and L 8 um for the sources and the load mirror and an nfet of W 10 um
and L 2 um for the sinks, neither of which was drawn.

| Node | Capacitance |
|---|---|
| V1 | gate of M6, drains of M2, M4, M12 and M14, and an added capacitor C1add |
| V2 | gate of M9 (and of M10 in push-pull), drains of M6 and M8 |
| X | gate and source of M8, drain of M7 |
| Y | gates of M11 and M12 (2 Cg times the mirror area), drains of M11 and M13 |
| OUT | drains of M9 and M10, besides the load |

CC1, CC2 and C1add are MIM capacitors and are taken at 1.115 times nominal. M6 and M8 carry the
same current, so stage 2 is sized for whichever of gm2 and gmCG needs more, and the other device
is taken to reach its smaller gm in stronger inversion. Its capacitance is still counted at the
weak-inversion size, which overstates it. In push-pull, M10's gate is driven from V2 through a
level shift that the model takes as ideal (gain 1, no pole), with one unit of current. gm3 is
then the sum of both devices' gm at the same quiescent current.

The current is counted in units: the tail (two per side), stage 2, stage 3, both legs of the
outer buffer (M13 into M11 and M14 into V1), one unit for the VCG bias and one for the push-pull
level shift. At ff_hot, sign-off's highest-current case, a unit is 0.771 uA and the reference
draws 1.600 uA, of which 0.141 uA is its start-up's static draw. With the resistor coefficient
applied, the unit is 0.963 uA and the reference 1.958 uA (doc/hb_iref_study.md). The outer buffer's offset share is sigma VT times gmBU/gm1, with
sigma VT = 8.2 mV um over the root of the mirror's W L.

Since commit 94024ca, `studies/nmccb_plan.awk` takes the sinks, the sources and the load mirror
from the drawn rows of the table in "Kit figures". Their drain capacitance counts four fingers a
unit (4 um of pfet drain and 10 um of nfet drain), and the load mirror 3.0 um of W 2 L 16 drain
a unit at its own density. At ss_hot the sink's VA falls from 70 V to 26.7 V, the source's from
55.3 V to 50.0 V, and the load mirror's is 83.8 V. The drain capacitance rises from 0.40 to 0.44
fF/um for the source and from 0.35 to 0.37 fF/um for the sink. We re-ran the four best points on
that commit with `studies/nmccb_ideal.sh size`, `point` and `poles`, one ngspice run at a time,
and 6225 and the two clean bests at ss_cold as well (6225 also with the coefficient). The
sweep's result lines were not kept, so we rebuilt the sizings from the rounded figures of the
section "The best points". With the plan of commit 7b3689d the rebuilt sizings give that
section's figures within their last digit, except 14461, which reads 60.8 deg and 7.4 % where
the table has 60.6 deg and 7.5 %.

| Point | Variant | n1 | nb | n2 | n3 | rho | cc1 (pF) | cc2 (pF) | c1add (pF) | ab (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| 13501 | classa | 2 | 8 | 4 | 6 | 2.206 | 3.596 | 3.139 | 5.04 | 935.25 |
| 14461 | pushpull | 2 | 7 | 7 | 7 | 2.960 | 3.516 | 3.498 | 4.574 | 664 |
| 6390 | pushpull | 1 | 1 | 6 | 16 | 2.045 | 6.547 | 6.852 | 1.563 | 77.5 |
| 6225 | pushpull | 1 | 2 | 6 | 16 | 6.19 | 1.787 | 5.111 | 0.478 | 187 |

With the drawn figures no point moves by more than 0.001 MHz of GBW, 0.1 deg of margin, 0.03 %
of overshoot, 0.005 us of settling, 0.001 of drive or 0.0002 of damping ratio, so the clean
bests still draw 1.72 and 1.52 times stage 3's bias at ss_cold. Only the DC gain moves, by
-0.4 dB to +0.6 dB at ss_hot and by -0.9 dB (6225) to -2.2 dB (13501) at ss_cold, where the
source's VA falls from 40.2 V to 28.8 V. Point 6225 now reads 0.713 MHz and 71.4 deg at ss_hot
with 122.0 dB, 0.735 MHz and 71.5 deg at ss_cold with 126.2 dB, and 0.629 MHz with the
coefficient. The sweep itself was not re-run.

Two differences between the model and the schematic remain. The model's unit is the reference's
IOUT at half supply (0.554 uA at ss_hot), while four drawn fingers carry 0.528 uA (PMOS) and
0.534 uA (NMOS) in the amplifier at ss_hot, 4 % to 5 % less. Every VA is read 1 V from the
source, but M7 sits 0.22 V from its source at ss_hot in the schematic, where
`model/op.sh ss_hot` reads a VA of 3.3 V. Worked by hand at 6225, even that value would raise
gx by 1.3 % and lower r2 by 0.7 %.

## How a point is judged

Each point is stepped by 10 mV as a follower with 1, 10, 25, 50 and 100 pF on OUT, 15 us after
the edge, and its closed-loop gain is swept for peaking at each load. The loop gain is then
swept at 100 pF from 10 uHz to 1 GHz. `studies/nmccb_measure.awk` reads each run's data and
`studies/nmccb_summary.awk` judges the points.

| Figure | Limit | Read from |
|---|---|---|
| settling | within 1 % of the step by 10 us, at every load | the first sample back in the band after the last one outside it |
| overshoot | at most 25 %, at every load | the peak after the edge |
| peaking | at most 3 dB, at every load | the closed-loop gain over its value at 1 kHz |
| small-signal step | the current the steepest slope draws through the load, CC1 and CC2 within stage 3's bias, through CC2 within M8's, through CC1 within the buffer's | the step's steepest slope |
| GBW | at least 0.5 MHz | the loop gain's 0 dB crossing, at 100 pF |
| phase margin | at least 55 deg | the same crossing; none when the gain crosses 0 dB other than once |
| DC gain | at least 90 dB | the loop gain at 10 uHz |
| buffer offset | at most 1.2 mV sigma | sigma VT gmBU/gm1 |

A run that stops early, which a diverging follower does when its output overflows, counts as not
settled. A run that leaves no data, or data that does not parse, fails the whole summary.

The small-signal check is ours. An ideal model cannot slew, yet a class-A stage 3 can source
only its bias, and M8 and M11 turn off when CC2 or CC1 draws more than their current. A point
whose 10 mV step would need more than that is not linear in the real circuit, whatever the
model says.

## How the figures were made

Every sweep below was run from commit f2d6cd9 by the commands that follow, once for each
variant (classa and pushpull). The bases files are written by the summary's keep option, which
keeps the 20 cheapest passing points, the 20 cheapest within the buffer's budget and the 20
cheapest of those with a clean crossing.

```
studies/nmccb_ideal.sh sweep VARIANT 3000 1 > broad.txt
awk -v keep=bases1.txt -f studies/nmccb_summary.awk broad.txt
studies/nmccb_ideal.sh sweep VARIANT 1500 2 bases1.txt 4001 > round1.txt
cat broad.txt round1.txt | awk -v keep=bases2.txt -f studies/nmccb_summary.awk
studies/nmccb_ideal.sh sweep VARIANT 1500 3 bases2.txt 6001 > round2.txt
studies/nmccb_ideal.sh sweep --clean VARIANT 3000 4 none 10001 > clean.txt
awk -v keep=bases3.txt -f studies/nmccb_summary.awk clean.txt
studies/nmccb_ideal.sh sweep --clean VARIANT 1500 5 bases3.txt 13001 > clean_round.txt
```

The broad draws are uniform in the units (gm1 1 to 8 units a side, gmBU 1 to 12, stage 2 1 to
12, stage 3 4 to 48 for class-A and 2 to 28 for push-pull) and log-uniform in gmCG/gm2 (0.5 to
6), CC1 (1 to 16 pF), CC2 (0.5 to 12 pF), C1add (0.1 to 16 pF, or none for a fifth of the
draws) and the buffer mirror's area (10 to 2000 um2), all nominal. A round draws around its
bases, with each unit count moved by up to one (two for stage 3) and each ratio and capacitor
scaled by 0.8 to 1.25. A clean draw is kept only when its hand figures give gm1/CC1 of at least
0.5 MHz, an outer zero gmBU/(CC1 + Cy) at least twice that, and the buffer within budget, so
that those sweeps spend their runs where the first rounds found few points. The 10500 results
of a variant were then summarised together by `awk -v expected=10500 -f
studies/nmccb_summary.awk` on commit 179ac73, whose defaults judge exactly as f2d6cd9 does. The
single-point checks (`studies/nmccb_ideal.sh size`, `point`, `poles` and `roots`) were run on
commit 179ac73.

## Where the loop settles

Of 10500 points a variant, these pass every row at ss_hot.

| | class-A | push-pull |
|---|---|---|
| settle, peak and stay small-signal at every load | 3474 | 3282 |
| cross 0 dB other than once | 1095 | 1119 |
| under 55 deg at the single crossing | 2309 | 2329 |
| under 0.5 MHz at the single crossing | 1108 | 1288 |
| pass every row | 2394 | 2105 |
| and keep the buffer within 1.2 mV | 1513 | 1394 |
| and have a clean crossing | 1066 | 940 |
| least current at ff_hot, every row | 23.1 uA (28 units) | 20.7 uA (25 units) |

No point fell under 90 dB of DC gain. The passing points span these ranges.

| Figure | class-A | push-pull |
|---|---|---|
| gmBU/gm1 | 0.5 to 13 | 0.43 to 9 |
| gmCG/gm2 | 0.44 to 7.4 | 0.60 to 7.3 |
| gm3 | 47 to 386 uS | 94 to 456 uS |
| C1 | 0.64 to 22 pF | 0.65 to 22 pF |
| CC2/CC1 | 0.19 to 8.4 | 0.26 to 5.4 |
| wp3 over gm1/CC1 | 0.22 to 37 | 0.31 to 20 |
| outer zero over wp3 | 0.027 to 7.8 | 0.048 to 6.3 |
| inner crossing over wp3 | 0.62 to 49 | 0.92 to 51 |
| common-gate pole over inner crossing | 0.047 to 12 | 0.036 to 9.6 |

Three things stand out. First, gm3 need not reach 2 pi GBW CL (314 uS). Points with gm3 of
47 uS (class-A) settle at every load with 0.58 MHz at 100 pF, because the inner loop and the
cancelled common-gate pole keep the output pole out of the crossing. In push-pull the least
gm3 that passes is 94 uS, and the limit there is the small-signal check, because the same gm3
comes with half the current. Second, the nesting conditions of the hand model hold at only 192
of the 2394 passing class-A points and 107 of the 2105 push-pull ones, and only 30 % and 18 % of
the nested points pass, so they are neither needed nor enough here. Third, a large share
of the cheapest points has gmBU close to gm1. Above the outer zero the loop gain flattens at
about (gm1/CC1)/(gmBU/(CC1 + Cy)), and with that ratio near 1 the gain rests on a shelf close to
0 dB, which a resonance of the local loops lifts through 0 dB once. Such a point meets the GBW
row with gm1/CC1 well under 0.5 MHz (point 6390 below reads 0.93 MHz on gm1/CC1 of 0.17 MHz),
and its margin hangs on where the shelf sits. We therefore also pick points with a clean
crossing, gm1/CC1 of at least 0.5 MHz and the outer zero at least twice that.

## The best points

Each figure is at ss_hot except the current. The least damping ratio is that of the closed-loop
poles from `.pz` over 0, 1, 10, 25, 50 and 100 pF.

| Figure | class-A 13501 | push-pull 14461 | push-pull 6390 | push-pull 6225 |
|---|---|---|---|---|
| picked as | least current, buffer in budget, clean | least current, buffer in budget, clean | least current, buffer in budget | recommended |
| gm1, gmBU | 15.5, 62.1 uS | 15.5, 54.3 uS | 7.76, 7.76 uS | 7.76, 15.5 uS |
| gm2, gmCG | 20.4, 45.0 uS | 26.6, 78.8 uS | 33.0, 67.5 uS | 10.9, 67.5 uS |
| gm3 | 47.2 uS | 110 uS | 252 uS | 252 uS |
| CC1, CC2 | 4.01, 3.50 pF | 3.92, 3.90 pF | 7.30, 7.64 pF | 1.99, 5.70 pF |
| C1, Cy | 5.83, 3.75 pF | 5.38, 2.67 pF | 1.93, 0.31 pF | 0.73, 0.75 pF |
| gm1/CC1, outer zero over it | 0.62 MHz, 2.07 | 0.63 MHz, 2.08 | 0.17 MHz, 0.96 | 0.62 MHz, 1.45 |
| GBW, phase margin at 100 pF | 0.58 MHz, 57.8 deg | 0.66 MHz, 60.6 deg | 0.93 MHz, 62.1 deg | 0.71 MHz, 71.5 deg |
| worst overshoot, settling | 8.8 %, 1.53 us | 7.5 %, 1.37 us | 0 %, 7.39 us | 0 %, 1.46 us |
| worst drive of a bias | 0.99 | 0.89 | 0.56 | 0.49 |
| least damping ratio | 0.171 (1 pF) | 0.194 (1 pF) | 0.090 (10 pF) | 0.108 (10 pF) |
| buffer share | 1.07 mV | 1.11 mV | 0.93 mV | 1.20 mV |
| units | 31 | 34 | 28 | 30 |
| current at ff_hot | 25.4 uA | 27.7 uA | 23.1 uA | 24.6 uA |
| with the coefficient | 31.7 uA | 34.6 uA | 28.8 uA | 30.7 uA |

The class-A best is cheaper than the push-pull best with a clean crossing, because at gm3 of
47 uS stage 3 costs only 6 units, while push-pull spends its half current on a larger gm3 to
pass the small-signal check. Neither clean best holds at ss_cold, though. There the unit falls
to 0.331 uA while gm/ID rises from 14 to 24, so every gm and the follower's speed stay about the
same while every bias is 0.6 times smaller, and the steepest step draws 1.72 times stage 3's bias for 13501 and 1.52 times for 14461. The loop itself
still settles there (GBW 0.60 and 0.68 MHz, 57 and 60 deg), but the real stage 3 would slew on
the 10 mV step. With the coefficient the unit falls further to 0.283 uA, and gm and bias fall
together, so the drive is the same.

The ss_cold and coefficient cases were run with `studies/nmccb_ideal.sh size VARIANT SIZING
ss_cold` (and `ss_cold_coefficient`), which keeps the ss_hot devices and takes the ss_cold unit
(0.331 uA, or 0.283 uA with the coefficient) and ss_cold's device figures.

## Recommended point

We recommend push-pull point 6225. It meets every row at ss_hot with the buffer in budget, and
unlike the clean bests it also passes at ss_cold and with the coefficient, with the steepest step
drawing 0.49 of a bias at ss_hot and 0.86 at ss_cold. Its crossing is clean in the sense that
matters (gm1/CC1 is 0.62 MHz and the gain falls through 0 dB at -20 dB a decade), although its
outer zero is only 1.45 times gm1/CC1 and so misses our rule of two. Point 6390 is 2 units
cheaper but its GBW rests on the shelf described above. Every current is a whole number of
units, and the sizes follow the model's rules (0.1 uA per square at ss_hot for signal devices,
unit copies for sinks and sources).

| Branch | Units | Devices | Figures at ss_hot |
|---|---|---|---|
| tail (M5) | 2 | M1, M2 at 0.554 uA each; M3, M4 unit sources | gm1 7.76 uS |
| outer buffer feed (M13 into M11) | 2 | M11, M12 of 187 um2 each (about W 45 um, L 4.1 um) | gmBU 15.5 uS, Cy 0.75 pF |
| outer buffer return (M14 into V1) | 2 | M12 sinks what M14 returns | |
| stage 2 (M6, M8, M7) | 6 | M8 at 0.1 uA per square, M6 in strong inversion (gm/ID 3.3) | gm2 10.9 uS, gmCG 67.5 uS |
| stage 3, push-pull (M9, M10) | 16 | M9 and M10 at 0.1 uA per square, L 1 um | gm3 252 uS (two times 126 uS) |
| VCG bias (M15, M16) | 1 | | |
| level shift to M10's gate | 1 | | |
| total | 30 | | 24.6 uA at ff_hot, 30.7 uA with the coefficient, 15.8 uA at tt |

| Capacitor | Nominal | At the high corner |
|---|---|---|
| CC1 (OUT to Y) | 1.79 pF | 1.99 pF |
| CC2 (OUT to X) | 5.11 pF | 5.70 pF |
| C1add (V1 to VSS) | 0.48 pF | 0.53 pF, 0.73 pF on V1 with the devices |

| Case | GBW | Phase margin | Worst overshoot | Worst settling | Drive | Least damping |
|---|---|---|---|---|---|---|
| ss_hot | 0.71 MHz | 71.5 deg | 0 % | 1.46 us | 0.49 | 0.108 (10 pF) |
| ss_cold | 0.74 MHz | 71.5 deg | 0 % | 1.43 us | 0.86 | 0.106 (10 pF) |
| ss_cold with the coefficient | 0.63 MHz | 71.5 deg | 0 % | 1.67 us | 0.86 | 0.106 (10 pF) |

The DC gain is 122 dB at ss_hot and 127 dB at ss_cold. The buffer's share is 1.20 mV sigma, at
the edge of its budget. Its two sources carry 1.1 uA at ss_hot against gm1 of 7.76 uS, so a
1 mV share from them needs their currents matched to 0.7 %, which long or degenerated sources
must provide. The current exceeds 30 uA by 0.7 uA when the coefficient is applied, so the
supply row holds in simulation and is a listed risk in silicon.

## The hand model's derivation

The open-loop roots from `studies/nmccb_ideal.sh roots` at 100 pF were compared with the hand
figures at 6225, 13501 and 14461. The two zeros agree within 0.5 % once the buffer input
capacitances are included (at 6225, 1.86 MHz against gmCG/(CC2 + Cx) of 1.85 MHz, and 0.902 MHz against
gmBU/(CC1 + Cy) of 0.899 MHz). The poles do not factor as the derivation assumes. Besides the
dominant pole there are two complex pairs. The lower pair, which stands for wp3 = gm2 CC1/(C1
CC2), has a magnitude 1.08 (6225) to 1.47 (13501) times wp3 and a damping ratio of 0.7 to 0.9.
The upper pair, which stands for the pole that the inner zero should cancel, sits 1.1 (14461)
to 1.9 (6225) times above that zero. The derivation is a guide to which capacitor moves which
root, not to their values.

## Limits of the model

The figures above come from an ideal model, and these are the places where it is known to be
kind to the design.

- The push-pull level shift is ideal (gain 1, no pole), and its current is taken as one unit.
- A device that reaches a smaller gm in strong inversion keeps the capacitance of its
  weak-inversion size, and the input pair's area follows its current, so the pair's own offset
  is not held to any budget. At 6225 the pair devices are only about 22 um2, which alone gives
  about 1.7 mV sigma.
- The small-signal check takes the quiescent current as the limit in push-pull as well, which
  is conservative for a stage whose gate drive can raise its current, and optimistic in class-A
  only where M9 can sink more than M10 sources.
- D1, the MIM capacitors' top-plate parasitics, routing and the gate-drain coupling of M6 and M9
  are left out. Every gm is taken at the corner's gm/ID with no body effect except on M8.
- `.pz` gave up with its iteration limit at 0 pF for point 6252, so that point's damping was not
  found, and the sweep does not use `.pz` at all. A diverging follower whose initial error sits
  inside the 1 % band would pass the step rows, and only the pole check at a chosen point would
  catch it.
- The sweep is random and is not an optimum. A cheaper point may exist, above all in push-pull.

## The schematic at tt

This section describes the schematic as the first part of the study left it (commit b2b4c86). Attempt 1 of the second part changed seven of its sizes, and the section "The design to be laid out" gives the sizes now in the table.

The schematic (xschem/hb_nmccb_core.sch, written from xschem/hb_nmccb_core.table) follows the topology of the NMCCB paper, Section IV, with three additions that the transistor-level runs asked for. It is the class-A attempt, sized by hand on the transistor netlist at tt and then run at the five corners, and it was drawn before the ideal sweeps above had finished. Every bias current but one pair is a copy of the reference's unit (0.494 uA at tt, in the hb_iref study, section "As ngspice simulates it"), four fingers of W 1 L 8 for the PMOS unit and W 2.5 L 2 for the NMOS unit. The buffer's sources M13 and M14 were drawn W 2 L 16, with the unit's W/L but not its geometry, until the redraw of section "The design to be laid out".

The figures of this section that name no other run were first read from exploratory runs on a parameterised copy of the netlist, made by hand and not committed. They have been rerun with `studies/nmccb_edit.sh` on commit c8c7bac. The script takes hb_nmccb_core as a given commit has it, applies named edits to a copy (a device and its new value, such as `tail=20`, `R1=28` or `M15.L=10`), and runs the hand model (`model/op.sh` and `model/report.tcl`) and, with `-b`, the loop, step and supply benches of commit c8c7bac at the corners given. Every command below ran on commit c8c7bac. The base run is `studies/nmccb_edit.sh -k FOLDER -b loop,step,supply b2b4c86 locked none`, the first part's schematic unedited at the five corners, with its op prints and reports kept in FOLDER. Where a rerun differs from the exploratory figure, the rerun's figure stands and the old one is given beside it. A figure that cannot be rerun says why. The benches now keep gmin stepping (section "Operating points of the benches"), which moves some loop and step figures slightly.

The currents, capacitances and R1 in the table are the base run's op print and report at tt (FOLDER/tt/model.op and FOLDER/tt/report.txt).

| Devices | Role | Size | Current at tt |
|---|---|---|---|
| M1, M2 | NMOS input pair | W 10 L 4, 4 fingers each | 0.95 uA each |
| M3, M4 | PMOS load mirror | W 2 L 16, 4 fingers each | 0.95 uA each |
| M5 | tail | 16 unit fingers (4 units) | 1.90 uA |
| M6 | stage 2, common source | W 2 L 16, 6 fingers | 2.67 uA |
| M7, M8 | stage-2 sink (24 unit fingers) and common-gate buffer (W 20 L 0.5, 2 fingers) | | 2.67 uA |
| M9, M10 | stage 3, class-A: NMOS driver W 10 L 0.5, 4 fingers, PMOS source 64 unit fingers | | 7.49 uA |
| M11, M12 | outer buffer's mirror | W 20 L 4, 6 fingers each | 1.99 uA each |
| M17, M18 | cascodes of that mirror | W 10 L 1, 2 fingers each | |
| M13, M14 | feed and return sources of the buffer | W 2 L 16, 24 fingers each | 1.99 uA each |
| M15, M16 | gate bias of M8 | W 1 L 2 diode fed by one unit | 0.48 uA (0.49 uA in the exploratory run) |
| CC1 (C1) | outer compensation, OUT to Y | 9 MIM units of 15 um by 15 um | 4.13 pF |
| CC2 (C2) | inner compensation, OUT to X | 5 units | 2.30 pF |
| R1, C3 | damping of V1 | res_xhigh_po W 1.41 L 40 (59.1 kOhm), 12 units (5.51 pF) to VDD | |

The reference's IOUT test sink is tied to VSS in hb_nmccb, so it carries no current.

The additions, in the order the runs showed them:

1. **Damping of V1.** The V1 local loop (OUT, CC1, the mirror, V1, stage 2 and the inner integrator) has its second pole at the buffer's input, gmBU/(CC1 + Cy), which is the outer zero. With the zero near twice GBW for the offset budget, there is no room for the V1 loop to cross unity between GBW and that pole. With a plain capacitor at V1 the follower rang or diverged at 1 MHz to 1.4 MHz for every C1 we tried (4 pF to 8.5 pF, phase margins of 8 to 22 degrees). These figures are not reproducible, because the sizing they were read on predates the first committed netlist (commit 7592518, which already has R1) and was not kept. R1 in series with C3 puts a zero at 1/(R1 C3), 0.49 MHz at tt (the base run), which cancels that pole in the V1 loop. Too large a resistor lets the inner loop's pair at 2 MHz to 2.5 MHz take over (6.8 dB of peaking at 60 kOhm in the first sizing, which was not committed, so this figure is not reproducible either). R1 is 59 kOhm in the final sizing, which held ff_hot. The first committed netlist had R1 of 30 um, 44.3 kOhm at tt, and there the loop bench reads 54.2 degrees at ff_hot (`studies/nmccb_edit.sh -k FOLDER -b loop 7592518 tt,ff_hot none`), where the exploratory run read 53 degrees. The ideal model above has no such branch and finds settling points without it. It leaves out D1, whose pole is near 2 MHz here (2.0 MHz at tt in the base run), and the drain and gate-drain capacitances of the real devices.
2. **Cascoded buffer mirror.** The outer buffer's bias current returns through V1, so any difference between the current M12 sinks and the current M14 supplies appears at the input as that difference over gm1. With a plain mirror M12's drain sat at V1 (1.72 V) and M11's at Y (0.80 V), and M13 and M14 saw the same difference in the other direction. The systematic offset was -4.8 mV. The plain mirror was never committed, so these three figures are not reproducible. M17 and M18 hold M12's drain at Y and put M13's drain near V1, which brought it to 0.24 mV. The loop bench's op of the first committed netlist puts OUT 0.24 mV above INP at tt (the run on 7592518 above), and that of the first part's schematic 0.01 mV below it (the base run).
3. **Gate bias of M8.** With M15 a W 1 L 10 diode, the source of M8 sat at 0.47 V at ff_hot while V2 was 0.54 V, so M8 left saturation and the follower oscillated. The sizing on which it oscillated was not committed. The same diode on the first part's schematic (`studies/nmccb_edit.sh -b loop,step b2b4c86 ff_hot M15.L=10`) puts X at 0.466 V and V2 at 0.536 V at ff_hot. The follower there rings rather than oscillates at 100 pF: the loop bench reads 18.3 degrees of margin and 12.0 dB of peaking at 0.95 MHz, and the step overshoots by 70.6 % and settles in 7.62 us. A W 1 L 2 diode keeps X between 0.13 V and 0.23 V at every corner, and V2 is at least 0.54 V (0.128 V to 0.234 V and 0.536 V in the base run).

Two more findings changed the sizes. The kit divides each device's threshold mismatch by the root of its mult parameter, and the symbols' lvs_format leaves mult out, so every finger of a device drew the same random value and the 40-sample offset read 5.7 mV sigma (6.26 mV in the offset bench's first run). The netlists now carry mult beside m (see the Makefile), and the same schematic read 2.1 mV. These three offset figures are not reproduced here. They come from the offset bench's Monte Carlo draws, which only sign-off runs, and the netlist with mult and the old sizes was never committed (commit 6d7f2ae added mult and resized the buffer at once). The outer buffer was then made cheaper and quieter at once: its mirror doubled to 6 fingers, its sources cut to 24 fingers (1.99 uA instead of 2.81 uA at tt, from the base run and from `studies/nmccb_edit.sh -k FOLDER 3c5d9c7 tt none`, where the exploratory run read 2.89 uA), and CC2 and C3 raised to 5 and 12 units to hold the margin at ff_cold and ff_hot.

### Figures on the schematic

`signoff run signoff/hb_nmccb.toml` on commit b2b4c86, every figure on the schematic (ROW/schematic), at 100 pF unless a load is named.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_dc (dB) | at least 90 | 121.3 | 118.1 | 122.7 | 124.6 | 118.4 |
| gbw (MHz) | at least 0.5 | 0.583 | 0.423 | 0.469 | 0.854 | 0.754 |
| phase_margin (deg) | at least 55 | 72.6 | 74.2 | 80.7 | 68.9 | 61.6 |
| peaking (dB) | at most 3 | 0.13 | 0.13 | 0.01 | 0.16 | 0.48 |
| overshoot (%) | at most 25 | 4.3 | 4.1 | 2.1 | 17.7 | 12.2 |
| settling (us) | at most 10 | 1.85 | 2.72 | 2.34 | 1.27 | 1.31 |
| supply_current (uA) | at most 30 | 17.46 | 20.18 | 11.28 | 16.08 | 28.08 |
| noise_1k (nV/rtHz), stretch | at most 100 | 177 | 219 | 152 | 146 | 206 |

At 1 pF to 50 pF the worst figures over the five corners are 0.34 dB of peaking (ff_hot, 50 pF), 5.8 % of overshoot (ff_hot, 25 pF) and 2.84 us of settling (ss_hot, 1 pF). The offset over the 40 samples at tt is 0.20 mV mean and 1.53 mV sigma, so mean plus 3 sigma is 4.78 mV against 6 mV. Power-up takes 36.5 us at worst (ss_cold, 10 us ramp) and 0 on the 1 ms ramp. The slew stretch row reads 0.065 V/us to 0.11 V/us on the rising edge, where the class-A source M10 charges 100 pF with 7.5 uA, and 0.44 V/us to 0.81 V/us on the falling edge.

Every amplifier row holds at tt. gbw is short at ss_hot (0.423 MHz) and ss_cold (0.469 MHz), and that row stood as hb_nmccb:spec:gbw/schematic in signoff/pending until attempt 1 closed it. Raising the tail to 5 units (20 fingers) lifts GBW at ss_hot to 0.522 MHz but brings a closed-loop peak of 2.25 dB at 2.40 MHz at ff_cold with 35.2 % overshoot (`studies/nmccb_edit.sh -b loop,step b2b4c86 ss_hot,ff_cold tail=20`, where the exploratory run read 36 %), so closing the corners is left to the recorded attempts of the next part of the study, starting from this class-A schematic and the push-pull point 6225. The current at the highest-current corner (ff_hot) is 28.08 uA, inside 30 uA.

### Hand model and offset budget

The hand model (doc/hb_nmccb_model.md) on the same schematic at tt predicts 121.29 dB, a dominant pole at 0.621 Hz, 0.579 MHz and 72.6 degrees from its nodal network, against 121.28 dB, 0.620 Hz, 0.583 MHz and 72.6 degrees from the loop bench (tests/pz.test). The base run gives the same figures from both, and its report at tt gives the closed form and the offset budget below. The paper's closed form gives 0.723 MHz and 70.9 degrees, because gm1/CC1 leaves out the third pole. Its offset budget is 0.92 mV for the pair, 0.42 mV for the load mirror, 1.03 mV for the buffer's mirror, 0.60 mV for the buffer's sources and 0.01 mV for the second stage, 1.56 mV sigma in all, against 1.53 mV sigma from the 40 samples of the offset bench.

### Input pair

The pair is NMOS because its tail keeps more headroom than a PMOS tail would. The plan's single-device figure leaves a PMOS pair's tail about 0.36 V at ss, -40 C and 3.0 V with the input at 1.5 V. That figure is not reproducible here, because the single-device run behind it is not in the repository, and a PMOS pair is a change of topology rather than a named edit. `studies/nmccb_headroom.sh` on commit 64a0d49 gives the NMOS tail's drain-source voltage at every locked corner and crossing with INP at half the supply, and the least margin of any core device over its saturation voltage.

| Corner | VDD (V) | Tail VDS (V) | Tail VDSAT (V) | Least margin (V) | Device |
|---|---|---|---|---|---|
| tt | 3.30 | 0.644 | 0.054 | 0.121 | XM7 |
| ss_hot | 3.00 | 0.613 | 0.072 | 0.134 | XM7 |
| ss_cold | 3.00 | 0.457 | 0.039 | 0.089 | XM7 |
| ff_cold | 3.60 | 0.705 | 0.042 | 0.115 | XM7 |
| ff_hot | 3.60 | 0.857 | 0.078 | 0.157 | XM7 |
| ff_hot_3v0 | 3.00 | 0.631 | 0.077 | 0.157 | XM7 |
| ss_cold_low | 3.00 | 0.448 | 0.042 | 0.091 | XM7 |
| ff_hot_high | 3.60 | 0.871 | 0.072 | 0.151 | XM7 |
| sf_cold | 3.30 | 0.617 | 0.040 | 0.126 | XM7 |
| sf_hot | 3.30 | 0.772 | 0.075 | 0.166 | XM7 |
| fs_cold | 3.30 | 0.544 | 0.040 | 0.077 | XM7 |
| fs_hot | 3.30 | 0.698 | 0.075 | 0.123 | XM7 |

The tail keeps at least 0.448 V (ss_cold_low), and every device stays in saturation. The tightest is the stage-2 sink M7, 77 mV over its saturation voltage at fs_cold. The hand model's op print of the same netlist at tt (the base run's FOLDER/tt/model.op) gives the same tail voltage, 0.644 V, and 0.174 V across M7.

## Operating points of the benches

The third design review (finding D1) found a sample whose operating point no supply produces. At seed 8675309, sample 9 of the offset bench read -16.24 mV with VBN at 0.301 V and the reference's resistor-string nodes at 7.9 kV to 36 kV. The res_xhigh_po model's voltage coefficient takes a 20 um segment's body to zero resistance at about 130 V across it, so the state is a solution of the model. The benches then left gmin stepping out (the xhigh_po model on V1 overflows during it), and the source stepping that follows a failed Newton start found that state.

Every amplifier bench that starts from `op` (loop, step, supply, offset and noise) now works in three steps:

1. A transient of 200 us with `uic` powers the block up from zero: every node starts at 0 V and the supply is at its full value from the first step, as a supply switched on hard would give. The reference's start-up circuit starts the loop, as in the power-up bench. The time step is held to 50 ns (see "The power-up transient" below). The transient is written as an ASCII raw file, and check/operating_point.tcl holds every node within 2 V of the rails at every time point. A bench whose power-up leaves them prints a line that says so in place of its figures and stops.
2. The op is solved with `.nodeset` on VBN and VBP at the values the power-up left, so Newton starts on the reference's running state. Newton still fails from there, and gmin stepping, which every bench keeps, finds the op (see "The loop bench's operating point" below).
3. The op is written as an ASCII raw file and check/operating_point.tcl reads it. It refuses the point when any node lies more than 0.1 V outside the rails, or when the supply current lies outside 6 uA to 50 uA (the mirrors carry about 35 units of the reference's 0.5 uA). A bench whose op is refused prints a line that says so in place of its figure. The step bench solves a second op with INP 10 mV up, for the DC step and the step's final value, and checks that one the same way.

The iref bench checks each point of its supply sweep the same way, with IOUT's current held within 0.15 uA to 1.5 uA. The startup bench checks its op for the rails only: its band is taken from that op, and a dead reference there is a fault that iref_started is meant to catch (finding R3). The power-up bench has no op, and its transient is held to the rails as the other benches' power-up is. tests/operating_point.test holds the check to its limits. In tests/benches.test, benches-15.1 to 15.9 run the benches on stand-ins with a node 90 mV and 110 mV past the rail at a 3.0 V supply, with a dead reference at 4 nA, and (for the step bench's second op) with a node that passes the margin only when INP is 10 mV up. benches-15.11 to 15.13 kick a node 1.99 V and 2.01 V below VSS during every power-up.

`signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40 --seed 8675309` on commit 3bdbbf6 found every sample physical. Sample 9 read 0.84 mV, with VBN at 0.770 V, VBP at 2.123 V and 18.1 uA from the supply. The check was also run on that sample's old state, which it refuses: a string node at 36059 V and 0.0041 uA from the supply.

We also tried ngspice's `optran`, which reaches the op through a transient inside the op. It was not kept. On these decks it returned states with garbage branch currents, dead references, or kilovolts on the string, and the point it gives is not polished by a final Newton solve.

Beside the run on commit b2b4c86, whose benches took a plain op, the figures of `signoff run signoff/hb_nmccb.toml` on commit 3bdbbf6 moved by less than 1 % in every amplifier row but two. Overshoot moved by at most 0.15 % points (ff_cold) and settling by at most 0.13 us (ss_cold, 2.34 us to 2.47 us). Both moves came from source stepping, which stops short of the op: the loop bench's figures feel it (below), and so does the start of the step bench's transient ("The step bench's start and final value" below).

### The loop bench's operating point

`studies/nmccb_crossings.sh -b loop` on commit 1449e5e printed no loop figure at the crossing ss_cold_low (ss, -40 C, 3.0 V, low resistors and capacitors). check/operating_point.tcl refused the op, with a node of the reference's resistor string at 42493 V and 0.0028 uA drawn from the supply. The supply and step benches found the physical point at the same crossing.

The power-up is not the cause. In all three benches it leaves VBN at 0.8866 V and VBP at 1.7136 V, and in the loop bench it ends in the running state, with OUT at 1.5015 V and 15.3 uA from the supply. The op is the cause. Newton does not converge from the nodeset on VBN and VBP in any amplifier bench at any locked corner or crossing, because every node of the core starts at 0 V. At ss_cold_low its last two iterates put OUT and INN at 35 V and TAIL at 23 V. Every op of these benches, and the op that each `ac` analysis solves again, therefore came from source stepping. Every loop log of `signoff run signoff/hb_nmccb.toml` on commit 1449e5e records it, and so does every step, supply, noise and offset log of the same command on commit 661af1f. The nodeset does not guide source stepping, and where it ends depends on the circuit's matrix. The loop bench breaks the follower with Vprobe between OUT and INN, a branch that the supply and step benches (INN tied to OUT) do not have. At ss_cold_low the loop bench's source stepping ended on the string's kilovolt state and theirs on the physical point.

Source stepping also stops short of the solution. It ends once a Newton step falls below the default tolerance (reltol 1e-3), and the loop bench's figures feel what is left. At ff_cold with 100 pF the old bench read 0.8544 MHz of gbw. The same start with reltol 1e-4 reads 0.8454 MHz, and a Newton solve from a nodeset on every node of the core at the power-up's values reads 0.8454 MHz at reltol 1e-3 and at 1e-6. This is the move in gbw between commits b2b4c86 and 3bdbbf6 in the paragraph above. The supply current hardly feels it, and the supply bench reads within 0.02 % of the gmin-stepping value at every locked corner and crossing.

The loop bench was the first to keep gmin stepping, which ngspice tries after Newton and before source stepping (commit 661af1f). Over the five locked corners and the seven crossings at 1 pF to 100 pF, with and without the resistor's coefficient (120 runs), every op came from gmin stepping and none from source stepping. Wherever the Newton solve from the full power-up state converged, gain, gbw and phase margin agree with it within 0.002 % and peaking within 0.1 %. The nodeset on VBN and VBP stays, because without it dynamic gmin stepping at ss_hot overflows in the xhigh_po model on V1 before true gmin stepping finds the point. A nodeset on every node of the core was tried and not kept, for two reasons. It names nodes inside hb_nmccb_core (x1.xcore.tail and so on), which the stand-ins of tests/benches.test and an extracted netlist do not have, and ngspice stops on a nodeset for a node that does not exist. It also needs a power-up that ends in the running state, and 3 of those 60 power-ups without the coefficient and 6 with it do not. benches-15.10 in tests/benches.test runs the loop bench on the schematic netlists at ss_cold_low and expects a gbw figure, no refused op and no source stepping. The old bench fails it.

At the locked corners the figures move to the solved point. `signoff run signoff/hb_nmccb.toml` on commit 1449e5e (before) and on commit 661af1f (after), at 100 pF:

| Corner | gbw before (MHz) | after (MHz) | Phase margin before (deg) | after (deg) | Peaking before (dB) | after (dB) |
|---|---|---|---|---|---|---|
| tt | 0.5845 | 0.5827 | 72.61 | 72.62 | 0.1301 | 0.1293 |
| ss_hot | 0.4223 | 0.4222 | 74.15 | 74.15 | 0.1268 | 0.1268 |
| ss_cold | 0.4687 | 0.4685 | 80.75 | 80.75 | 0.0102 | 0.0102 |
| ff_cold | 0.8544 | 0.8454 | 68.88 | 69.00 | 0.1583 | 0.1552 |
| ff_hot | 0.7535 | 0.7507 | 61.56 | 61.61 | 0.4804 | 0.4777 |

gain_dc moves by 0.07 dB at most, and peaking at 1 pF to 50 pF by 1.9 % at most (ff_cold). No other bench's figure moves, and no row changes its verdict. With the resistor's coefficient, `studies/nmccb_tc.sh` on the run of commit 661af1f puts gbw at 0.427 MHz at ss_cold, against 0.432 MHz in "The resistor's temperature coefficient". The other loop figures in this study were made before the change and name their runs.

`studies/nmccb_crossings.sh -b loop` on commit 661af1f, at 100 pF:

| Crossing | gain_dc (dB) | gbw (MHz) | Phase margin (deg) | Peaking (dB) |
|---|---|---|---|---|
| ff_hot_3v0 | 116.84 | 0.720 | 61.9 | 0.454 |
| ss_cold_low | 122.82 | 0.759 | 69.0 | 0.160 |
| ff_hot_high | 118.23 | 0.462 | 74.1 | 0.118 |
| sf_cold | 124.72 | 0.634 | 74.8 | 0.055 |
| sf_hot | 118.05 | 0.568 | 67.1 | 0.270 |
| fs_cold | 121.94 | 0.612 | 76.6 | 0.050 |
| fs_hot | 117.83 | 0.549 | 70.0 | 0.219 |

gbw misses 0.5 MHz at ff_hot_high, as it does at ss_hot and ss_cold. Every other loop row holds at every crossing and load.

### Gmin stepping in every bench

The step, supply, noise and offset benches keep gmin stepping as the loop bench does, since commit 49d0a96. On commit fbb3392 every op of `signoff run signoff/hb_nmccb.toml` (5 corners, every load, 40 offset samples) came from gmin stepping, none from source stepping, and none was refused. So did every op of `signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40` with `--seed 4242` and with `--seed 8675309`, and every op of `studies/nmccb_crossings.sh -b supply,step,noise,loop,powerup -k FOLDER`, at the crossings and with `--locked`, each with and without `--tc`, on commit 01d3c78. A loop run solves 4 ops (the op and one in each `ac`), a step run 3 (two ops and the transient's own), a noise run 2 and a supply or offset run 1. The offset at seeds 4242 and 8675309 reads 3 sigma about the mean at -4.96 mV and -4.29 mV. benches-15.14 in tests/benches.test runs the step, supply and noise benches on the schematic at ss_cold_low and expects their figures, with every op from gmin stepping.

The step bench's transient starts from its own op, which came from source stepping too. In the first microsecond, before the 10 mV step, the output moved by up to 81 uV at tt and 54 uV at ss_cold, and the old final value (the output at 1 us plus the DC step) lay up to 84 uV off the output's end, against a band of 100 uV. With gmin stepping every step run of the sign-off run starts within 0.05 uV of its op and ends within 0.05 uV of the op 10 mV up. Settling and overshoot move most (`signoff run signoff/hb_nmccb.toml` on commit b2499d9 before, commit fbb3392 after, at 100 pF):

| Corner | Overshoot before (%) | after (%) | Settling before (us) | after (us) |
|---|---|---|---|---|
| tt | 4.511 | 4.062 | 2.279 | 1.844 |
| ss_hot | 4.289 | 4.267 | 2.527 | 2.514 |
| ss_cold | 2.906 | 2.683 | 2.654 | 2.247 |
| ff_cold | 19.267 | 19.259 | 1.286 | 1.283 |
| ff_hot | 11.561 | 11.439 | 1.397 | 1.365 |

The worst figure of each row moved as follows. settling fell from 2.654 us (ss_cold) to 2.514 us (ss_hot) and settling_light from 2.752 us (ss_cold, 1 pF) to 2.605 us (ss_hot, 1 pF). overshoot_light fell from 6.521 % to 6.395 % (ff_hot, 50 pF) and overshoot from 19.267 % to 19.259 % (ff_cold). offset_3sigma moved from -3.345 mV to -3.340 mV, noise_1k from 156.22 to 156.23 nV/rtHz and slew by 1 uV/us. gain_dc, gbw, phase margin, peaking, supply current, the reference's rows and powerup did not move in their fourth digit. The largest move of any single figure is settling at tt, 19 %, and no row changes its verdict. A second simulation ties the move to the op and not to the bench's new final value. The step bench of commit 49d0a96, which keeps gmin stepping but still takes the final value from its start, reads 1.845 us at tt with 100 pF (`signoff sim signoff/hb_nmccb.toml step --schematic --corner tt`).

### The step bench's start and final value

The step bench now takes the final value of the 10 mV step from the op 10 mV up, and it judges the step's start against the op below it. A transient that is still drifting when the step comes would read its own drift as settling, however the final value is taken. The bench therefore prints no overshoot and no settling time when the output lies more than a tenth of the band (10 uV) from its op at 1 us, and says how far it lies. The slew rates are judged on their own edges and are still printed. The ops are carried into the transient as vectors, not as printed strings, whose six digits cost a few microvolts at the default precision.

benches-10.19 and 10.20 run the bench on stand-ins that follow INP through one pole of 2.16 us, with a drift that their op does not have and that is 9.5 uV above, 10.5 uV above or 10.5 uV below the op at 1 us. The first reads 9.947 us, 2.16 us ln(100), and the same deck with the old final value reads 10.163 us, 2.16 us ln(10 mV / 90.5 uV), past the 10 us of settling. The other two print no overshoot and no settling time.

### The power-up transient

In one time step of the power-up, Newton can land beyond the voltage at which the coefficient of res_xhigh_po takes R1's 40 um body (V1 to V1R in hb_nmccb_core) to zero resistance, about 240 V across it, and V1R then runs away to kilovolts on C3. We reran the power-ups of 328 runs of the loop, step, supply, noise and offset benches with `studies/nmccb_powerup_rails.sh` on commit 01d3c78: the sign-off run of commit fbb3392 (every load and 40 offset samples) and the kept runs of the crossings above, with `--tc` also at the locked corners. The 80 offset samples at seeds 4242 and 8675309 were rerun the same way after each `signoff sim`. With steps of 1 us (`-s 1u`), 28 of the 328 and 4 of the 80 ran away. In the step bench at tt with 100 pF, V1R fell from 2.2 V to -456 V in one step of 0.75 us at 76 us. They ended with R1's inner node at 72 kV to 149 kV and, in two of them, a node of the reference's string at 0.2 GV to 0.5 GV. The benches take only VBN and VBP from the power-up, and their figures did not move with it. With steps of 0.1 us none of the 328 ran away, but one sample at seed 8675309 did, with V1R rising from 3.29 V to 267 V in one step at 0.68 us. With steps of 50 ns none of the 408 ran away, so the benches now step at most 50 ns. The power-up bench ramps its supply and steps at most 0.1 us, and none of its 48 runs ran away with or without the coefficient, so it is unchanged and its figures with it.

The op's 0.1 V margin cannot judge a power-up. A supply switched on hard kicks the core outside the rails within the first 0.4 us of every one of the 408 power-ups. YC goes into its junction clamp, up to 0.69 V below VSS, and the floating YD (the source of M18) up to 0.90 V above VDD at cold with 1 pF. The power-up bench's ramps carry YC up to 0.40 V below VSS at 125 C with the 10 us ramp and YD 0.38 V above the ramping supply at -40 C with the 1000 us ramp, in 24 of its 48 runs and at every locked corner. These excursions do not shrink as the step is made smaller. A power-up is therefore held to 2 V outside the rails, which clears the largest physical excursion seen by 1.1 V and lies far below the hundreds of volts of a runaway. The check judges every time point and prints one line for the worst. tests/operating_point.test holds it to that margin, and benches-15.15 runs the step bench at tt and the loop bench at ss_hot on the schematic, whose power-ups ran away with steps of 1 us.

## Offset at other seeds

Finding D1 asked for the offset bench at fresh seeds after the repair. These runs are a score, not a gate. Each is `signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40 --seed SEED` on commit 3bdbbf6, with the CI draw (seed 0) taken from `signoff run signoff/hb_nmccb.toml` on the same commit. Sigma is over n - 1.

| Seed | Mean (mV) | Sigma (mV) | Least sample (mV) | Greatest sample (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Within 6 mV |
|---|---|---|---|---|---|---|---|
| 0 (sign-off) | 0.201 | 1.526 | | | -4.378 | 4.779 | yes |
| 4242 | -0.335 | 1.849 | -4.24 | 3.18 | -5.881 | 5.210 | yes |
| 8675309 | -0.237 | 1.942 | -4.47 | 5.87 | -6.064 | 5.591 | no |

Before the repair, seed 8675309 read -10.21 mV. With its spurious sample gone it missed by 0.06 mV, and it stood as `miss:offset_seed_8675309` in signoff/pending until attempt 1 (section "Offset budget of the design"). Over 120 samples the sigma is about 1.78 mV, so a 40-sample draw misses 6 mV now and then. The hand model's budget (1.56 mV sigma) and the CI draw (1.53 mV) lie below that sigma. Closing this margin belongs to the second part of the study.

## The resistor's temperature coefficient

ngspice applies no temperature coefficient to the body of res_xhigh_po, so sign-off sees the reference flat over temperature. The kit gives the body tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, with rs the corner's sheet resistance. The reference's datasheet shows its current 1.25 times higher at ff_hot with that coefficient applied (finding D2).

`studies/nmccb_tc.sh` reruns every amplifier deck of a finished sign-off run in a scratch folder, with each res_xhigh_po body lengthened or shortened by the coefficient's factor at the deck's own corner and temperature, and with the run's own start-up file, so the mismatch draws are sign-off's. The benches themselves were left as they are: the coefficient is applied by editing the netlist per corner, which a bench cannot do to the netlist that sign-off hands it. The table below is `signoff run signoff/hb_nmccb.toml` followed by `studies/nmccb_tc.sh` on that run, both on commit 3bdbbf6. "Without" is the run's own figure and "With" the rerun's, each the worst over the five corners.

| Row | Limit | Without | Where | With | Where | Met with |
|---|---|---|---|---|---|---|
| gain_dc (dB) | at least 90 | 118.09 | ss_hot | 118.17 | ss_hot | yes |
| gbw (MHz) | at least 0.5 | 0.422 | ss_hot | 0.432 | ss_cold | no |
| phase_margin (deg) | at least 55 | 61.56 | ff_hot | 57.26 | ff_hot | yes |
| overshoot (%) | at most 25 | 17.85 | ff_cold | 19.50 | ff_cold | yes |
| peaking (dB) | at most 3 | 0.48 | ff_hot | 0.82 | ff_hot | yes |
| settling (us) | at most 10 | 2.71 | ss_hot | 2.26 | ss_cold | yes |
| peaking_light (dB) | at most 3 | 0.34 | ff_hot, 50 pF | 0.59 | ff_hot, 50 pF | yes |
| overshoot_light (%) | at most 25 | 5.77 | ff_hot, 25 pF | 8.42 | ff_hot, 50 pF | yes |
| settling_light (us) | at most 10 | 2.84 | ss_hot, 1 pF | 2.62 | ss_cold, 1 pF | yes |
| supply_current (uA) | at most 30 | 28.08 | ff_hot | 35.40 | ff_hot | no |
| offset_3sigma (mV) | within 6 | 4.779 | tt | 4.788 | tt | yes |
| powerup (us) | at most 150 | 36.5 | ss_cold, 10 us ramp | 42.1 | ss_cold, 10 us ramp | yes |
| slew (V/us), stretch | at least 0.2 | none | ss_cold | none | ss_cold | no |
| noise_1k (nV/rtHz), stretch | at most 100 | 218.6 | ss_hot | 213.9 | ss_hot | no |

At 100 pF, corner by corner:

| Corner | GBW without (MHz) | GBW with (MHz) | Phase margin without (deg) | with (deg) | Supply without (uA) | with (uA) |
|---|---|---|---|---|---|---|
| tt | 0.584 | 0.586 | 72.6 | 72.5 | 17.46 | 17.55 |
| ss_hot | 0.422 | 0.505 | 74.2 | 68.9 | 20.18 | 26.48 |
| ss_cold | 0.469 | 0.432 | 80.7 | 84.2 | 11.28 | 9.54 |
| ff_cold | 0.854 | 0.798 | 68.9 | 71.7 | 16.08 | 13.85 |
| ff_hot | 0.754 | 0.862 | 61.6 | 57.3 | 28.08 | 35.40 |

Two rows miss with the coefficient. The supply current reaches 35.4 uA at ff_hot, and GBW falls to 0.432 MHz at ss_cold. At ss_hot the hotter reference lifts GBW to 0.505 MHz, so with the coefficient the gbw row misses at ss_cold alone. Both stood in signoff/pending as 'tool:' rows with these figures, because sign-off's simulator cannot show them. Attempt 1 closed the gbw row with the coefficient, and the supply row stands with attempt 1's figure. The second part of the study judges its attempts on these figures as well as on sign-off's.

The step bench prints one slew edge of two at ss_cold in both runs, and at ff_cold with the coefficient, so the slew stretch row's worst figure is "none" there. The script says so and exits 1. The bench's log says why: the rising edge, driven by the class-A source, does not end within 10 mV of its input by the end of its 20 us window, so the slowest edge gets no figure at all. That is a fault of the step bench's window, which was not mended here. The step bench now judges each edge for 60 us. On commit f4a3053 every corner prints both edges, and the rising edge reads 0.0464 V/us at ss_cold without the coefficient and 0.0396 V/us with it (`signoff run signoff/hb_nmccb.toml` followed by `studies/nmccb_tc.sh -j 2` on that run).

The factor on the body runs from 0.765 (high passives, 125 C) to 1.182 (high passives, -40 C). Lengthening the body also changes what the kit ties to the resistor's length: its mismatch, the field across it for a given voltage, and its capacitance to the substrate. We did not separate those effects from the coefficient's.

The factor was checked on one segment of the reference's string, res_xhigh_po_1p41 of L 20, against the kit's formula worked by hand (studies-13.1 to 13.3 in tests/studies.test). At -40 C with high passives the hand figure is 40176.9 Ohm and ngspice gives 40176.88 Ohm on the scaled segment. At 125 C with low passives they are 20002.5 Ohm and 20002.48 Ohm. The unscaled segment at -40 C reads 34021.9 Ohm, the body flat, so the scaling is what brings the coefficient in.

## Every row at every corner

The second part of the study holds every amplifier row on the schematic at the five locked corners. The class-A schematic of the first part missed gbw at ss_hot (0.422 MHz) and ss_cold (0.469 MHz). Attempt 1 below resized it, and it now meets every amplifier row at every corner as sign-off simulates it, with 28.35 uA at ff_hot against 30 uA. With the kit's resistor coefficient applied, only the supply row misses (35.7 uA at ff_hot). The design to be laid out is attempt 1 with the buffer's sources redrawn as unit copies, which draws 27.70 uA, and 34.68 uA with the coefficient (section "The design to be laid out"). The push-pull stage 3 of attempt 2 met fewer rows than attempt 1, and attempt 3, a flatter reference, was worked by hand and not built. Attempt 1 is the design to be laid out.

### Why the corners pull apart

GBW follows gm1/CC1. The beta reference runs in weak inversion, where every mirrored gm is close to ln(8)/R, so gm falls with the resistor corner and not with temperature. The compensation capacitors follow the capacitor corner. The locked corners pair high resistors with high capacitors (ss_hot, ss_cold) and low with low (ff_cold, ff_hot), so GBW spreads by about the product of the two passive spreads. On the final design the loop bench reads 0.528 MHz at ss_hot and 1.073 MHz at ff_cold, a ratio of 2.03 (`studies/nmccb_edit.sh -b loop ed3404f ss_hot,ff_cold none`, as in the corner table below), where the exploratory run read 1.084 MHz and 2.05. A VGS/R reference would not narrow it much, because it too scales every gm with 1/R.

The fast cold corner is then where the class-A stage 3 runs short. The 10 mV step's steepest slope is about 2 pi GBW times 10 mV, so at 1.07 MHz it asks 6.7 uA of the load (6.8 uA at the exploratory 1.08 MHz), while the reference unit at ff_cold (0.468 uA, in the hb_iref study, section "As ngspice simulates it") is the lowest of the fast corners. The rising step is carried by the source M10 alone, so once the slope asks for more than its bias, the step slews and overshoots. In one exploratory sizing, raising M10 from 58 to 96 fingers took the overshoot at ff_cold from 44 % to 15 %. That sizing was not recorded, so the figure is not reproducible. On the first part's schematic the same change takes the overshoot at ff_cold from 23.5 % to 4.3 % (`studies/nmccb_edit.sh -b loop,step b2b4c86 ff_cold M10=58`, and the same with `M10=96`). The supply row, though, is summed at ff_hot, where the unit is 0.771 uA (the same table of the hb_iref study), so each finger of M10 costs 1.65 times more at ff_hot than it buys at ff_cold.

## Attempts

### Attempt 1: class-A stage 3, resized

We kept the topology and resized seven devices. The sizing was found with the hand model (`model/op.sh` and `tclsh model/report.tcl` on edited copies of the netlist, at the five corners) and then with sign-off's own loop, step and supply decks of the run on commit 7393274, rerun with the edited core in place of the schematic's. Those exploratory runs and their scripts were not committed, and neither were the decks of 7393274. The statement that, with the schematic's own core in place, those reruns gave the sign-off run's own figures at every corner to the digits printed therefore cannot be checked now. The figures of this attempt that name no other run have been rerun with `studies/nmccb_edit.sh` on commit c8c7bac (section "The schematic at tt"), on that commit's benches in place of the decks of 7393274. With the schematic's own core (the base run) those benches give the supply figures of `signoff run signoff/hb_nmccb.toml` on commit b2b4c86 to the digits printed. The loop figures differ by 1.1 % at most (gbw at ff_cold, 0.845 MHz against 0.854 MHz), overshoot by 0.2 % points and settling by 0.21 us at most (both at ss_hot), for the reasons given in the section "Operating points of the benches". The hand model's nodal GBW and margin track the loop bench within a few percent at every corner (see the corner table), but its least closed-loop damping ratio does not predict the step's overshoot once stage 3 slews, so every candidate was judged on the benches.

| Device | First part (b2b4c86) | Attempt 1 (87770ca) | Why |
|---|---|---|---|
| M5, tail | 16 unit fingers | 22 | gm1 up by 1.35, for GBW at ss_hot |
| M7, stage-2 sink | 24 unit fingers | 20 | less current |
| M9, stage-3 driver | W 10 L 0.5, 4 fingers | 2 fingers | less gate capacitance on V2 |
| M10, stage-3 source | 64 unit fingers | 76 | the step's slope at ff_cold |
| M13, M14, buffer sources | 24 fingers each | 16 each | less current, a lower gmBU and a smaller buffer share of the offset |
| CC2 (C2) | 5 MIM units | 6 | damps the inner loop at ff_cold |
| C3 | 12 MIM units | 14 | keeps the damping zero below the buffer's pole |

gm1 is the hand model's at ss_hot, 15.9 uS in the base run and 21.4 uS on attempt 1's netlist (`studies/nmccb_edit.sh -b loop ed3404f ss_hot,ff_cold none`).

Single changes to the first part's schematic, read from the hand model at ss_hot and ff_hot (nodal GBW and margin), show which way each device moves the loop. Raising gm2 (M6 from 6 to 9 fingers) or cutting CC2 to 4 units lifts GBW and the margin together, but the bench then finds a closed-loop pair near 2.5 MHz at ff_cold with 9.7 dB of peaking and 49 % overshoot (tail 20 fingers with M6 9, `studies/nmccb_edit.sh -b loop,step b2b4c86 ff_cold,ff_hot tail=20 M6=9`, which reads 9.69 dB at 2.51 MHz and 48.7 %). That pair belongs to the damped V1 loop, and R1 moves it most. R1 of 28 um raises its damping ratio to 0.44 in the hand model and costs about 10 degrees of margin at ff_hot (the same command with `R1=28` added: 0.436 at 2.08 MHz against 0.253 at 2.57 MHz at ff_cold, and 50.7 degrees against 60.9 degrees at ff_hot). Attempt 1 therefore leaves M6 and R1 as they were and buys GBW with the tail alone. The damping ratios of this paragraph come from the hand model of commit c8c7bac, which held M8's gate VCG at AC ground and reads higher ratios than the present model (hb_nmccb hand model, section "Closed-loop damping").

The table is `studies/nmccb_edit.sh b2b4c86 ss_hot,ff_hot EDIT` with EDIT none, tail=20, M6=9, CC2=4 and C3=9 in turn. Every figure equals the exploratory run's.

| Change | GBW at ss_hot (MHz) | Margin at ff_hot (deg) |
|---|---|---|
| none (first part) | 0.420 | 62.0 |
| tail 20 fingers | 0.515 | 59.9 |
| M6 9 fingers | 0.459 | 64.8 |
| CC2 4 units | 0.460 | 64.9 |
| C3 9 units | 0.464 | 59.3 |

An intermediate sizing with M10 at 72 fingers (commit aa849cf, `signoff run signoff/hb_nmccb.toml`) met every row with 27.62 uA at ff_hot, but with the coefficient applied (`studies/nmccb_tc.sh` on that run) its overshoot at ff_cold reached 25.68 %. Four more fingers on M10 (commit 87770ca, the same two commands) took it to 22.78 % for 0.73 uA more at ff_hot.

Attempt 1 meets every amplifier row at every corner as sign-off simulates it (next section). With the coefficient, every row holds except supply_current, 35.66 uA at ff_hot.

### Attempt 2: push-pull stage 3 that stays inverting

A push-pull stage 3 doubles gm3 for its current and can source more than its quiescent current, so it could answer both the step at ff_cold and the supply row with the coefficient, which asks for about 23.8 uA at ff_hot as sign-off simulates it (30 uA times 28.35/35.66, attempt 1's current at ff_hot without and with the coefficient). We drew it with a floating class-AB control after Monticelli. M6 drives V2P, the gate of a PMOS M10 of W 10 um and L 1 um. A floating pair (M19, PMOS, and M20, NMOS) joins V2P to V2, the gate of M9 and the drain of M8, so CC2's current still enters through X and M8, and stage 3 stays inverting. Two bias stacks, each of one reference unit (a source into two NMOS diodes for the gate of M20, a sink under two PMOS diodes for the gate of M19), set the quiescent current of M9 and M10 by translinear loops. The front end is attempt 1's.

About 45 sizings were run on sign-off's loop, step and supply decks of the run on commit 7393274, with the push-pull core in place of the schematic's. These runs were exploratory and were not committed, and neither was the push-pull core, so no figure of this attempt is reproducible: not the table below, the best sizing's figures, the sizing with attempt 1's tail and sink, nor the ringing near 6 MHz. No sizing met every row.

| Corner | GBW (MHz) | Margin (deg) | Peaking (dB) | Overshoot (%) | Settling (us) | Supply (uA) | 1 V edges |
|---|---|---|---|---|---|---|---|
| tt | 0.567 | 82.9 | 0.00 | 0.2 | 1.77 | 15.7 | settle |
| ss_hot | 0.361 | 87.8 | 0.00 | 0.3 | 2.12 | 18.1 | settle |
| ss_cold | 0.512 | 88.3 | 0.00 | 0.0 | 2.83 | 9.9 | fail at 10 pF |
| ff_cold | 0.994 | 61.9 | 2.29 | 0.8 | 1.52 | 14.5 | settle |
| ff_hot | 0.658 | 71.9 | 0.00 | 1.5 | 1.33 | 26.0 | settle |

This is the best sizing, at 100 pF (tail 14 fingers, M7 40, floating pair 6 fingers each of W 4 um and L 4 um, CC1 13 units, CC2 7, R1 48 um). It misses gbw at ss_hot by 0.139 MHz, draws 26.0 uA at ff_hot (about 32.8 uA with the coefficient), and at ss_cold with 10 pF both 1 V edges end more than 10 mV from their input. A sizing with attempt 1's tail and sink (CC1 13, CC2 7, R1 48) met every loop row at 100 pF with 23.9 uA at ff_hot, but after each 1 V edge its output swung from rail to rail, and at 1 pF it peaked by 8 dB to 14 dB at four corners.

The swing is a large-signal limit cycle of the inner loop. On a fast edge CC2 draws more than M7's bias out of X, M8 turns off, and V2 and V2P are left to the floating pair. The inner loop's crossing, gm3 CC2/(C2 CT), grows with stage 3's current, which a push-pull stage lets rise tenfold or more on an edge, while the pole at X stays at gm8/Cx. The ringing near 6 MHz seen in the runs matches the square root of gm3 gm8/(C_V2 CL). A larger M7 holds M8 on and stopped the swing, and a smaller tail slows the kick, but both cost gm1 or current, which is how the best sizing lost gbw at ss_hot. A Miller capacitor from V2 or V2P to OUT would change the two integrators into one, but it changes the compensation topology and was not tried.

### Attempt 3: a flatter reference

The hb_iref study (sections "Choice" and "The chosen design with the resistor coefficient") compared the beta multiplier with a VGS/R reference and chose the beta multiplier, because sign-off judges the design without the coefficient. We worked the third attempt by hand from that study's figures instead of building it. The supply current of a sizing that keeps the same least gm scales with the least gm per uA of the highest current. As simulated, the VGS/R reference gives 6.94 uS/uA against 9.89 uS/uA, so attempt 1 would draw about 28.35 x 9.89/6.94 = 40 uA at its highest case and miss the supply row as sign-off sees it. With the coefficient it gives 10.38 uS/uA against 6.96 uS/uA, which would bring the 35.66 uA down to about 24 uA. The flatter reference therefore moves the miss from silicon to sign-off, where no row may be missed, and the hb_iref study's choice stands.

### What stays open

Every amplifier row holds on the schematic at every corner as sign-off simulates it, so no [[spec]] row needs an out_of_reach record. The supply current with the coefficient applied, 35.66 uA at ff_hot on attempt 1 and 34.68 uA on the design to be laid out, stands in signoff/pending as the 'tool:' row hb_nmccb:spec:supply_current/tc, with the three attempts above as its record. A class-AB stage 3 that settles on large edges is the way to close it, which the next release's rail-to-rail option (unbuilt:hb_nmccb_rr) will need anyway.

## Corner table of the design

`signoff run signoff/hb_nmccb.toml` on commit 7b3689d, every figure on the schematic at 100 pF unless a load is named. Beside each loop figure, in brackets, is the hand model's nodal figure from `model/op.sh CORNER > CORNER.op` and `tclsh model/report.tcl CORNER.op 100` on commit f76529f, whose schematic is that of 7b3689d and whose model carries M8's gate VCG as a node. The light-load peaking in brackets is the model's greatest over 1 pF, 10 pF, 25 pF and 50 pF.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_db (dB) | at least 90 | 126.6 | 124.0 | 127.5 | 129.3 | 124.4 |
| gbw_mhz (MHz) | at least 0.5 | 0.692 | 0.512 | 0.542 | 0.971 | 0.868 |
| pm_deg (deg) | at least 55 | 71.8 | 75.6 | 80.5 | 66.1 | 59.5 |
| peaking_db (dB) | at most 3 | 0.31 | 0.29 | 0.21 | 0.35 | 0.55 |
| overshoot_pct (%) | at most 25 | 5.0 | 4.2 | 3.9 | 21.2 | 18.2 |
| settle_us (us) | at most 10 | 2.34 | 3.08 | 3.05 | 1.69 | 1.73 |
| peaking_db, 1 pF to 50 pF (dB) | at most 3 | 0.28 | 0.27 | 0.20 | 0.31 | 0.45 |
| overshoot_pct, 1 pF to 50 pF (%) | at most 25 | 4.3 | 4.3 | 3.7 | 4.4 | 5.6 |
| settle_us, 1 pF to 50 pF (us) | at most 10 | 2.42 | 3.16 | 3.12 | 1.78 | 1.82 |
| idd_ua (uA) | at most 30 | 18.69 | 21.14 | 12.51 | 17.54 | 29.32 |
| powerup settle_us (us) | at most 150 | 21.3 | 18.1 | 33.7 | 24.5 | 12.5 |
| slew_vus, rising (V/us), stretch | at least 0.2 | 0.088 | 0.099 | 0.059 | 0.083 | 0.138 |
| vn_1k_nv (nV/rtHz), stretch | at most 100 | 130 | 153 | 119 | 112 | 145 |

On the 1 ms ramp the power-up time is 0 at every corner. The paper's closed form (gm1/CC1 and its phase margin) reads 0.977 MHz and 75.8 degrees at tt and 0.731 MHz and 75.3 degrees at ss_hot, well above the nodal model and the bench, because it leaves out the third pole, which sits at 0.27 MHz at ss_hot.

The slew stretch row misses at every corner on the rising edge, where M10 alone charges the load (finding R10, the class-AB stage of the next release). The noise stretch row misses by 12 % to 53 %.

## Offset budget of the design

The hand model's offset budget (doc/hb_nmccb_model.md, section "Offset budget") at tt on commit 7b3689d, beside the offset bench's 40 samples of `signoff run signoff/hb_nmccb.toml` on the same commit. The outer buffer's bias path is in the budget twice: its mirror M11 M12 sinks the bias from V1, and its sources M13 M14 feed the mirror and return the bias at V1 (finding R6).

| Share | Devices | Sigma (mV) |
|---|---|---|
| pair | M1, M2 | 0.917 |
| load mirror | M3, M4 | 0.357 |
| outer buffer's mirror | M11, M12 | 0.492 |
| outer buffer's sources | M13, M14 | 0.722 |
| second stage | M6 against M3 | 0.004 |
| root-sum-square | | 1.316 |

The 40 samples give a mean of 0.052 mV and a sigma of 1.276 mV, so mean less 3 sigma is -3.777 mV and mean plus 3 sigma 3.881 mV, against 6 mV. The budget is 3 % above the samples' sigma. Before the sources were redrawn as unit copies (commit ed3404f) the samples read 1.104 mV against a budget of 1.166 mV, and cutting the sources from 24 to 16 fingers in attempt 1 had taken the buffer's two shares from 1.03 mV and 0.60 mV to 0.51 mV and 0.37 mV, because gmBU/gm1 fell from 1.95 to 0.96.

The two fresh seeds of the section "Offset at other seeds", run again on attempt 1 with `signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40 --seed SEED` on commit 87770ca, with the sign-off draw (seed 0) of `signoff run signoff/hb_nmccb.toml` on the same commit. The benches then still took their op from source stepping. On commit fbb3392, with gmin stepping, the two seeds read -4.96 mV and -4.29 mV for mean less 3 sigma (section "Gmin stepping in every bench").

| Seed | Mean (mV) | Sigma (mV) | Least sample (mV) | Greatest sample (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Within 6 mV |
|---|---|---|---|---|---|---|---|
| 0 (sign-off) | -0.036 | 1.103 | -2.34 | 1.92 | -3.345 | 3.274 | yes |
| 4242 | -0.397 | 1.522 | -3.17 | 2.64 | -4.962 | 4.168 | yes |
| 8675309 | -0.289 | 1.335 | -3.25 | 3.74 | -4.294 | 3.715 | yes |

Over the 120 samples the sigma is 1.33 mV, 14 % above the hand budget. Seed 8675309 no longer misses, so its row has left signoff/pending.

The same two seeds on the unit-copy sources, with `signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40 --seed SEED` on commit 7b3689d beside the sign-off draw of `signoff run signoff/hb_nmccb.toml` on that commit:

| Seed | Mean (mV) | Sigma (mV) | Least sample (mV) | Greatest sample (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Within 6 mV |
|---|---|---|---|---|---|---|---|
| 0 (sign-off) | 0.052 | 1.276 | | | -3.777 | 3.881 | yes |
| 4242 | -0.483 | 1.673 | -3.92 | 2.87 | -5.502 | 4.537 | yes |
| 8675309 | -0.368 | 1.585 | -4.08 | 4.53 | -5.122 | 4.386 | yes |

Every draw holds, but seed 4242 leaves 0.50 mV of the limit. The three draws' sigmas average 1.51 mV, 15 % above the hand budget of 1.32 mV, as on attempt 1. The sign-off draw reads lower than the other two on both designs, so the budget's agreement with it alone (3 %) flatters the model. The least and greatest samples of the sign-off draw are not in the run's table and were not read.

## Crossings

`studies/nmccb_crossings.sh -b supply,loop,step` ran the supply bench, the shortest amplifier bench, with the loop and step benches once at the seven crossings of studies/corners.sh on commit 7b3689d, and again with `--tc`. The figures below are at 100 pF. At 1 pF to 50 pF the worst crossing figures are 0.40 dB of peaking (ff_hot_3v0, 50 pF), 5.6 % of overshoot (ff_hot_3v0, 10 pF) and 2.45 us of settling (ff_hot_high, 1 pF).

| Crossing | Supply (uA) | With the coefficient (uA) | GBW (MHz) | Margin (deg) | Peaking (dB) | Overshoot (%) | Settling (us) |
|---|---|---|---|---|---|---|---|
| ff_hot_3v0 | 27.15 | 34.03 | 0.905 | 61.4 | 0.51 | 12.8 | 1.36 |
| ss_cold_low | 15.91 | 13.76 | 0.920 | 69.3 | 0.32 | 10.1 | 1.39 |
| ff_hot_high | 20.65 | 26.75 | 0.623 | 75.7 | 0.17 | 3.2 | 2.33 |
| sf_cold | 13.93 | 11.97 | 0.784 | 75.2 | 0.19 | 4.4 | 1.80 |
| sf_hot | 23.35 | 29.76 | 0.730 | 67.6 | 0.33 | 4.6 | 1.82 |
| fs_cold | 13.88 | 11.92 | 0.779 | 77.7 | 0.16 | 5.3 | 1.85 |
| fs_hot | 23.27 | 29.66 | 0.717 | 71.6 | 0.27 | 4.0 | 1.87 |

Every amplifier row holds at every crossing and load as sign-off simulates it, so no crossing is listed as a miss. The highest crossing current, 27.15 uA at ff_hot_3v0, stays below ff_hot's 27.70 uA, so the locked corners bound the supply budget (finding R8) and no crossing needs to become a locked corner. With the coefficient one crossing exceeds 30 uA (34.03 uA at ff_hot_3v0, below ff_hot's 34.68 uA), and it stands in signoff/pending as the row miss:crossing_ff_hot_3v0 beside the 'tool:' row. On attempt 1 as signed off on commit ed3404f, sf_hot and fs_hot also exceeded 30 uA with the coefficient (30.52 uA and 30.51 uA). The unit-copy sources draw less current there, which brings both to 29.76 uA and 29.66 uA, so their rows have left signoff/pending.

## Common-gate sweep

The planned faults cg_shrink and cg_shrink_settling shrink the common-gate device M8 (W 20 um, L 0.5 um, 2 fingers) and must fail phase_margin and settling. `studies/nmccb_cg_sweep.sh` reruns the loop and step decks of a finished sign-off run at every corner and load with M8's W/L divided by each factor of a list. Down to the kit's least width of 0.42 um (factor 0.021) it narrows W, and below it it holds W at 0.42 um and lengthens L, so W/L still falls by the factor. The runs below are `studies/nmccb_cg_sweep.sh -j 3 RUN 1 0.021 0.0175 0.014 0.0105 0.007 0.0052 0.0035 0.0026 0.0013` and the same with 0.012 0.00525 0.0018, on commit 726061d, against the run of `signoff run signoff/hb_nmccb.toml` on commit 87770ca.

Phase margin at 100 pF ("none" where the loop gain crosses 0 dB more than once):

| Factor | W, L (um) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 20, 0.5 | 73.6 | 76.8 | 80.9 | 67.7 | 62.6 |
| 0.021 | 0.42, 0.5 | 81.6 | 87.2 | 88.0 | 76.1 | 71.9 |
| 0.0175 | 0.42, 0.6 | 84.8 | 90.9 | 89.7 | 79.0 | 76.0 |
| 0.014 | 0.42, 0.75 | 87.4 | 94.4 | none | 81.3 | 79.5 |
| 0.012 | 0.42, 0.875 | none | none | none | 80.9 | 80.1 |
| 0.0105 | 0.42, 1 | none | none | none | none | none |
| 0.007 | 0.42, 1.5 | -73.3 | -83.0 | -71.6 | -64.6 | -67.6 |
| 0.00525 | 0.42, 2 | -79.3 | -87.9 | -74.8 | -72.4 | -79.4 |
| 0.0035 | 0.42, 3 | -83.7 | -91.4 | -76.0 | -78.3 | -88.0 |
| 0.0026 | 0.42, 4.04 | -86.0 | -93.1 | -77.1 | -81.4 | -91.9 |
| 0.0018 | 0.42, 5.83 | -89.0 | 264.7 | -79.4 | -85.1 | 264.1 |

Narrowing M8 alone never fails either row. M8 runs in weak inversion, where gm hardly depends on width, so at the least width gmCG is still 0.54 of its full value at tt (23.1 uS against 42.6 uS), and the margin rises at every corner, as the ideal model of the plan found. The light-load rows see the weakening first, as finding R4 expected: at factor 0.021 the follower at ss_hot peaks by 5.6 dB with 10 pF while its margin reads 87 degrees, and at 0.0175 three corners peak by 10.7 dB to 25.5 dB. phase_margin fails at every corner from 0.0105 (L 1 um) down, and settling (no settling time printed, because the follower oscillates) over the same range. At 0.0018 two corners read a margin above 180 degrees, which the loop bench of that commit took for a pass (see below).

We choose factor 0.00525 for both faults: M8 drawn W 0.42 um and L 2 um, W/L 0.21 against 40. It lies at the geometric middle of the range 0.0105 to 0.0026 in which both rows fail at every corner, a factor of 2 from each end. There the margin reads -72 to -88 degrees at the five corners and no settling time is printed. The bias is not dead: M8 stays 0.39 V to 0.79 V above its saturation voltage and the op check passes, with 10.5 uA to 25.5 uA from the supply. It is weaker, though. M8 now needs more gate drive than VCG gives at the full width, so X falls to 7 mV to 12 mV, the sink M7 below it enters triode, and the stage-2 current falls about fivefold. The fault therefore moves both gmCG and the node that CC2 drives, which is what a shrunk device does with its gate bias left as drawn. No factor gives a small positive margin. The margin goes from 80 to 94 degrees straight to several 0 dB crossings and then to negative readings. The sweep was run again on the benches that keep gmin stepping (`studies/nmccb_cg_sweep.sh -j 3 RUN 1 0.021 0.0105 0.00525 0.0026` on commit ed3404f, against the run of `signoff run signoff/hb_nmccb.toml` on the same commit): phase_margin and settling fail at every corner at 0.0105, 0.00525 and 0.0026 and at none at 0.021, and at 0.00525 the margin reads -72.4 to -87.9 degrees.

The loop bench prints the margin as 180 degrees plus the continuous phase at the crossing. A loop whose phase rises above zero there (0.0018 and below at some corners, with right-half-plane poles) read above 180 degrees and passed phase_margin, although the follower is unstable. The bench now prints no margin when the phase at the crossing is above 0 degrees, and says why, as it does when the gain crosses 0 dB more than once. A phase below -360 degrees is still printed, because the margin it gives is below -180 degrees and fails the row as any negative margin does. benches-9.18 to 9.20 in tests/benches.test hold the bench to both. The chosen shrink reads negative at every corner, so the faults depend on neither case.

## The design to be laid out

After extraction, attempt 2 of section "Attempts after extraction" changed two rows of this table: M10 is now 84 fingers and C3 16 MIM units. The rest is as drawn.

The layout draws attempt 1, the class-A schematic of xschem/hb_nmccb_core.table at commit 7b3689d, which differs from attempt 1 as signed off on commit ed3404f only in the buffer's sources (next section). Currents are from `model/op.sh tt` on commit 7b3689d, and every bias current is a copy of the reference's unit: the PMOS unit is one finger of W 1 L 8 (0.117 uA at tt) and the NMOS unit one finger of W 2.5 L 2.

| Devices | Role | Size | Current at tt |
|---|---|---|---|
| M1, M2 | NMOS input pair | W 10 L 4, 4 fingers each | 1.31 uA each |
| M3, M4 | PMOS load mirror | W 2 L 16, 4 fingers each | 1.31 uA each |
| M5 | tail | W 2.5 L 2, 22 fingers | 2.61 uA |
| M6 | stage 2, common source | W 2 L 16, 6 fingers | 2.23 uA |
| M7 | stage-2 sink | W 2.5 L 2, 20 fingers | 2.23 uA |
| M8 | common-gate buffer | W 20 L 0.5, 2 fingers | 2.23 uA |
| M9 | stage-3 driver | W 10 L 0.5, 2 fingers | 8.90 uA |
| M10 | stage-3 source, class-A | W 1 L 8, 76 fingers | 8.90 uA |
| M11, M12 | outer buffer's mirror | W 20 L 4, 6 fingers each | 1.29 uA each |
| M17, M18 | cascodes of that mirror | W 10 L 1, 2 fingers each | 1.29 uA each |
| M13, M14 | feed and return sources of the buffer | W 1 L 8, 11 fingers each | 1.29 uA, 1.28 uA |
| M15, M16 | gate bias of M8 | W 1 L 2 diode fed by W 1 L 8, 4 fingers | 0.48 uA |
| CC1 (C1) | outer compensation, OUT to Y | 9 MIM units of 15 um by 15 um | 4.13 pF |
| CC2 (C2) | inner compensation, OUT to X | 6 units | 2.76 pF |
| R1, C3 | damping of V1 | res_xhigh_po W 1.41 L 40, 14 MIM units to VDD | 6.42 pF |

With the reference's 0.94 uA the block draws 17.7 uA at tt and 27.7 uA at ff_hot. The layout must keep the nets VBN and VBP by name, because every amplifier bench starts its op from them. The planted faults cg_shrink and cg_shrink_settling draw M8 at W 0.42 um and L 2 um (section "Common-gate sweep").

### The buffer's sources as unit copies

Attempt 1 drew M13 and M14 as 16 fingers of W 2 L 16, the same W/L as 16 unit fingers but four times the area and twice the length. Their current then rested on how a long device and the unit differ in threshold and mobility, which moves with the corner. We redrew each as 11 fingers of the unit, so that the current is 11 units at every corner, and chose 11 to keep the tt current near the old 1.33 uA. The table gives the current of M13 in units (M10's current over its 76 fingers) and the figures it moves, from `model/op.sh CORNER` and `tclsh model/report.tcl CORNER.op 100` on commits 2bf7d4c (16 fingers of W 2 L 16) and 7b3689d (11 unit fingers). The offset shares of both are worked with the budget of commit aea5fbb, in which each source carries its own gm.

| Corner | Unit (uA) | M13 in units, W 2 L 16 | M13 in units, unit copies | z_BU (MHz), W 2 L 16 | z_BU (MHz), unit copies | Sources' share (mV), W 2 L 16 | Sources' share (mV), unit copies | Budget (mV), W 2 L 16 | Budget (mV), unit copies |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.117 | 11.34 | 10.98 | 0.658 | 0.637 | 0.364 | 0.722 | 1.166 | 1.316 |
| ss_hot | 0.132 | 12.68 | 11.01 | 0.583 | 0.506 | 0.420 | 0.766 | 1.220 | 1.347 |
| ss_cold | 0.079 | 9.86 | 10.82 | 0.450 | 0.495 | 0.353 | 0.765 | 1.149 | 1.350 |
| ff_cold | 0.110 | 10.21 | 10.97 | 0.774 | 0.832 | 0.313 | 0.675 | 1.121 | 1.284 |
| ff_hot | 0.182 | 12.71 | 11.08 | 0.957 | 0.835 | 0.369 | 0.684 | 1.187 | 1.290 |

The long devices ran 9.9 to 12.7 units across the corners, so the outer zero z_BU spread by 2.13 times between ss_cold and ff_hot. As unit copies they stay within 2 % of 11 units, and z_BU spreads by 1.69 times, the spread of gmBU/CC1 that the unit itself brings. The price is the sources' offset share, which doubles, because each source now has 88 um2 instead of 512 um2. The budget at tt rises from 1.17 mV to 1.32 mV sigma, and the offset bench reads 1.28 mV (section "Offset budget of the design").

`signoff run signoff/hb_nmccb.toml` on commit 7b3689d meets every amplifier row on the schematic at every corner, as on commit ed3404f. GBW at ss_hot rose from 0.528 MHz to 0.556 MHz and the phase margin at ff_hot fell from 62.6 to 61.0 degrees, because gmBU moved with the buffer's current (down at ss_hot and ff_hot, up at ss_cold and ff_cold). The supply at ff_hot fell from 28.35 uA to 27.70 uA. With the kit's resistor coefficient (`studies/nmccb_tc.sh` on that run) every row holds but supply_current, 34.68 uA at ff_hot against 35.66 uA before, and the worst of the others are 0.543 MHz of GBW (ss_cold), 57.5 degrees of margin (ff_hot) and 20.3 % of overshoot (ff_cold).

## Schematic against extraction

The layout of cells/hb_nmccb.tcl (the datasheet, section "Layout") was judged by
`signoff run signoff/hb_nmccb.toml` on commit 95b1859, with every amplifier bench on the netlist
that Magic extracts from it (wiring capacitance only, no wire resistance). DRC, LVS and the
guard-ring check pass. The schematic figures are those of the same command on commit 7b3689d,
whose schematic is the one drawn. The table gives tt and the corner where the extracted figure is
worst, at 100 pF unless the row names other loads.

| Row | Limit | tt, schematic | tt, extracted | Worst, schematic | Worst, extracted |
|---|---|---|---|---|---|
| gain_dc (dB) | at least 90 | 126.6 | 126.6 | 123.9 (ss_hot) | 124.0 (ss_hot) |
| gbw (MHz) | at least 0.5 | 0.751 | 0.732 | 0.556 (ss_hot) | 0.541 (ss_hot) |
| phase_margin (deg) | at least 55 | 73.6 | 68.0 | 61.0 (ff_hot) | 54.0 (ff_hot), missed |
| overshoot (%) | at most 25 | 3.9 | 12.5 | 17.7 (ff_cold) | 30.5 (ff_cold), missed, and 26.6 at ff_hot |
| peaking (dB) | at most 3 | 0.22 | 0.29 | 0.52 (ff_hot) | 1.11 (ff_hot) |
| settling (us) | at most 10 | 1.84 | 2.08 | 2.46 (ss_hot) | 2.76 (ss_hot) |
| peaking_light (dB) | at most 3 | 0.20 | 0.25 | 0.40 (ff_hot) | 0.46 (ff_hot, 50 pF) |
| overshoot_light (%) | at most 25 | 3.9 | 4.1 | 5.5 (ff_hot) | 5.7 (ff_hot, 1 pF) |
| settling_light (us) | at most 10 | 1.93 | 2.18 | 2.56 (ss_hot) | 2.86 (ss_hot, 1 pF) |
| supply_current (uA) | at most 30 | 17.73 | 17.73 | 27.70 (ff_hot) | 27.73 (ff_hot) |
| offset_3sigma (mV) | within 6 | 3.88 | -4.14 | at tt only | at tt only |
| powerup (us) | at most 150 | 20.2 | 21.6 | 31.5 (ss_cold) | 32.2 (ss_cold) |

The extracted wiring capacitance on the amplifier's nodes, from
`tclsh scripts/wiring_caps.tcl build/extracted/hb_nmccb.spice NET` on the same netlist, is below.
It is the wiring alone. The diffusion of the drawn devices comes in through their ad, as, pd and
ps, which the schematic leaves at the kit's default of zero.

| Net | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| V1 | 143.5 | 49.1 to VDD, 22.5 to D1, 21.9 to VSS, 14.2 to V2, 10.8 to VBP |
| V2 | 45.4 | 14.2 to V1, 10.4 to VSS, 8.4 to VDD, 3.7 to X, 3.3 to OUT |
| X | 88.3 | 42.7 to OUT, 25.4 to VSS, 10.1 to VBN |
| Y | 185.3 | 80.3 to VSS, 63.5 to OUT, 27.3 to YD |
| OUT | 347.8 | 116.1 to VSS, 77.0 to VBP, 63.5 to Y, 42.7 to X, 41.4 to VDD |

The parts from X and Y to OUT are the top plates' wiring over the bottom plate, 7.1 fF a unit
in both groups (42.7 fF over 6 units, 63.5 fF over 9). The hb_prim_mim test cell, drawn by the
same primitive with 10 um units, has 6.43 fF a unit (doc/hbprim.md, section "Hand checks"). We
have not worked the 15 um units' wiring by hand.
The sum of every wiring capacitor of the netlist, 2667.83 fF, equals the figure
hb_nmccb.wiring_fF that sign-off reports.

The margin lost at ff_hot was traced by rerunning that corner's loop deck by hand with groups of
the wiring capacitors taken out of the extracted netlist (SPICE_USERINIT_DIR set to the run's
spice folder, on a run of the layout of commit ffd5d69, which draws the same cell). Every wiring capacitor
out gives 60.4 degrees, close to the schematic's 61.0, so the wiring, not the drawn devices'
geometry, costs the margin. The capacitors on V1 alone are worth 5.6 degrees (59.6 without
them), those on V2 4.9 degrees, those to VDD and VSS 3.7 degrees and the 14.2 fF from V1 to V2
2.4 degrees. Taking out those to VBN and VBP lowers the margin to 52.2 degrees, and moving the
77 fF from OUT to VBP onto VDD lowers it too, so the coupling from OUT into VBP through M10's
rails helps the loop, as the floorplan review found (finding E6). These partial runs are
exploration and are not committed.

The hand model on the extracted netlist is in the hand model's document, section "On the
extracted netlist": folded back into the schematic's devices by model/extracted.tcl it reads
72.9 degrees at tt beside the bench's 67.9 degrees, because the model takes the devices and not
the wiring.

phase_margin at ff_hot and overshoot at ff_cold and ff_hot now miss, and stand in
signoff/pending with these figures. The floorplan review predicted both from V2's wiring
(finding E1 of the design review record). Mending them belongs to the second part of the
layout: shorter wiring on V1 and V2 first, then the compensation.

## Attempts after extraction

The first extraction (commit 95b1859) missed phase_margin at ff_hot and overshoot at ff_cold and
ff_hot. Before anything was drawn again, each candidate fix was tried on that run's own decks with
the extracted netlist edited by studies/nmccb_extracted_edit.sh, which copies a finished run's
decks, edits their cells.spice and reruns them with the run's start-up folder. The table gives
the four decks that bind: the loop at ff_hot and at ss_hot and the step at ff_cold and ff_hot, all
at 100 pF. The edits were first run from a scratch copy of the script before it was committed;
the rows none, C3=17 and C3=16 M10=84 were run again with the committed script and agree to the
digits shown.

| Edits | PM ff_hot (deg) | GBW ss_hot (MHz) | Overshoot ff_cold (%) | Overshoot ff_hot (%) |
|---|---|---|---|---|
| none (as drawn) | 54.03 | 0.541 | 30.48 | 26.62 |
| V1V2=VDD (M6's V1 and V2 rails shielded) | 54.99 | 0.540 | 29.55 | 25.46 |
| WIRE:V2=0.5 (half of V2's wiring) | 56.56 | 0.534 | 24.57 | 21.74 |
| C3=16 | 57.37 | 0.517 | 26.36 | 22.62 |
| C3=17 | 58.77 | 0.507 | 24.70 | 20.92 |
| C3=18 | 60.04 | 0.499 | 23.19 | 19.39 |
| R1=30 | 46.98 | 0.494 | 28.05 | 28.78 |
| R1=60 | 53.88 | 0.701 | 42.49 | 33.77 |
| C3=18 R1=44 | 61.48 | 0.525 | 25.82 | 20.61 |
| CC2=7 | 55.82 | 0.478 | 20.97 | 19.57 |
| CC2=5 | 48.49 | 0.642 | 41.98 | 36.02 |
| CC1=8 CC2=7 | 53.56 | 0.480 | 23.33 | 22.23 |
| CC1=8 C3=18 | 57.70 | 0.504 | 25.52 | 21.88 |
| M5=24 C3=18 | 57.94 | 0.552 | 29.44 | 24.04 |
| M10=84 | 56.05 | 0.537 | 25.28 | 22.26 |
| M10=80 C3=16 | 58.34 | 0.515 | 23.86 | 20.47 |
| M10=84 C3=15 | 57.71 | 0.525 | 23.23 | 20.27 |
| M10=84 C3=16 | 59.19 | 0.514 | 21.49 | 18.49 |
| M10=88 C3=16 | 59.95 | 0.513 | 19.27 | 16.62 |

Everything that raises GBW at ss_hot also raises the overshoot at ff_cold, so the fix has to
buy damping at the output and on V1 rather than bandwidth.

### Attempt 1: less wiring on V1 and V2

The review's findings E1 and E3 point at V2's wiring and at M6's gate rail beside its drain rail.
Shielding M6's rails (V1V2=VDD) gains only 1 degree and leaves the overshoot at 29.6 %. Halving
every wiring capacitor on V2, about what placing M6 over M8 and M9 could give, meets all four
figures but with 0.4 % of overshoot to spare at ff_cold, and it would need M6, M8, M9 and M16
placed again. We did not draw it.

### Attempt 2: more damping on V1 and a stronger output stage

C3 damps V1 through R1, and more of it takes the margin and the overshoot back at the cost of
GBW at ss_hot. M10's current sets gm9 and with it the output pole, which lowers the overshoot at
ff_cold for a small loss of GBW. With C3 of 16 units and M10 of 84 units every binding row is
met after extraction. C3's two extra units stand in a second array over the CC array, where the
left column had room, and M10's four rows hold 22, 20, 20 and 22 fingers. The supply at ff_hot
rises from 27.73 uA to 29.18 uA (`signoff run signoff/hb_nmccb.toml` on commit 05de5a6).

The same sizing, with hb_iref's start-up and its static draw as the reference's datasheet gives
them, ends SIGNOFF PASS in `signoff run signoff/hb_nmccb.toml` on commit b49c7fc, with every
figure on the extracted netlist:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain_db (dB) | at least 90 | 126.6 | 124.0 | 127.5 | 129.3 | 124.4 |
| gbw_mhz (MHz) | at least 0.5 | 0.692 | 0.512 | 0.542 | 0.971 | 0.868 |
| pm_deg (deg) | at least 55 | 71.9 | 75.6 | 80.5 | 66.1 | 59.5 |
| peaking_db (dB) | at most 3 | 0.31 | 0.29 | 0.21 | 0.35 | 0.55 |
| overshoot_pct (%) | at most 25 | 4.9 | 4.2 | 4.0 | 21.2 | 18.1 |
| settle_us (us) | at most 10 | 2.35 | 3.08 | 3.05 | 1.70 | 1.74 |
| peaking_db, 1 pF to 50 pF (dB) | at most 3 | 0.28 | 0.27 | 0.20 | 0.31 | 0.45 |
| overshoot_pct, 1 pF to 50 pF (%) | at most 25 | 4.3 | 4.3 | 3.7 | 4.4 | 5.6 |
| settle_us, 1 pF to 50 pF (us) | at most 10 | 2.42 | 3.16 | 3.12 | 1.78 | 1.83 |
| idd_ua (uA) | at most 30 | 18.67 | 21.13 | 12.51 | 17.49 | 29.18 |
| powerup settle_us (us) | at most 150 | 19.0 | 16.1 | 30.2 | 22.1 | 10.9 |
| slew_vus, rising (V/us), stretch | at least 0.2 | 0.088 | 0.099 | 0.059 | 0.083 | 0.138 |
| vn_1k_nv (nV/rtHz), stretch | at most 100 | 130 | 153 | 119 | 112 | 145 |

The offset row reads -4.77 mV to 3.49 mV (mean and 3 sigma of 40 samples at tt). The tightest
margins are GBW at ss_hot (2.5 %) and the supply at ff_hot (2.3 %).

### Crossings and seeds after extraction

The supply bench, the shortest amplifier bench, ran at the seven crossings of
studies/corners.sh on the extracted netlists of that run (`studies/nmccb_crossings.sh
NETLISTS` with the run's netlists folder, and again with `--tc`). Without the coefficient the
supply reads 14.6 uA (fs_cold) to 28.6 uA (ff_hot_3v0), within 30 uA everywhere. With it,
ff_hot_3v0 reads 35.9 uA, sf_hot 31.4 uA and fs_hot 31.3 uA, which stand in signoff/pending as
miss:crossing_NAME beside the 'tool:' row of the supply. Every other row with the coefficient
holds at the locked corners (`studies/nmccb_tc.sh` on the same run), with 0.504 MHz of GBW at
ss_cold, 56.5 degrees at ff_hot and 23.8 % of overshoot at ff_cold as the closest.

The offset bench on the extracted netlist at three seeds besides sign-off's own, each with 40
samples at tt (`signoff sim signoff/hb_nmccb.toml offset --corner tt --samples 40 --seed
SEED` on commit b49c7fc), reads:

| Seed | Least (mV) | Greatest (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|
| sign-off's own | | | | -4.77 |
| 4242 | -3.91 | 2.15 | 1.36 | -4.32 |
| 8675309, 39 samples | -3.01 | 2.92 | 1.42 | none (-4.20 of 39) |
| 20261225 | -4.29 | 2.57 | 1.42 | -4.78 |

At seed 8675309 sample 753090033 gives no offset. Its power-up stays within the rails, but
the op that follows lands on the spurious state of the res_xhigh_po model in R1, with a node
inside R1 at 2.4e15 V and 88.7 uA of supply, and the operating-point check refuses it (finding
D1). The other 39 samples read -4.20 mV at 3 sigma, and the seed stands in signoff/pending as
miss:offset_seed_8675309. No seed misses 6 mV. On the schematic seed 4242 had read -5.50 mV. These runs are a score and
gate nothing.

