# hb_nmccb hand model

The hand model in model/ works the small-signal behaviour of hb_nmccb_core from the operating point of the real devices. model/op.sh runs the follower (INN tied to OUT, INP at half the supply, 100 pF on OUT) at one corner and prints the kit's parameters for every device of the core. model/report.tcl reads that print, stamps the devices into a nodal model of the signal nodes and prints every figure as `name = value`, so that a test or a study can grep it. The Tcl code is in model/nmccb.tcl (namespace nmccb) and its tests are in tests/model.test.

    model/op.sh tt > build/tt.op
    tclsh model/report.tcl build/tt.op 100

The first argument of op.sh is a corner of studies/corners.sh (locked corners and crossings). The netlists default to cells/hb_iref.spice and cells/hb_nmccb.spice. The second argument of report.tcl is the load in pF.

## The operating-point print

op.sh prints, for each MOS of the core, the parameters that `tclsh model/report.tcl --parameters` lists (gm, gds, gmbs, id, vds, the intrinsic transcapacitances, capbd, capbs, cgso, cgdo, w, l and m), and the capacitance of each MIM capacitor. ngspice's printed gm, gds and capacitances already include the instance multiplier, and the printed MIM capacitance includes m as well. The kit's res_xhigh_po has a behavioural body whose resistance ngspice does not print, and the damping resistor carries no DC current. op.sh therefore places a copy of each resistor outside the amplifier, holds its second end at that end's operating voltage, forces 1 uA through it and prints the result under the resistor's own name.

The reader refuses a missing file, a line that is not a device parameter, a value that is not a number (nan included), a parameter printed twice, one device name printed from two instances, and any device or parameter that the model's tables need and the print lacks. Each message names the line, device or parameter.

## The nodal model

The signal nodes are those of the circuit table at the top of model/nmccb.tcl. Every other net, the tail and the bias lines included, is an AC ground.

| Node | Devices |
|---|---|
| D1 | M1 drain, M3 diode, M4 gate (the load mirror) |
| V1 | M2, M4, M14 and M18 drains, M6 gate, R1 |
| V1R | R1 and C3 (the damping branch) |
| V2 | M6 and M8 drains, M9 gate |
| OUT | M9 and M10 drains, CC1, CC2 and the load |
| X | M8 source, M7 drain, CC2 |
| Y | M11 diode, M12 gate, M17 source, CC1 |
| YC, YD | the cascodes M17 and M18 of the outer buffer's mirror |

Each MOS is stamped with gm, gds and gmbs, and with its capacitance matrix over gate, drain and source as the BSIM4 load routine stamps it in forward mode (cgg + cgso + cgdo on the gate, cgd - cgdo from gate to drain, cdd + capbd + cgdo on the drain, css + capbs + cgso on the source, and so on). The matrix is not symmetric, so the charge partition of M9 and M6 couples their drains to their gates as in ngspice. A device whose printed vds is negative runs with drain and source swapped and is refused. The input pair enters as plus and minus half of vin on the gates of M1 and M2, including their gate-drain capacitances.

With G and C the conductance and capacitance matrices, A(s) = vout/vin follows from Cramer's rule as N(s)/D(s), where D is the determinant of G + sC and N sums the cofactors of the nodes that vin drives. The determinants are expanded by cofactors with each minor kept by its set of columns, in the variable p = s / 1e6 rad/s. The roots of N, D and D + N are found by the Aberth iteration, started on circles taken from the Newton polygon of the coefficients so that roots decades apart start near their own magnitudes.

The loop's GBW and phase margin come from the last downward 0 dB crossing of N/D on a sweep from a thousandth of the lowest root to a thousand times the highest, at 100 points a decade, refined by 60 bisections. The phase is the sum of the root angles, so it needs no unwrapping. When the gain crosses 0 dB more than once the report says so in loop_crossings, and open_loop_rhp_poles counts open-loop poles in the right half plane, where the margin is not a stability figure. The follower's closed-loop poles are the roots of D + N, each with its frequency and damping ratio, at the load given and at 0, 1, 10, 25, 50 and 100 pF.

## Closed-form figures

The closed form follows the NMCCB paper, Section IV, equations 10 to 15, with the quantities taken from the nodal matrices.

| Figure | Expression |
|---|---|
| DC gain | gm1 R1 gm2 R2 gm3 R3 |
| dominant pole | 1 / (R1 CC1 gm2 R2 gm3 R3) |
| inner zero | gmCG / (CC2 + Cx) |
| outer zero | gmBU / (CC1 + Cy) |
| GBW | gm1 / CC1 |
| third pole wp3 | gm2 CC1 / (C1 CC2) |
| phase margin | 90 + atan(GBW / wz,BU) - atan(GBW / wp3) degrees |

gm1 is the mean of M1 and M2, gm2 is M6, gm3 is M9, gmCG is gm8 + gmbs8 and gmBU is gm12. Each R is the inverse of the DC conductance at the stage's output with its inner nodes folded in (D1, V1R and the buffer nodes into V1, X into V2), so R2 carries the cascoded sink gds6 + gds8 gds7 / (gm8 + gmbs8 + gds8 + gds7). C1 is the whole capacitance on V1 plus C3, which sits behind R1. Cx and Cy are the capacitances at X and Y without CC2 and CC1.

We derived wp3 as follows. With the conductances neglected and each buffer taken as its compensation capacitor in series with 1/gm (admittances y1 = s CC1 / (1 + s CC1/gmBU) and y2 = s CC2 / (1 + s CC2/gmCG)), the three node equations give

    A(s) = gm1 / (y1 + s C1 y2 / gm2 + s^2 C1 C2 (s CL + y1 + y2) / (gm2 gm3))

The numerator of this form holds the two buffer zeros. Its denominator is close to s CC1 (1 + s CC2/gmCG)(1 + s C1 CC2/(gm2 CC1)) once the last term is dropped, and that factorization is exact only when CC1/gmBU equals CC2/gmCG. The inner zero then cancels the second pole, as the paper says, and wp3 = gm2 CC1/(C1 CC2) is left. The term dropped is the inner loop's pole gm3 CC2/(C2 CT), with CT the whole capacitance on OUT.

## Nesting of the local loops

Each local loop is taken as a / (s (1 + s b)), which crosses unity where w^2 (1 + w^2 b^2) = a^2.

| Loop | a | b | Must cross below |
|---|---|---|---|
| V1 (OUT, CC1, buffer, V1, stage 2, inner integrator) | gm2 CC1 / (C1 CC2) | (CC1 + Cy) / gmBU | gmBU / (CC1 + Cy) and the inner loop's crossing |
| inner (OUT, CC2, X, M8, V2, M9) | gm3 CC2 / (C2 CT) | (CC2 + Cx) / gmCG | gmCG / (CC2 + Cx) |

Each condition is printed with its ratio and met or not met, and nest_v1_worst_ratio is the larger of the V1 loop's two ratios. Note that the damping branch R1 C3 is outside these two formulas. Above its zero C3 drops out of V1, so the V1 loop crosses higher than its a predicts and the V1 ratios are only a guide for this schematic. The closed-loop poles of the nodal model carry the branch in full.

## Offset budget

Each device draws sigma VT = A / sqrt(W L m) of its own, which is how the kit applies sw_mm_vth0 (8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5), so a pair differs by the root-sum-square of its two devices. W and L are the drawn w and l from the op print (w is the whole width over fingers) and m is the instance multiplier.

| Share | Devices | Referred to the input by |
|---|---|---|
| pair | M1, M2 | 1 |
| load mirror | M3, M4 | gm4 / gm1 |
| outer buffer's mirror | M11, M12 | gm12 / gm1 |
| buffer sources | M13, M14 | gm13 / gm1 |
| second stage | M6 against M3 | 1 / (gm1 R1) |

The cascodes M17 and M18 are left out of the budget.

## Figures at three corners

These figures were made at commit 9706aee by `model/op.sh CORNER > build/CORNER.op` and `tclsh model/report.tcl build/CORNER.op 100`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain, closed form (dB) | 119.28 | 116.07 | 122.6 |
| GBW, closed form (MHz) | 0.723 | 0.542 | 1.004 |
| phase margin, closed form (degrees) | 73.3 | 72.2 | 74.5 |
| GBW, nodal (MHz) | 0.611 | 0.452 | 0.867 |
| phase margin, nodal (degrees) | 71.1 | 72.9 | 68.0 |
| outer zero, closed form (MHz) | 1.559 | 1.329 | 1.887 |
| inner zero, closed form (MHz) | 5.19 | 4.13 | 6.83 |
| wp3, closed form (MHz) | 0.815 | 0.646 | 1.057 |
| worst V1 nesting ratio | 0.473 | 0.444 | 0.501 |
| inner nesting ratio | 0.765 | 0.895 | 0.639 |
| least damping ratio, 0 to 100 pF | 0.341 (10 pF) | 0.342 (10 pF) | 0.373 (100 pF) |
| offset, root-sum-square (mV sigma) | 2.32 | 2.55 | 2.12 |

At tt the nodal zeros are -0.652 MHz (R1 C3), -1.545 MHz (outer buffer), -4.94 MHz (load mirror), -5.60 MHz (common gate) and two right-half-plane zeros at 12.7 MHz and 24.4 MHz. Each was named by doubling C3, CC1 and CC2 in turn and seeing which root moved. The closed form's wp3 has no single counterpart among the nodal poles, because the damping branch splits it into a real pole at 0.443 MHz and a pair at 3.05 MHz.

## Comparisons with second simulations

model/crosscheck.sh runs three simulations of the schematic at tt that the model can be held to, and tests/pz.test compares them with the report in cases pz-12 to pz-14. The figures below were made at commit 30a2713 by `bash model/crosscheck.sh build/tests/pz/crosscheck 40`, which `tclsh tests/pz.test` runs. The script prints the model's report at 100 pF, the benches' figures as `name = value` and each offset sample as `offset_sample = SEED VALUE`, and it leaves the curves in its work folder.

| Comparison | Model | Second simulation | Tolerance |
|---|---|---|---|
| closed-loop peaking at 1, 10 and 100 pF | closed_loop_peaking_db_1pf and so on | peaking_db of the loop bench with cload set | 0.1 dB |
| closed-loop response at 1, 10 and 100 pF | 20 log abs(N / (D + N)) at each frequency of the bench | closed_db of the loop bench, up to 20 MHz | 1.5 dB |
| mirror pole | mirror_pole_hz | -3 dB point of the impedance of D1 in an AC run of D1 alone | 5 % |
| offset | vos_rss_mv | sigma of 40 Monte Carlo samples of the offset bench | 0.67 to 1.35 times |

### Closed-loop damping

The report's closed_loop_peaking_db at each load is the peak of N/(D + N) above its value at 1 mHz, on the loop bench's sweep of 100 points a decade up to 1 GHz. That main peak sits near 0.2 MHz and is set by the dominant pair. The least damped pair, whose ratio the report gives as zeta_min, lies at 4.5 to 55 MHz in the model, well above the closed-loop bandwidth of 0.8 to 1.2 MHz, so it hardly moves the main peak and the second-order relation between peaking and damping tells nothing about it. It shows instead as a resonance on the falling skirt of the response (on the bench, -11.4 dB at 17 MHz with 1 pF and -8.7 dB at 9.1 MHz with 10 pF). We therefore compare the whole closed-loop magnitude of the model with the bench's closed_db at every frequency of the bench's sweep up to 20 MHz, which holds that resonance at every load.

A resonance's height goes as 1 / (2 zeta), so a change of a quarter in zeta moves it by 1.9 to 2.5 dB, and the curves are held to 1.5 dB. Above 20 MHz the bench falls more slowly than the model and lies 3 to 6 dB above it by 100 MHz, through paths that the model leaves out. For the main peak, a second-order pair near 0.2 dB of peaking moves by about 0.1 dB for a change of 0.02 in its damping ratio, which sets that tolerance.

| Load | peaking, model (dB) | peaking, bench (dB) | zeta_min | largest difference up to 20 MHz |
|---|---|---|---|---|
| 1 pF | 0.202 | 0.184 | 0.617 | 6.59 dB at 17.0 MHz |
| 10 pF | 0.207 | 0.188 | 0.385 | 8.22 dB at 18.2 MHz |
| 100 pF | 0.260 | 0.237 | 0.668 | 8.03 dB at 10.7 MHz |

The peaks agree, but the responses do not, and the model's resonance is the one that is wrong. The model holds M8's gate VCG at AC ground, while VCG is set only by the diode M15 (gm 5.7 uS at tt) against about 60 fF of M8's gate and overlaps, so it has a pole of its own near 15 MHz. In a scratch copy of model/nmccb.tcl at the same commit with VCG, M15 and M16 added to the circuit table (not committed, run through `tclsh tests/pz.test` in a copy of the work tree), the largest differences fell to 0.99, 0.73 and 1.00 dB at 1, 10 and 100 pF, and zeta_min fell to 0.276, 0.154 and 0.270. The zeta_min figures of the report at tt are therefore about twice those of a model that follows the bench.

### Mirror pole

The AC run takes the follower at the operating point that model/op.sh prints, holds V1 at AC ground with 1 F (which leaves the op alone), drives 1 A of AC current into D1 and reads the node's impedance from 1 Hz to 1 GHz at 100 points a decade. The impedance is 1 / (gm3 + gds3 + s C_D1), a single pole, and its -3 dB point is interpolated in dB against log frequency. M4's drain current would carry the same pole, but it also carries M4's transcapacitance cdg as a right-half-plane zero, which levels it off near -14 dB and lifts its -3 dB point, so the current is not used.

The model stamps the same capacitances at D1 as ngspice and leaves out only the pair's gds (0.3 % of the diode's conductance) and the motion of the tail, so the pole is held to the 5 % of the nodal loop figures. The model gives 2.2417 MHz and the AC run 2.2392 MHz, 0.1 % apart.

### Offset against Monte Carlo

Each sample is the offset bench built at tt by bench_deck, as the benches test builds it, with MC_MM_SWITCH=1 (corner_header sets it to 0) and `.option seed=N` for seeds 1 to 40. A sample's offset is the bench's vos_mv, and the statistic is the standard deviation over n - 1 about the samples' own mean. The comparison fails unless all 40 samples give a number. A sigma from 40 samples lies within 0.67 to 1.35 times the true sigma with a probability of 99.7 % (three standard deviations of a chi distribution with 39 degrees of freedom), so that band is the tolerance, and a budget off by a factor of 2 either way falls outside it.

| Figure | Value |
|---|---|
| vos_rss_mv of the model | 1.1658 mV |
| sigma of the 40 samples | 1.1036 mV |
| ratio | 0.947 |
| mean of the samples | -0.030 mV |
| least and greatest sample | -2.339 mV and 1.921 mV |

## What the model leaves out

The tail node, the bias lines (VBN, VBP and M8's gate VCG) and the gate of M2 on OUT in the follower are AC grounds. VCG is the one that matters most at tt, because it has a pole of its own near 15 MHz, and holding it moves the follower's resonance and about doubles zeta_min (see Closed-loop damping above). The parasitic capacitance of the poly resistor and any capacitance of the extracted layout are not in the print. The closed form and the nesting formulas ignore the damping branch and the load mirror's pole, which the nodal model carries.
