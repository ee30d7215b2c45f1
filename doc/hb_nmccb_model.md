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
| buffer sources | M13, M14 | each its own gm: gm13 gm12 / (gm11 gm1) for M13, whose error reaches V1 through the buffer's mirror, and gm14 / gm1 for M14 |
| second stage | M6 against M3 | 1 / (gm1 R1) |

The cascodes M17 and M18 are left out of the budget. Each mirror's share carries the gm of its output device, because an error in either device moves that device's current. The two sources are independent errors that reach V1 by different paths, so their shares add as a root-sum-square, each with its own gm.

## Figures at three corners

These figures were made at commit 7b3689d by `model/op.sh CORNER > build/CORNER.op` and `tclsh model/report.tcl build/CORNER.op 100`. The study's corner table (hb_nmccb compensation study, section "Corner table of the design") sets the nodal figures beside the loop bench at all five corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain, closed form (dB) | 126.62 | 123.99 | 129.30 |
| GBW, closed form (MHz) | 0.977 | 0.731 | 1.356 |
| phase margin, closed form (degrees) | 75.8 | 75.3 | 76.2 |
| GBW, nodal (MHz) | 0.738 | 0.553 | 1.018 |
| phase margin, nodal (degrees) | 73.2 | 76.4 | 68.7 |
| outer zero, closed form (MHz) | 0.637 | 0.506 | 0.832 |
| inner zero, closed form (MHz) | 2.98 | 2.35 | 3.95 |
| wp3, closed form (MHz) | 0.335 | 0.266 | 0.435 |
| mirror pole (MHz) | 2.24 | 2.00 | 2.57 |
| worst V1 nesting ratio | 0.475 | 0.475 | 0.472 |
| inner nesting ratio | 2.03 | 2.30 | 1.78 |
| least damping ratio, 0 to 100 pF | 0.387 (10 pF) | 0.406 (0 pF) | 0.383 (10 pF) |
| offset, root-sum-square (mV sigma) | 1.32 | 1.35 | 1.28 |

At tt the nodal zeros are -0.419 MHz (R1 C3), -0.635 MHz (outer buffer), -3.18 MHz (common gate), -5.59 MHz (load mirror), two right-half-plane zeros at 11.9 MHz and 32.8 MHz, and a pair at 68 MHz. On the sizing of commit 9706aee each was named by doubling C3, CC1 and CC2 in turn and seeing which root moved, and on this sizing the pulled-apart case of tests/pz.test checks how the outer and damping zeros move (pz-9), while the inner zero's move stands as a listed miss. The inner nesting ratio is above 1 at every corner: the inner loop, taken alone as gm3 CC2/(C2 CT), would cross above the common-gate pole. The damping branch and the V1 loop take that crossing down in the full network, whose closed-loop poles stay damped at every load, so the ratio is only a guide here, as the section "Nesting of the local loops" says.

## What the model leaves out

The tail node, the bias lines (VBN, VBP and M8's gate VCG) and the gate of M2 on OUT in the follower are AC grounds. The parasitic capacitance of the poly resistor and any capacitance of the extracted layout are not in the print. The closed form and the nesting formulas ignore the damping branch and the load mirror's pole, which the nodal model carries.
