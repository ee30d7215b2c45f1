# hb_iref candidate study

hb_iref must hold the block's current within 30 uA at every corner, and every gm of the amplifier
is a mirror of it. Its spread over corners therefore matters more than its absolute value. At
ss_hot, the corner where the amplifier is slowest, the reference's low ratio divides every gm.
At the corner where the reference runs highest, its high ratio multiplies the whole current
budget. We compared two self-biased candidates on schematic before choosing one.

| Candidate | Core | Current |
|---|---|---|
| beta | M1 (diode) and M2 of eight times its width share a gate, R in M2's source, a 1:1 PMOS mirror | I = n UT ln(8) / R in weak inversion, 177 kOhm |
| vgsr | M1's gate across R, M2 a source follower that closes the loop, the same PMOS mirror | I = VGS(M1) / R, 1.68 MOhm |

Both use the same device sizes (NMOS fingers of W 2.5 um and L 2 um, four to a unit, PMOS
fingers of W 1 um and L 8 um) and the same IOUT sink, a copy of M1. The beta candidate is
cells/hb_iref.spice itself, start-up included. The vgsr candidate is studies/iref_vgsr.spice,
which has no start-up, so its deck sets a nodeset. R is six res_xhigh_po segments of W 1.41 um,
20 um long for beta and 190 um long for vgsr.

## How the tables were made

Every table below was printed by `studies/iref_candidates.sh` on commit b49c7fc. The script runs
an `op` of each candidate with IOUT held at half the supply, at the five locked corners and the
seven crossings, with the same model files and switches that signoff includes. The crossings are
ff at 125 C and 3.0 V with low passives (ff_hot_3v0), ss at -40 C and 3.0 V with low passives
(ss_cold_low), ff at 125 C and 3.6 V with high passives (ff_hot_high), and sf and fs at -40 C and
125 C with typical passives at 3.3 V. gm/ID is that of one IOUT finger, read from the device's
own gm and id. The supply current is the reference's own, with the static draw of the beta candidate's start-up and without the IOUT sink, which the bench feeds from its own source.

ngspice applies no temperature coefficient to res_xhigh_po, because the kit's tc1 and tc2 sit on a
behavioural body. The script checks this first: a segment of W 1.41 um and L 20 um reads
29578 Ohm at -40 C and 29558 Ohm at 125 C (0.07 %). The second pair of tables applies the
kit's own body coefficient in a deck of our own, by scaling each segment's body by
1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, where rs is the
corner's sheet resistance (2000, 2300 high, 1700 low). At ss_hot the factor is 0.765 and at
ss_cold 1.182. The heads (about 70 Ohm a segment) are left as they are.

## As ngspice simulates it

The beta candidate:

| Corner | IOUT (uA) | Ratio to tt | gm/ID of IOUT (1/V) | gm of IOUT (uS) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 0.494 | 1.000 | 18.3 | 9.05 | 0.960 |
| ss_hot | 0.553 | 1.119 | 13.8 | 7.63 | 1.073 |
| ss_cold | 0.331 | 0.671 | 23.7 | 7.85 | 0.637 |
| ff_cold | 0.468 | 0.948 | 23.5 | 11.03 | 0.936 |
| ff_hot | 0.771 | 1.561 | 13.6 | 10.50 | 1.600 |
| ff_hot_3v0 | 0.750 | 1.518 | 13.6 | 10.23 | 1.466 |
| ss_cold_low | 0.443 | 0.896 | 23.5 | 10.42 | 0.854 |
| ff_hot_high | 0.577 | 1.168 | 13.8 | 7.96 | 1.240 |
| sf_cold | 0.391 | 0.792 | 23.6 | 9.24 | 0.749 |
| sf_hot | 0.649 | 1.313 | 13.7 | 8.90 | 1.299 |
| fs_cold | 0.389 | 0.788 | 23.6 | 9.20 | 0.744 |
| fs_hot | 0.644 | 1.303 | 13.7 | 8.84 | 1.272 |

Lowest ratio 0.671 (ss_cold), highest 1.561 (ff_hot). At ss_hot gm/ID 13.8 /V and gm 7.63 uS; least gm 7.63 uS (ss_hot). gm at ss_hot per uA of the highest current: 9.89 uS/uA; least gm per uA of the highest current: 9.89 uS/uA.

The vgsr candidate:

| Corner | IOUT (uA) | Ratio to tt | gm/ID of IOUT (1/V) | gm of IOUT (uS) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 0.456 | 1.000 | 18.4 | 8.37 | 0.912 |
| ss_hot | 0.329 | 0.722 | 13.9 | 4.58 | 0.655 |
| ss_cold | 0.446 | 0.977 | 23.5 | 10.49 | 0.911 |
| ff_cold | 0.591 | 1.296 | 23.3 | 13.78 | 1.181 |
| ff_hot | 0.427 | 0.937 | 13.9 | 5.94 | 0.835 |
| ff_hot_3v0 | 0.418 | 0.916 | 13.9 | 5.81 | 0.828 |
| ss_cold_low | 0.612 | 1.342 | 23.2 | 14.19 | 1.251 |
| ff_hot_high | 0.306 | 0.670 | 13.9 | 4.25 | 0.594 |
| sf_cold | 0.472 | 1.035 | 23.5 | 11.10 | 0.948 |
| sf_hot | 0.330 | 0.724 | 13.9 | 4.59 | 0.646 |
| fs_cold | 0.543 | 1.191 | 23.4 | 12.70 | 1.102 |
| fs_hot | 0.411 | 0.901 | 13.9 | 5.71 | 0.815 |

Lowest ratio 0.670 (ff_hot_high), highest 1.342 (ss_cold_low). At ss_hot gm/ID 13.9 /V and gm 4.58 uS; least gm 4.25 uS (ff_hot_high). gm at ss_hot per uA of the highest current: 7.48 uS/uA; least gm per uA of the highest current: 6.94 uS/uA.

## With the resistor coefficient applied

The beta candidate:

| Corner | IOUT (uA) | Ratio to tt | gm/ID of IOUT (1/V) | gm of IOUT (uS) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 0.496 | 1.000 | 18.3 | 9.09 | 0.964 |
| ss_hot | 0.716 | 1.443 | 13.6 | 9.76 | 1.389 |
| ss_cold | 0.283 | 0.570 | 23.7 | 6.70 | 0.543 |
| ff_cold | 0.407 | 0.819 | 23.6 | 9.61 | 0.821 |
| ff_hot | 0.963 | 1.941 | 13.4 | 12.90 | 1.958 |
| ff_hot_3v0 | 0.938 | 1.889 | 13.4 | 12.58 | 1.826 |
| ss_cold_low | 0.383 | 0.772 | 23.6 | 9.06 | 0.738 |
| ff_hot_high | 0.745 | 1.501 | 13.6 | 10.17 | 1.552 |
| sf_cold | 0.337 | 0.678 | 23.7 | 7.97 | 0.645 |
| sf_hot | 0.825 | 1.661 | 13.5 | 11.16 | 1.631 |
| fs_cold | 0.335 | 0.675 | 23.7 | 7.94 | 0.640 |
| fs_hot | 0.819 | 1.650 | 13.5 | 11.07 | 1.606 |

Lowest ratio 0.570 (ss_cold), highest 1.941 (ff_hot). At ss_hot gm/ID 13.6 /V and gm 9.76 uS; least gm 6.70 uS (ss_cold). gm at ss_hot per uA of the highest current: 10.13 uS/uA; least gm per uA of the highest current: 6.96 uS/uA.

The vgsr candidate:

| Corner | IOUT (uA) | Ratio to tt | gm/ID of IOUT (1/V) | gm of IOUT (uS) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 0.458 | 1.000 | 18.4 | 8.41 | 0.917 |
| ss_hot | 0.443 | 0.967 | 13.9 | 6.15 | 0.884 |
| ss_cold | 0.374 | 0.816 | 23.6 | 8.85 | 0.765 |
| ff_cold | 0.506 | 1.103 | 23.5 | 11.87 | 1.009 |
| ff_hot | 0.551 | 1.202 | 13.8 | 7.62 | 1.080 |
| ff_hot_3v0 | 0.540 | 1.177 | 13.8 | 7.47 | 1.072 |
| ss_cold_low | 0.523 | 1.141 | 23.4 | 12.22 | 1.069 |
| ff_hot_high | 0.411 | 0.897 | 13.9 | 5.72 | 0.803 |
| sf_cold | 0.400 | 0.872 | 23.6 | 9.44 | 0.803 |
| sf_hot | 0.436 | 0.951 | 13.9 | 6.05 | 0.857 |
| fs_cold | 0.460 | 1.005 | 23.5 | 10.83 | 0.934 |
| fs_hot | 0.540 | 1.177 | 13.8 | 7.45 | 1.072 |

Lowest ratio 0.816 (ss_cold), highest 1.202 (ff_hot). At ss_hot gm/ID 13.9 /V and gm 6.15 uS; least gm 5.72 uS (ff_hot_high). gm at ss_hot per uA of the highest current: 11.16 uS/uA; least gm per uA of the highest current: 10.38 uS/uA.

## Choice

The amplifier gets the most gm at ss_hot for a given current budget when the reference's
current at ss_hot, times gm/ID there, is large against its current at the highest-current case.
Both candidates give the same gm/ID to the same mirrored device, so the figure of merit is the
IOUT sink's gm at ss_hot per uA of its largest current over all corners and crossings.

| Figure | beta | vgsr |
|---|---|---|
| gm at ss_hot per uA of the highest current, as simulated | 9.89 uS/uA | 7.48 uS/uA |
| the same with the coefficient applied | 10.13 uS/uA | 11.16 uS/uA |
| lowest and highest ratio to tt, as simulated | 0.671 (ss_cold), 1.561 (ff_hot) | 0.670 (ff_hot_high), 1.342 (ss_cold_low) |
| lowest and highest ratio, with the coefficient | 0.570 (ss_cold), 1.941 (ff_hot) | 0.816 (ss_cold), 1.202 (ff_hot) |
| least gm over all cases per uA of the highest current, as simulated | 9.89 uS/uA (ss_hot) | 6.94 uS/uA (ff_hot_high) |
| the same with the coefficient applied | 6.96 uS/uA (ss_cold) | 10.38 uS/uA (ff_hot_high) |

We chose the beta multiplier. As sign-off simulates it, it leaves the amplifier 32 % more gm at
ss_hot for the same budget, and its figure hardly moves when the coefficient is applied
(9.89 and 10.13), because ss_hot and ff_hot are both at 125 C and the coefficient scales the
current at both alike. The vgsr candidate is 10 % better with the coefficient but 24 % worse
without it, and sign-off judges the design without it.

The price is the spread. The beta current rises with absolute temperature and falls with R, so
its highest ratio is 1.56 at ff_hot in simulation and 1.94 with the coefficient. The amplifier's
current budget must be summed at ff_hot with the high ratio (0.771 uA for 0.494 uA at tt). In
silicon the same design would draw about 1.941 / 1.561 = 1.24 times the simulated ff_hot current.
With the coefficient the least gm also moves from ss_hot to ss_cold (6.96 uS/uA), so the
amplifier study must check ss_cold with the coefficient applied, not only ss_hot.

The reference's own gm/ID figures agree with the design review's single-device runs (18.5 /V at
tt and 14.0 /V at ss, 125 C for an nfet_g5v0d10v5 in weak inversion): the IOUT finger reads
18.3 /V and 13.8 /V. The current itself is re-simulated by signoff's startup bench, whose
iout_ua at the end of the run is the same operating point (0.494 uA at tt in both).

The textbook formula reads high. Taking the IOUT finger's gm/ID of 18.3 /V for 1/(n UT),
n UT ln(8) / R gives 0.0546 V x 2.079 / 177.5 kOhm = 0.64 uA, against 0.494 uA simulated (and
82 mV across R, against 114 mV). The devices sit at the edge of moderate inversion, where the
slope of VGS against ln(I) is not constant, and M2's source sits 82 mV above its body, so the
formula is a guide to the temperature and resistor dependence rather than to the value.

## Start-up

A beta multiplier has a second operating point with no current, with VBN at VSS and VBP at VDD.
The start-up circuit must leave that state at power-up and whenever the loop sits in it with
the supply up, and it must keep kicking until the loop carries enough current to go on alone.
It must therefore judge the loop by a current that its own kick does not feed.

M6 feeds VBN from VDD while KICK is high. That current flows into the diode M1 and never
through M3, so M10, a copy of M3, carries only the current that M2 draws through R. Any current
drawn out of VBP would flow through M3 and reach M10 as well, which is why the kick goes into
VBN. M10 pulls SENSE up against M9, whose gate is on VBP and whose source sits on the diode M11.
With VBP at VDD, M9 is driven hard and M10 carries nothing, so the zero-current state always has
SENSE low and KICK high. The kick ends once M10 carries more than M9. Because VBP falls as M2's
current grows, M9 weakens at the same time, and SENSE goes to VDD at once. By then M2 carries a
current of its own, and below the operating point M2's eight units give the loop a gain above
one, so it rises to the operating point without further help.

Once the loop runs M9 stays on, and M10, in triode, holds SENSE at VDD against it. That current
is the start-up's static draw, 0.06 nA at ss_cold to 141 nA at ff_hot (the datasheet's
operating-point table). M9 and M11 are 20 um long at the kit's least width to keep it small, and
the diode in M9's source takes a threshold off M9's gate drive, which matters most in the running
loop, where VBP sits a diode voltage of M3 below VDD. No DC solution has the loop off, because
with VBP at VDD M9 holds SENSE low and M6 feeds VBN. The candidate tables above came from plain
`op` runs of cells/hb_iref.spice, and every one found the running state.

Note that in weak inversion the zero-current point is not strictly stable, because M2 is eight
times M1 and the PMOS mirror is 1:1, so the loop gain at very low current is about 8. Grown from
leakage alone, though, it does not start in time. With the start-up circuit left
out (the planted fault startup_removed, in `signoff run signoff/hb_nmccb.toml` on commit
b49c7fc) the current still sits between 6 pA and 0.26 nA at the end of the run at every corner
and ramp, so the start-up circuit is what starts the reference.

### Loads and states

The startup bench, as sign-off runs it, loads each bias line with 5 pF. A block may load the
lines unevenly, and the reference may sit in its zero-current state with the supply up, so
`studies/iref_startup.sh` runs the startup bench on both ramps and the restart bench
(bench/restart_tb.sch, which holds VBN at VSS and VBP at VDD with the supply up and then lets
them go) for every pair of 0, 1 and 5 pF on VBN and VBP, at the 29 start-up corners of
studies/corners.sh. Those are tt and every crossing of 3.0 V and 3.6 V with -40 C and 125 C for
tt, sf and fs with typical passives and for ss and ff with high and with low passives, the four
extreme locked corners among them. Each run is judged by the measures of iref_startup and
iref_started, from the 90 % point of the ramp or from the release.

The table below is `studies/iref_startup.sh NETLIST` on the netlist that `signoff run
signoff/hb_nmccb.toml` on commit b49c7fc extracted, one row per corner with the slowest and the
least-current run of its 27. None of the 783 runs misses either limit. The slowest is 12.24 us,
at ss_cold on the 10 us ramp with no load on VBN and 5 pF on VBP, and at most corners the
slowest run has 5 pF on VBP and less on VBN. On the schematic (`studies/iref_startup.sh`
on the same commit) the slowest is 13.51 us and the least current 0.3315 uA, both at ss_cold, and
none misses.

| Corner | Worst settle_us | Run | Loads VBN/VBP | Least iout_ua | Run | Loads VBN/VBP |
|---|---|---|---|---|---|---|
| tt | 7.926 | startup_10us | 0/5p | 0.4938 | startup_10us | 5p/5p |
| tt_3v0_cold | 10.66 | startup_10us | 0/5p | 0.3783 | startup_10us | 0/5p |
| tt_3v0_hot | 8.17 | startup_10us | 0/5p | 0.6375 | restart | 0/0 |
| tt_3v6_cold | 8.091 | restart | 5p/5p | 0.3959 | startup_10us | 0/5p |
| tt_3v6_hot | 6.181 | startup_10us | 1p/5p | 0.6561 | restart | 0/0 |
| ss_cold | 12.24 | startup_10us | 0/5p | 0.3309 | startup_10us | 0/5p |
| ss_hot | 9.364 | startup_10us | 0/5p | 0.553 | startup_10us | 1p/5p |
| ss_high_3v6_cold | 8.803 | restart | 5p/5p | 0.3455 | startup_10us | 0/5p |
| ss_high_3v6_hot | 7.319 | startup_10us | 0/5p | 0.5707 | restart | 0/0 |
| ss_low_3v0_cold | 10.23 | startup_10us | 0/5p | 0.4414 | startup_10us | 0/5p |
| ss_low_3v0_hot | 8.182 | startup_10us | 1p/5p | 0.7428 | restart | 0/0 |
| ss_low_3v6_cold | 6.604 | startup_10us | 0/5p | 0.4616 | startup_10us | 5p/5p |
| ss_low_3v6_hot | 6.455 | startup_10us | 1p/5p | 0.7636 | restart | 0/0 |
| ff_low_3v0_cold | 8.666 | startup_10us | 1p/5p | 0.4459 | startup_10us | 0/5p |
| ff_low_3v0_hot | 7.01 | startup_10us | 1p/5p | 0.7502 | restart | 0/0 |
| ff_cold | 7.095 | restart | 5p/5p | 0.4677 | startup_10us | 0/5p |
| ff_hot | 5.292 | startup_10us | 0/5p | 0.7714 | restart | 0/0 |
| ff_high_3v0_cold | 10.42 | startup_10us | 0/5p | 0.3335 | startup_10us | 0/5p |
| ff_high_3v0_hot | 8.045 | startup_10us | 0/5p | 0.5603 | restart | 0/0 |
| ff_high_3v6_cold | 9.242 | restart | 5p/5p | 0.3452 | startup_10us | 0/5p |
| ff_high_3v6_hot | 7.306 | restart | 5p/5p | 0.5772 | restart | 0/0 |
| sf_3v0_cold | 10.01 | startup_10us | 0/5p | 0.3798 | startup_10us | 0/5p |
| sf_3v0_hot | 7.731 | startup_10us | 0/5p | 0.64 | restart | 0/0 |
| sf_3v6_cold | 8.482 | restart | 5p/5p | 0.3952 | startup_10us | 0/5p |
| sf_3v6_hot | 6.315 | restart | 5p/5p | 0.6586 | restart | 0/0 |
| fs_3v0_cold | 11.13 | startup_10us | 0/5p | 0.3794 | startup_10us | 0/5p |
| fs_3v0_hot | 8.605 | startup_10us | 0/5p | 0.6354 | startup_10us | 0/5p |
| fs_3v6_cold | 7.226 | restart | 5p/5p | 0.3978 | startup_10us | 5p/5p |
| fs_3v6_hot | 6.544 | startup_10us | 1p/5p | 0.6539 | restart | 0/0 |

With the resistor's temperature coefficient applied (`studies/iref_startup.sh --tc` on the same
netlist) none of the 783 runs misses either, with 13.63 us at worst and 0.2828 uA at least, both
at ss_cold. On the schematic with the coefficient the figures are 15.11 us and 0.283 uA.

## Benches at the crossings

The iref and startup benches were run once at the seven crossings on the extracted layout of
the chosen design, outside CI, with `studies/iref_benches.sh NETLIST` on the netlist that
`signoff run signoff/hb_nmccb.toml` on commit b49c7fc extracted
(build/signoff/hb_nmccb/netlists/hb_iref.spice).
The script builds the same decks as signoff (the corner's model files and switches, the bench
deck as xschem writes it, the cell's netlist in place of the bench's copy).

| Corner | dev_high_pct | dev_low_pct | settle_us, 10 us | iout_ua, 10 us | settle_us, 1 ms | iout_ua, 1 ms |
|---|---|---|---|---|---|---|
| ff_hot_3v0 | 1.379 | -1.424 | 6.792 | 0.7506 | 0 | 0.7506 |
| ss_cold_low | 2.057 | -2.095 | 9.591 | 0.4426 | 0 | 0.4426 |
| ff_hot_high | 1.473 | -1.51 | 4.462 | 0.5776 | 0 | 0.5776 |
| sf_cold | 2.159 | -2.204 | 5.303 | 0.3906 | 0 | 0.3912 |
| sf_hot | 1.412 | -1.454 | 5.768 | 0.6495 | 0 | 0.6495 |
| fs_cold | 2.173 | -2.221 | 7.237 | 0.3892 | 0 | 0.3893 |
| fs_hot | 1.417 | -1.457 | 6.917 | 0.6448 | 0 | 0.6448 |

Every crossing meets every reference row, so no crossing is listed as a miss. The highest
current of the crossings (0.751 uA at ff_hot_3v0) stays below that of ff_hot (0.772 uA), so the
locked corners bound the reference's current for the supply budget. On the schematic
(`studies/iref_benches.sh`, same commit) the figures differ by less than 0.03 percentage points
in line regulation and by up to 2.9 us in start-up time, which moves with the extracted
capacitance of the start-up nodes.

As a check of the script itself, `studies/iref_benches.sh --locked NETLIST` on the same netlist
reproduces sign-off's figures at the locked corners (`signoff run signoff/hb_nmccb.toml` on commit b49c7fc):

| Corner | dev_high_pct | dev_low_pct | settle_us, 10 us | iout_ua, 10 us | settle_us, 1 ms | iout_ua, 1 ms |
|---|---|---|---|---|---|---|
| tt | 1.762 | -1.808 | 5.455 | 0.4938 | 0 | 0.494 |
| ss_hot | 1.442 | -1.448 | 8.447 | 0.5538 | 0 | 0.5538 |
| ss_cold | 2.218 | -2.274 | 11.44 | 0.3313 | 0 | 0.3314 |
| ff_cold | 2.101 | -2.144 | 2.15 | 0.4685 | 0 | 0.4684 |
| ff_hot | 1.379 | -1.424 | 4.651 | 0.7719 | 0 | 0.7719 |

The current at the end of the start-up run agrees with signoff within 0.1 % (0.3313 uA against
0.3316 uA at ss_cold, 10 us ramp) and the start-up time within 2.4 % (4.651 us against 4.543 us
at ff_hot, 10 us ramp). The script runs ngspice without the start-up file that signoff writes,
which may account for the time, and we have not traced it further. The line figures agree
within 0.06 percentage points. That is the resolution of a DC sweep at ngspice's default relative tolerance, where
0.05 % of current error moves a deviation of 2 % by 0.05 points.

## The chosen design with the resistor coefficient

Sign-off judges the reference without the coefficient, so we ran the extracted design with it,
at the locked corners and at the crossings, with `studies/iref_benches.sh --locked --tc NETLIST`
and `studies/iref_benches.sh --tc NETLIST` on the same netlist of commit b49c7fc.

| Corner | dev_high_pct | dev_low_pct | settle_us, 10 us | iout_ua, 10 us | settle_us, 1 ms | iout_ua, 1 ms |
|---|---|---|---|---|---|---|
| tt | 1.76 | -1.806 | 5.293 | 0.4962 | 0 | 0.4964 |
| ss_hot | 1.362 | -1.405 | 8.024 | 0.7172 | 0 | 0.7172 |
| ss_cold | 2.314 | -2.359 | 12.51 | 0.2827 | 0 | 0.2829 |
| ff_cold | 2.181 | -2.16 | 4.587 | 0.4067 | 0 | 0.4067 |
| ff_hot | 1.315 | -1.322 | 4.202 | 0.9641 | 0 | 0.9641 |

| Corner | dev_high_pct | dev_low_pct | settle_us, 10 us | iout_ua, 10 us | settle_us, 1 ms | iout_ua, 1 ms |
|---|---|---|---|---|---|---|
| ff_hot_3v0 | 1.315 | -1.322 | 6.181 | 0.9386 | 0 | 0.9386 |
| ss_cold_low | 2.135 | -2.19 | 10.68 | 0.3832 | 0 | 0.3834 |
| ff_hot_high | 1.39 | -1.434 | 4.621 | 0.746 | 0 | 0.746 |
| sf_cold | 2.246 | -2.292 | 5.13 | 0.3368 | 0 | 0.3368 |
| sf_hot | 1.341 | -1.393 | 5.449 | 0.8255 | 0 | 0.8255 |
| fs_cold | 2.262 | -2.308 | 7.974 | 0.3355 | 0 | 0.3352 |
| fs_hot | 1.344 | -1.334 | 6.569 | 0.8198 | 0 | 0.8198 |

Every row still holds. The worst line regulation is -2.36 % at ss_cold, the slowest start-up
12.5 us at ss_cold on the 10 us ramp, and the least current 0.283 uA at ss_cold, against
0.2 uA for iref_started. The current at ff_hot rises to 0.964 uA, which the amplifier's
supply budget must carry in silicon although sign-off sees 0.772 uA.

On the 1 ms ramp the start-up time reads 0 at every corner and crossing. The reference runs
long before the supply reaches 90 %, and its line regulation keeps it inside the 5 % band from
there on, so the figure is 0 by the row's own definition rather than a failed measurement.
