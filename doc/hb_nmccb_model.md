# hb_nmccb hand model

The hand model in model/ works the small-signal behaviour of hb_nmccb_core from the operating point of the real devices. model/op.sh runs the follower (INN tied to OUT, INP at half the supply, 100 pF on OUT) at one corner and prints the kit's parameters for every device of the core. model/report.tcl reads that print, stamps the devices into a nodal model of the signal nodes and prints every figure as `name = value`, so that a test or a study can grep it. The Tcl code is in model/nmccb.tcl (namespace nmccb) and its tests are in tests/model.test.

    model/op.sh tt > build/tt.op
    tclsh model/report.tcl build/tt.op 100

The first argument of op.sh is a corner of studies/corners.sh (locked corners and crossings). The netlists default to cells/hb_iref.spice and cells/hb_nmccb.spice. The second argument of report.tcl is the load in pF.

## The operating-point print

op.sh prints, for each MOS of the core, the parameters that `tclsh model/report.tcl --parameters` lists (gm, gds, gmbs, id, vds, the intrinsic transcapacitances, capbd, capbs, cgso, cgdo, w, l and m), and the capacitance of each MIM capacitor. ngspice's printed gm, gds and capacitances already include the instance multiplier, and the printed MIM capacitance includes m as well. The kit's res_xhigh_po has a behavioural body whose resistance ngspice does not print, and the damping resistor carries no DC current. op.sh therefore places a copy of each resistor outside the amplifier, holds its second end at that end's operating voltage, forces 1 uA through it and prints the result under the resistor's own name.

The reader refuses a missing file, a line that is not a device parameter, a value that is not a number (nan included), a parameter printed twice, one device name printed from two instances, and any device or parameter that the model's tables need and the print lacks. Each message names the line, device or parameter.

## The nodal model

The signal nodes are those of the circuit table at the top of model/nmccb.tcl. Every other net, the tail and the bias lines VBN and VBP included, is an AC ground.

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
| VCG | M8 gate, M15 diode, M16 drain (M8's gate line) |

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

These figures were made at commit f76529f by `model/op.sh CORNER > build/CORNER.op` and `tclsh model/report.tcl build/CORNER.op 100`. The study's corner table (hb_nmccb compensation study, section "Corner table of the design") sets the nodal figures beside the loop bench at all five corners.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC gain, closed form (dB) | 126.62 | 123.99 | 129.30 |
| GBW, closed form (MHz) | 0.977 | 0.731 | 1.356 |
| phase margin, closed form (degrees) | 75.8 | 75.3 | 76.2 |
| GBW, nodal (MHz) | 0.754 | 0.561 | 1.051 |
| phase margin, nodal (degrees) | 73.4 | 76.6 | 68.6 |
| outer zero, closed form (MHz) | 0.637 | 0.506 | 0.832 |
| inner zero, closed form (MHz) | 2.98 | 2.35 | 3.95 |
| wp3, closed form (MHz) | 0.335 | 0.266 | 0.435 |
| mirror pole (MHz) | 2.24 | 2.00 | 2.57 |
| worst V1 nesting ratio | 0.475 | 0.475 | 0.472 |
| inner nesting ratio | 2.03 | 2.30 | 1.78 |
| least damping ratio, 0 to 100 pF | 0.155 (10 pF) | 0.172 (10 pF) | 0.151 (10 pF) |
| offset, root-sum-square (mV sigma) | 1.32 | 1.35 | 1.28 |

At tt the nodal zeros are -0.419 MHz (R1 C3), -0.635 MHz (outer buffer), -3.53 MHz (common gate), -5.59 MHz (load mirror), -14.4 MHz (VCG), two right-half-plane zeros at 11.9 MHz and 32.8 MHz, and a pair at 68 MHz. On the sizing of commit 9706aee each was named by doubling C3, CC1 and CC2 in turn and seeing which root moved. On that sizing the pulled-apart case of tests/pz.test showed the outer and damping zeros moving with their capacitors (pz-9). On the sizing of commit 7b3689d the transistor-level zero run stopped at its iteration limit on the schematic, so every pz-9 case stood as a listed miss. With C3 of 16 units and M10 of 84 units (commit 1ad04ff) the run returns the zeros, pz-9.z_bu and pz-9.z_damping pass, and pz-9.z_cg stays a listed miss because no .pz zero lies within 15 % of the closed form's inner zero. The inner nesting ratio is above 1 at every corner: the inner loop, taken alone as gm3 CC2/(C2 CT), would cross above the common-gate pole. The damping branch and the V1 loop take that crossing down in the full network, whose closed-loop poles stay damped at every load, so the ratio is only a guide here, as the section "Nesting of the local loops" says.

## The small-signal deck

model/smallsignal.tcl writes a linear SPICE deck of the follower from the same op print and from the instance lines of hb_nmccb_core, so that the model's roots can be checked against a second simulation rather than a copy of its own matrix. Each MOS becomes its gm, gds and gmbs as G elements and its capacitance matrix as nmccb::stamps builds it (forward-mode BSIM4, overlaps and junctions included). Each MIM capacitor and the damping resistor become a plain C or R of the printed value. Unlike the model, the deck carries every node of the core, among them the tail, M8's gate line VCG with its diode M15 and source M16, and the cascode nodes YC and YD.

    source studies/corners.sh; core_devices cells/hb_iref.spice cells/hb_nmccb.spice > build/core.devices
    tclsh model/smallsignal.tcl build/tt.op build/core.devices 100 pol 1000 > build/pol.spice

The arguments after the two files are the load in pF, the analysis (pol or zer for .pz from INP to OUT, loop for the loop gain) and, for .pz only, a speed-up that divides every capacitance, so that every root comes out that many times higher. A zer deck takes a last argument, closed (the default) or open. The open deck holds M2's gate at AC ground instead of on OUT, and its zeros from INP are the follower's zeros (see Poles and zeros below). model/compare.sh writes a closed pol deck, an open zer deck and the loop deck from its own op print and runs them beside the transistor-level runs.

VDD and VSS are held at AC ground as supplies. VBN and VBP are held too, because the reference's diodes (its M1 and M3) hold them and the op print carries no device of the reference. Above a few hundred kHz the bias lines are held by their gate capacitance more than by the diodes (about 3 pF on VBP and 0.9 pF on VBN), and the overlaps of M10 and M7 (16 fF each) let them carry below 2 % of OUT and X. Every body is on a supply, so the matrix over gate, drain and source is the whole device, and the generator refuses a body on any other net.

The matrix is not symmetric, and ngspice has no transcapacitance element. For each pair of nodes of a device, the smaller of the two couplings becomes a plain capacitor and the rest of the other becomes a transcapacitance. Whatever a node keeps of its own entry goes to ground. M9 shows all three kinds:

| Element | Meaning |
|---|---|
| CM9_dg | plain capacitor between drain and gate |
| CM9_d | capacitor from the drain to ground |
| CM9_d_g, VM9_d_g, FM9_d_g | the drain's extra coupling from the gate: Ecopy_V2 copies the gate node, CM9_d_g draws current from the copy into the 0 V source VM9_d_g, and FM9_d_g draws that current, signed, out of the drain |

The copy keeps the gate node itself unloaded, and a capacitor between two driven nodes adds no root. The follower is closed as in the loop bench, with M1's gate on INP, M2's gate on OUT through Vprobe and Iprobe into OUT. Note that ngspice's .pz opens every voltage source that has an AC value and shorts the others. In the .pz decks Vin therefore carries `ac 1` and Vprobe none. With the bench's `ac 1` left on Vprobe, the first .pz run opened the loop and showed a pole at the origin from M2's floating gate.

The generator's own tests are pz-11.1 to pz-11.20 in tests/pz.test. They cover a hand-worked five-transistor follower whose deck is listed element by element, with its .pz pole, zero and DC loop gain, the same follower's open loop with its zero, and the refusals of a missing op file, a device or parameter missing from the print, a garbled line of either file, a body off the supplies and a loop other than closed or open, or open with pol or loop.

### Loop gain against the loop bench

The deck's loop is opened as the bench opens it (two injections at Vprobe and Tian's formula, `ac dec 100 1m 1g`), so both write loop_gain.txt on the same grid. The figures below were made at commit d1847cd by `bash model/compare.sh cells/hb_nmccb.spice WORK` and `bash model/compare.sh tests/cases/nmccb_pulled_apart.spice WORK` (lines deck_loop_NAME).

| Case | Frequency | Bench (dB, degrees) | Deck (dB, degrees) | Tolerance (dB, degrees) |
|---|---|---|---|---|
| schematic | 1 kHz | 59.752, -90.075 | 59.754, -90.067 | 0.05, 0.5 |
| schematic | 759 kHz (crossing) | -0.081, -106.508 | -0.042, -106.670 | 0.2, 2 |
| schematic | 2.24 MHz | -7.244, -144.832 | -7.137, -143.097 | 0.5, 5 |
| pulled apart | 1 kHz | 65.421, -91.215 | 65.424, -91.200 | 0.05, 0.5 |
| pulled apart | 316 kHz (crossing) | -0.034, -126.250 | -0.017, -126.476 | 0.2, 2 |
| pulled apart | 955 kHz | -10.304, -96.884 | -10.313, -96.245 | 0.5, 5 |

The tolerances follow from what the deck leaves out: the op of op.sh against the bench's own op (within ngspice's reltol of 0.1 %), the poly-to-substrate capacitance of R1 (about 3 fF at each end, against 0.5 pF on V1 and 6.4 pF on V1R), the reference behind VBN and VBP, and the kit's body resistors and junction leakage. At 1 kHz only the op acts. Near the crossing each part moves a secondary term by at most 2 %. At three times the crossing the phase falls fast through the mirror pole and the 5 MHz pair, and the couplings left out grow with frequency. The reasoning is written beside the cases pz-11.NAME.loop_POINT.

### On the extracted netlist

The model reads hb_nmccb_core by its schematic names, so the flat netlist that `signoff extract signoff/hb_nmccb.toml hb_nmccb` writes is first folded back into those devices by `tclsh model/extracted.tcl EXTRACTED > NETLIST`. Each MOS finger is matched to one device of the core by its model and nets, with drain and source taken either way round, and the fingers of a device become one line with m equal to their count and ad, as, pd and ps the mean of theirs. The MIM units become C1 to C3, R1's two poly segments become one resistor of their summed length, and the wiring capacitors among the core's nets are kept as C lines inside hb_nmccb_core. Dummies and every part of the reference are dropped, because hb_iref comes from cells/hb_iref.spice. Left out are the wiring capacitors on the reference's inside nets and on the node between R1's segments (24 of them, 78.8 fF in all), and the diffusion that Magic puts on dummy fingers (about 40 um2 on each of X, Y and TAIL). Note that the model and the small-signal deck take only devices from the op print, so the kept wiring reaches the bench but not the model. In the bench it costs the extracted netlist about 5 degrees of phase margin, since with its C lines removed the bench gives 0.753 MHz and 73.1 degrees.

| Figure | Schematic, model | Schematic, bench | Extracted, model | Extracted, bench |
|---|---|---|---|---|
| gain_db | 126.6 | 126.60 | 126.6 | 126.60 |
| gbw_mhz | 0.754 | 0.751 | 0.756 | 0.732 |
| pm_deg | 73.4 | 73.6 | 72.9 | 67.9 |

The model's columns are its nodal figures (loop_adc_db, loop_gbw_mhz, loop_pm_deg). The runs were made on commit 1692a08 by `bash model/compare.sh cells/hb_nmccb.spice WORK` and, for the netlist that signoff extract wrote on commit acc72e7, by `tclsh model/extracted.tcl EXTRACTED > NETLIST` and `bash model/compare.sh NETLIST WORK`. On the extracted netlist compare.sh stops after the loop bench, because the body expression of R1 overflows once during ngspice's dynamic gmin stepping and the log holds that error line. True gmin stepping then converges and the bench's own op check passes, so its figures are read from that run's loop.log. The error goes away when the junction areas of any third of the core's devices are removed, which points at the stepping path rather than at the circuit. The node voltages of the two op points agree within 11 mV, the largest shift being on YC, where M17 and M18 are drawn as four fingers of 5 um in place of two of 10 um.

### Poles and zeros

model/compare.sh takes the follower's poles from the closed deck and its zeros from the open deck, both 1000 times faster than the follower. With the loop open, OUT = (Np vin - Nn vinn) / D, where Np and Nn are the numerators from M1's and M2's gates. Closing the loop (vinn = vout) gives OUT / INP = Np / (D + Nn), so the follower's zeros are the roots of Np, which the open deck's zer run finds from INP with M2's gate held at AC ground. Its poles are the roots of D + Nn and need the closed deck. Note that the transistor-level runs of pz-6, pz-7 and pz-9 still use the closed follower.

model/pz_roots.awk reads each log and calls a run done only without either ngspice warning and without a root printed twice, so a run that repeats ngspice's own trial point reads "repeated".

#### Attempts on the sizing of commit daf337a

The deck's .pz at the follower's own speed did not finish, so three attempts were made on the schematic and on the pulled-apart case, each in runs of its own for poles and zeros.

| Attempt | Change | What ngspice said |
|---|---|---|
| 1 | the deck as written | Zeros finished on the schematic (11 roots, no warning). On the pulled-apart case they stopped with "Pole-zero iteration limit reached; giving up after 270 trials" after 5 zeros. Poles gave no warning, but 80 roots repeating one point (-421 kHz ± 15.9 MHz j on the schematic, -182 kHz ± 15.9 MHz j pulled apart), whose imaginary part of 1e8 rad/s is the complex search's own fixed guess. |
| 2 | poles as zeros: Vin replaced by a source T with INP = T - OUT (a VCVS of gain 1), so that the zeros of INP/T are the follower's poles, run as `pz T 0 INP 0 vol zer` | 82 roots repeating one point in both cases, as in attempt 1 |
| 3 | speed-up 1000 (every capacitance 1000 times smaller, each root divided by 1000 when read) | Pulled apart, poles and zeros finished (11 roots each, no warning). On the schematic the zeros finished (11 roots), and the poles stopped with "Pole-zero iteration limit reached; giving up after 327 trials" after 5 poles. |

The roots of the pulled-apart run were checked once against the deck's own closed-loop AC response, at twelve points from 1.3 kHz to 400 MHz, by a script that was not kept. They agreed within 0.001 dB and 0.01 degrees.

#### Attempts on the design of commit 7b3689d

With M13 and M14 drawn as 11 unit fingers, the closed deck at speed-up 1000 stops at the iteration limit for zeros as well as for poles, and speed-ups from 1 to 1e5 had all stopped before. The attempts below were run at commit d8ce830 in build/attempts, from these files:

    model/op.sh tt > tt.op
    source studies/corners.sh; core_devices cells/hb_iref.spice cells/hb_nmccb.spice > core.devices
    tclsh model/smallsignal.tcl tt.op core.devices 100 pol 1000 > pol.spice
    tclsh model/smallsignal.tcl tt.op core.devices 100 zer 1000 > zer.spice

Each run is `ngspice -b DECK`. The closed decks are the same as those of commit c40022a. They give "Pole-zero iteration limit reached" after 5 poles (337 trials) and after 5 zeros (271 trials). The 13.6 MHz zero of that zero run lies 5 % from the open deck's 14.4 MHz zero, so the closed search had also accepted a point that is not a root.

| Attempt | Change and command | What ngspice said |
|---|---|---|
| 1 | The open loop: Vprobe from M2's gate to ground (`smallsignal.tcl tt.op core.devices 100 zer 1000 open`). The same deck with `vol pol` gives the open loop's poles. | Zeros finished, 11 roots and no warning. They also finish at speed-ups 1, 10 and 100 and on the pulled-apart case, and stop at the limit at 1e4. The open loop's poles finished too (11 roots, among them the dominant pole at 0.455 Hz), but they are not the follower's. |
| 2 | Closed-loop poles as the zeros of the return difference of the opened loop: Vin without its AC value (INP at AC ground), `Vt INN 0 dc 0 ac 1` in place of Vprobe, `Ereturn RETURN 0 INN OUT 1` and `pz INN 0 RETURN 0 vol zer`. The zeros of RETURN/T are the roots of 1 + A(s), so of D + Nn. | "Pole-zero iteration limit reached; giving up after 337 trials" after the same 5 roots as the pole run, within 0.05 %. |
| 3 | A change of the variable s. First a shift, with a conductance c C beside every capacitor (`awk -v shift=c '$1 ~ /^C/ && NF == 4 { print; printf "Rshift_%s %s %s %.7e\n", substr($1, 2), $2, $3, 1 / (shift * $4); next } { print }' pol.spice`), which moves every root by -c, for c = 1e8, 1e9, 3e9, 1e10, 3e10 and 1e11 rad/s and for -1e9 and -3e9 rad/s. Then an inversion, each capacitor C becoming an inductor 1 / (C W^2), so that each root s becomes W^2 / s, for W = 1e9, 1e10 and 3e10 rad/s. | Every shift stopped at the limit after 4 or 5 poles (331 to 364 trials). The inverted decks have no operating point ("singular matrix" at DC, where the inductors short what the capacitors left open) and print 62 to 148 real roots that are not the follower's, two of them also at the limit. |

Attempt 2 ends after the same number of trials as the pole run, with the same roots. ngspice's search sees only the values of the determinant's polynomial, and a constant factor does not move it, so any other matrix with D + Nn as its determinant takes the same path. That holds for another input or output, for a cur input and for impedance scaling, which multiplies the determinant by a constant. Impedance scaling was therefore not run. Every pole run on the schematic misses the pair at -837 kHz ± 2.95 MHz j (zeta 0.273). The search finds a complex pair only from a minimum of the determinant on the real axis. We think this pair is missed because its own factor dips by only about 8 % at -837 kHz, between the pairs at 0.44 and 1.79 MHz, but the search's trials were not traced. On the pulled-apart case the pole run finishes and finds the corresponding pair at 3.67 MHz.

Attempt 1 is what model/compare.sh runs for the deck's zeros, so pz-11.nominal.zeros and pz-11.pulled.zeros compare the model with the open deck. pz-8.nominal.poles still fails, because the pole run stops at the limit.

We also tried the transistor-level zero run of compare.sh on the open loop, with the circuit and its bias left as they are. In pz_zer.spice of `bash model/compare.sh cells/hb_nmccb.spice WORK` (commit d8ce830), x1 had INN as its own node, `Vprobe INN OUT dc 0 ac 1` closed the loop at DC and .pz opened it, and `Chold INN 0 1` held M2's gate at AC ground without moving the op. The run gave no warning, so model/pz_roots.awk reads it as done, but it printed 186 real zeros. Of these, 156 lie below 1 kHz as a comb from -455 Hz to +212 Hz and 117 are in the right half plane, and they are not roots of the circuit. Above 1 kHz it has the damping and outer zeros (-419.8 kHz and -635.3 kHz), -3.75 and -5.47 MHz beside the deck's -3.53 and -5.64 MHz, and many zeros that the deck does not have, among them -0.36, -0.90, -1.62 and -1.73 MHz and +1.40 MHz. With 1 uF or 1 nF for Chold the run gives the same list. This run is not wired into pz-6, pz-7 or pz-9.

A third attempt changed only how ngspice pivots the matrix whose determinant the search evaluates. pz_zer.spice of `bash model/compare.sh cells/hb_nmccb.spice WORK` (commit c40022a) was run with `.option pivrel=1e-5`, and again with `.option pivtol=1e-20 pivrel=0.1`, added before its control block. Both runs gave no warning and 184 real and complex zeros. Nine of them lie in the right half plane between +1.0 and +1.24 kHz, and -635 kHz ± 15.9 MHz j carries the search's own 1e8 rad/s guess as its imaginary part, so these are not the circuit's zeros either. `.option sparse` stopped at the limit as before, and ngspice-45 refuses .pz with `.option klu`. pz-6, pz-7 and pz-9 therefore stay listed misses, with the closed run, the open-loop run and the pivoting run as their three attempts.

#### Roots of the model against the deck

The model's roots below 10 MHz against the deck's, from `tclsh model/report.tcl tt.op 100` and the runs above (commit d8ce830), are listed below. The pulled-apart rows come from the same commands on the op print of `model/op.sh tt cells/hb_iref.spice tests/cases/nmccb_pulled_apart.spice`. The 15 % rule is that of tests/pz.test, on the distance in the complex plane against the model root's magnitude.

| Case | Model | Deck | Distance |
|---|---|---|---|
| schematic, zeros | -419.2 kHz | -419.2 kHz | 0.0 % |
| schematic, zeros | -635.3 kHz | -635.3 kHz | 0.0 % |
| schematic, zeros | -3.529 MHz | -3.529 MHz | 0.0 % |
| schematic, zeros | -5.591 MHz | -5.637 MHz | 0.8 % |
| schematic, poles | -385.3 ± 209.0j kHz | -385.3 ± 209.0j kHz | 0.0 % |
| schematic, poles | -1.701 ± 0.545j MHz | -1.702 ± 0.541j MHz | 0.2 % |
| schematic, poles | -0.837 ± 2.951j MHz | not reached before the iteration limit | |
| schematic, poles | -7.493 MHz | -7.486 MHz | 0.1 % |
| pulled apart, zeros | -419.2 kHz | -419.2 kHz | 0.0 % |
| pulled apart, zeros | -835.0 kHz | -835.0 kHz | 0.0 % |
| pulled apart, zeros | -971.0 kHz | -971.0 kHz | 0.0 % |
| pulled apart, zeros | -5.591 MHz | -5.637 MHz | 0.8 % |
| pulled apart, poles | -124.2 ± 233.2j kHz | -124.2 ± 233.2j kHz | 0.0 % |
| pulled apart, poles | -956.7 kHz | -956.7 kHz | 0.0 % |
| pulled apart, poles | -2.482 MHz | -2.477 MHz | 0.2 % |
| pulled apart, poles | -0.826 ± 3.579j MHz | -0.824 ± 3.576j MHz | 0.1 % |
| pulled apart, poles | -7.662 MHz | -7.657 MHz | 0.1 % |

Every root that the deck reaches lies within 1 % of the model's. The deck shows no right-half-plane pole. Before commit f76529f the model held VCG at AC ground, and the pulled-apart pair then lay at 5.76 MHz (zeta 0.449) against 3.67 MHz (zeta 0.224) in the deck, 41 % apart. The transistor-level .pz is kept for the zeros of pz-6, pz-7 and pz-9, whose closed-loop zero run stops at its iteration limit on the schematic.

## Comparisons with second simulations

model/crosscheck.sh runs three simulations of the schematic at tt that the model can be held to, and tests/pz.test compares them with the report in cases pz-12 to pz-14. The figures below were made at commit f76529f by `bash model/crosscheck.sh build/tests/pz/crosscheck 40`, which `tclsh tests/pz.test` runs. The script prints the model's report at 100 pF, the benches' figures as `name = value` and each offset sample as `offset_sample = SEED VALUE`, and it leaves the curves in its work folder.

| Comparison | Model | Second simulation | Tolerance |
|---|---|---|---|
| closed-loop peaking at 1, 10 and 100 pF | closed_loop_peaking_db_1pf and so on | peaking_db of the loop bench with cload set | 0.1 dB |
| closed-loop response at 1, 10 and 100 pF | 20 log abs(N / (D + N)) at each frequency of the bench | closed_db of the loop bench, up to 20 MHz | 1.5 dB |
| mirror pole | mirror_pole_hz | -3 dB point of the impedance of D1 in an AC run of D1 alone | 5 % |
| offset | vos_rss_mv | sigma of 40 Monte Carlo samples of the offset bench | 0.67 to 1.35 times |

### Closed-loop damping

The report's closed_loop_peaking_db at each load is the peak of N/(D + N) above its value at 1 mHz, on the loop bench's sweep of 100 points a decade up to 1 GHz. That main peak sits near 0.2 MHz and is set by the dominant pair. The least damped pair, whose ratio the report gives as zeta_min, lies at 18.3 MHz with 1 pF, 9.6 MHz with 10 pF and 3.1 MHz with 100 pF, above the closed-loop bandwidth of 0.8 to 1.2 MHz, so it hardly moves the main peak and the second-order relation between peaking and damping tells little about it. It shows instead as a resonance on the falling skirt of the response (on the bench, -11.4 dB at 17 MHz with 1 pF and -8.7 dB at 9.1 MHz with 10 pF). We therefore compare the whole closed-loop magnitude of the model with the bench's closed_db at every frequency of the bench's sweep up to 20 MHz, which holds that resonance at every load.

A resonance's height goes as 1 / (2 zeta), so a change of a quarter in zeta moves it by 1.9 to 2.5 dB, and the curves are held to 1.5 dB. Above 20 MHz the bench falls more slowly than the model and lies 3 to 6 dB above it by 100 MHz, through paths that the model leaves out. For the main peak, a second-order pair near 0.2 dB of peaking moves by about 0.1 dB for a change of 0.02 in its damping ratio, which sets that tolerance.

| Load | peaking, model (dB) | peaking, bench (dB) | zeta_min | largest difference up to 20 MHz |
|---|---|---|---|---|
| 1 pF | 0.188 | 0.173 | 0.278 | 0.95 dB at 15.5 MHz |
| 10 pF | 0.192 | 0.177 | 0.155 | 0.72 dB at 20.0 MHz |
| 100 pF | 0.243 | 0.224 | 0.273 | 0.97 dB at 20.0 MHz |

Before commit f76529f the model held M8's gate VCG at AC ground. VCG is set only by the diode M15 (gm 5.7 uS at tt) against about 60 fF of M8's gate and overlaps, so it has a pole of its own near 15 MHz, and the common-gate input at X moves it through M8's gate-source capacitance. With VCG held, on the sizing of commit 2bf7d4c at commit 30a2713, the peaks agreed but the responses lay 6.59, 8.22 and 8.03 dB apart at 1, 10 and 100 pF, and zeta_min read 0.617, 0.385 and 0.668, about twice the figures of the model that follows the bench. pz-12.2 fails on that model at every load.

The least damped pair is a property of the circuit, not of the model. A damping ratio of 0.155 at 9.6 MHz with 10 pF shows on the bench as the -8.7 dB resonance, 8.7 dB below the passband, so it breaks no row, but it rings on a fast edge, and the VCG line's capacitance in the layout moves it. The design review records it as a point for the layout.

### Mirror pole

The AC run takes the follower at the operating point that model/op.sh prints, holds V1 at AC ground with 1 F (which leaves the op alone), drives 1 A of AC current into D1 and reads the node's impedance from 1 Hz to 1 GHz at 100 points a decade. The impedance is 1 / (gm3 + gds3 + s C_D1), a single pole, and its -3 dB point is interpolated in dB against log frequency. M4's drain current would carry the same pole, but it also carries M4's transcapacitance cdg as a right-half-plane zero, which levels it off near -14 dB and lifts its -3 dB point, so the current is not used.

The model stamps the same capacitances at D1 as ngspice and leaves out only the pair's gds (0.3 % of the diode's conductance) and the motion of the tail, so the pole is held to the 5 % of the nodal loop figures. The model gives 2.2417 MHz and the AC run 2.2391 MHz, 0.1 % apart.

### Offset against Monte Carlo

Each sample is the offset bench built at tt by bench_deck, as the benches test builds it, with MC_MM_SWITCH=1 (corner_header sets it to 0) and `.option seed=N` for seeds 1 to 40. A sample's offset is the bench's vos_mv, and the statistic is the standard deviation over n - 1 about the samples' own mean. The comparison fails unless all 40 samples give a number. A sigma from 40 samples lies within 0.67 to 1.35 times the true sigma with a probability of 99.7 % (three standard deviations of a chi distribution with 39 degrees of freedom), so that band is the tolerance, and a budget off by a factor of 2 either way falls outside it.

| Figure | Value |
|---|---|
| vos_rss_mv of the model | 1.3157 mV |
| sigma of the 40 samples | 1.2765 mV |
| ratio | 0.970 |
| mean of the samples | 0.052 mV |
| least and greatest sample | -2.510 mV and 2.297 mV |

## What each figure is compared with

Every figure of the report is held once against a hand calculation (tests/model.test) and, where a second simulation can see it, against ngspice at tt (tests/pz.test). The tolerances are those of the cases named.

| Figure | Hand calculation | Second simulation |
|---|---|---|
| id, gm, gds and capacitances of each device | none, they are ngspice's own print (model-10.4 checks that the print holds every device the model reads) | the op of the loop bench, through pz-1 to pz-3 |
| r1_mohm to r3_mohm, c1_pf to cd_pf | model-1.1, model-1.2 | none of their own, they enter every loop figure |
| adc_db, p1_hz | model-1.3, model-1.4, model-9.1 | loop bench gain within 1 dB and pole within 20 % (pz-1, pz-2) |
| z_cg_hz, z_bu_hz, z_damping_hz | model-1.5, model-1.6, model-3.4, and the printed lines in model-9.1 | transistor-level .pz within 15 % (pz-6) and their move in the pulled-apart case within 20 % (pz-9) |
| gbw_mhz, p3_hz, pm_deg | model-1.7 to model-1.10, model-9.1 | loop bench GBW within 40 % and margin within 10 degrees (pz-4, pz-5) |
| nesting ratios and nesting_met | model-2.1 to model-2.7, just inside and just past each condition | none, the conditions are guides (section "Nesting of the local loops") |
| loop_adc_db, loop_gbw_mhz, loop_pm_deg, loop_crossings | model-3.2, model-4.1 to model-4.6 | loop bench within 0.5 dB, 5 % and 3 degrees (pz-1, pz-3, pz-5), and the deck's loop at three points (pz-11.NAME.loop_POINT) |
| open_loop_rhp_poles | model-4.7 to model-4.9 | none, the schematic has no right-half-plane pole |
| open-loop zeros | model-3.1, model-3.4, model-3.5 | the deck's .pz within 15 % (pz-11.NAME.zeros) |
| closed-loop poles | model-6.1, model-4.8 | the deck's .pz within 15 % (pz-8) |
| zeta_min, zeta_min_NPF | model-6.2 to model-6.6 | the whole closed-loop response of the loop bench within 1.5 dB up to 20 MHz at 1, 10 and 100 pF (pz-12.2) |
| closed_loop_peaking_db_NPF | pz-12.3, pz-12.6 | loop bench peaking within 0.1 dB at 1, 10 and 100 pF (pz-12.1) |
| mirror_pole_hz | model-11.1 to model-11.4 | AC run of D1 alone within 5 % (pz-13.1) |
| vos shares and vos_rss_mv | model-7.1 to model-7.5 | sigma of 40 Monte Carlo samples of the offset bench within 0.67 to 1.35 times (pz-14.1) |

The cases that fail on the design of commit 7b3689d are listed misses in signoff/pending (miss:pz-*), each with its figure. On the sizing of commit 1ad04ff the zero run converges, pz-6.nominal.z_bu, pz-6.nominal.z_damping, pz-7.nominal.zeros, pz-9.z_bu, pz-9.z_damping and pz-5.pulled.pm pass, and their rows are gone. With the start-up of hb_iref as on commit b49c7fc the zero run returns a zero at 3.39 MHz, 13.8 % above the closed form's inner zero of 2.98 MHz (`bash model/compare.sh cells/hb_nmccb.spice WORK` on that commit), so pz-6.nominal.z_cg and pz-9.z_cg pass as well and their rows are gone. The reference's start-up is part of the follower's deck, and its change moved several of the deck's zeros. Whether the zero at 3.39 MHz is the inner zero or one of the reference's own has not been traced.

## What the model leaves out

The tail node, the bias lines VBN and VBP and the gate of M2 on OUT in the follower are AC grounds. M8's gate VCG is a node of the model, with its diode M15 and its source M16. Held at AC ground, as it was before, it about doubled zeta_min at tt and left the follower's resonance near 15 MHz out (see Closed-loop damping above). The parasitic capacitance of the poly resistor and any capacitance of the extracted layout are not in the print. The closed form and the nesting formulas ignore the damping branch and the load mirror's pole, which the nodal model carries.
