Design review record
====================

The first-release plan was reviewed before any design work. This table keeps each finding
(R1 to R10 of the design review of the first-release plan) with the case that showed it, the fix
carried into the plan, and the test or run in this project that covers it. A finding whose part
is not built yet says so and names the part that will cover it. The figures in the failing cases
are those of the review's own runs, quoted from it, and none of them has been repeated here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The budgets took a gm/ID of 25 for the thick-oxide devices, while the kit gives 21.0
       (pfet) and 18.5 (nfet) at 27 C and about 15 at ss, 125 C. GBW at ss_hot then falls to
       0.31 to 0.42 MHz.
     - high
     - Budgets redone with the kit's gm/ID, every gm sized at ss_hot and every current summed at
       the highest-current corner. Three recorded attempts before any amplifier layout.
     - Covered on the schematic. Every gm comes from the kit's own devices at each corner, and
       the supply current is summed at ff_hot, the highest-current corner. The amplifier study
       (sections "Attempts" and "Corner table of the design") records three attempts. Attempt 1,
       the class-A stage 3 resized, meets every amplifier row at the five corners in
       ``signoff run signoff/hb_nmccb.toml`` on commit ed3404f, with GBW of 0.528 MHz at
       ss_hot and 28.35 uA at ff_hot. With the buffer's sources redrawn as unit copies (commit
       7b3689d, the same command) it meets them with 0.556 MHz and 27.70 uA, and the hand model's
       nodal figures from ``model/op.sh CORNER`` and ``tclsh model/report.tcl`` on that commit
       sit beside each loop figure. Attempt 2 (push-pull stage 3) met fewer rows, and attempt 3
       (a flatter reference) was worked by hand. With the kit's resistor coefficient the supply
       current reaches 34.68 uA at ff_hot, which stands as a 'tool:' row.
   * - R2
     - ngspice applies no temperature coefficient to res_xhigh_po, so the VGS/R reference spreads
       -25 % to +27 % on the locked corners in simulation.
     - high
     - Both reference candidates compared at every corner and crossing, with and without the
       coefficient applied in a study deck of our own. The datasheet says what sign-off does not
       simulate.
     - Covered by the hb_iref candidate study (doc/hb_iref_study.md), made by
       ``studies/iref_candidates.sh`` on commit 070db39. Both candidates at the five corners and
       seven crossings, with and without the kit's body coefficient. The script first checks that
       ngspice leaves the resistor flat (29578 Ohm at -40 C, 29558 Ohm at 125 C). Our own VGS/R
       candidate spreads 0.722 to 1.296 of tt on the locked corners, close to the review's
       figures. The beta multiplier was chosen, and the datasheet (doc/hb_iref.md) gives the
       figures with the coefficient applied.
   * - R3
     - The start-up row passed a dead reference (inside its own band from the first point) and
       rejected a working one that started before the 90 % point (negative time).
     - high
     - The band is taken from the corner's operating current, the time is counted from the 90 %
       point and is 0 when already inside, and iref_started fails a stuck reference.
     - Covered. The hb_iref startup bench (bench/startup_tb.sch) takes its band from an op at the
       corner's full supply and counts from the 90 % point. In tests/benches.test, benches-7.1
       holds a stand-in that starts before that point (0 us) and benches-7.6 a dead one at
       1.65 pA (below 0.2 uA at both ramps). The planted fault startup_removed removes the
       start-up from schematic and layout, and ``signoff run signoff/hb_nmccb.toml`` on commit
       93c8111 caught it by iref_started (6 pA to 0.26 nA at every corner and ramp), while the
       design itself reads 0.332 uA at worst.
   * - Start-up, uneven loads
     - With 5 pF on VBN and 1 pF on VBP, or from zero current with the supply up, the reference
       stayed off for milliseconds.
     - high
     - M10 senses M2 alone against M9.
     - Covered. tests/startup.test.
   * - R4
     - A nearly unstable local loop (damping 0.001 at 2.36 MHz) still read 80 degrees of phase
       margin, so every row passed, and cg_shrink was caught only in a narrow band.
     - high
     - Rows peaking and settling, no margin printed when the loop gain crosses 0 dB more than
       once, cg_shrink chosen from a recorded sweep and a second fault entry on settling.
     - In part. The loop bench prints no pm_deg when the loop gain crosses 0 dB more than once
       (benches-9.5 in tests/benches.test), and peaking and settling are held on both sides of
       their limits (benches-9.2, 9.3, 10.1, 10.2). A stand-in that rings with a damping ratio of
       0.002 overshoots 99.37 % and prints no settling time (benches-10.6). Both rows run at
       every corner and load in sign-off. The common-gate sweep (``studies/nmccb_cg_sweep.sh``,
       the amplifier study, section "Common-gate sweep") found that narrowing M8 to the kit's
       least width fails neither row at any corner, and that phase_margin and settling both fail
       at every corner once W/L falls by 0.0105 to 0.0026. The faults cg_shrink and
       cg_shrink_settling will draw M8 at W 0.42 um and L 2 um (factor 0.00525) with the
       amplifier's layout.
   * - R5
     - The primitives were locked as kind "cells", whose Liberty, LEF and abutment checks the
       test cells could never pass.
     - high
     - hb_prims is locked as kind "analog" with five corners and the rows mirror_ratio, mim_ratio
       and pair_offset_3sigma.
     - Covered by ``signoff run signoff/hb_prims.toml`` (see doc/hbprim.md for the run and its
       figures).
   * - R6
     - The outer buffer's bias current flows into V1, and its mismatch alone gives 7.9 mV at
       3 sigma at 3 uA, 16 mV at the study's gmBU of 112 uS.
     - high
     - The buffer is in the offset budget, its output leg ratioed down or degenerated, and the
       stability study rerun with the resulting gmBU. The hand budget is compared with Monte
       Carlo at tt.
     - Covered at tt on the schematic. The hand model's offset budget (doc/hb_nmccb_model.md)
       carries the buffer's mirror and its two sources as items of their own, each source with
       its own gm. With the sources drawn as unit copies (commit 7b3689d) the budget is 1.32 mV
       sigma at tt, of which the buffer's mirror gives 0.49 mV and its sources 0.72 mV. The
       offset bench's 40 samples give 1.28 mV sigma and 3.88 mV for the worse of mean and
       3 sigma (``signoff run signoff/hb_nmccb.toml`` on that commit), and seeds 4242 and
       8675309 stay within 6 mV as well, at -5.50 mV and -5.12 mV (the amplifier study, section
       "Offset budget of the design"). The
       buffer's mirror is cascoded (M17, M18) so its two branches see the same drain voltages,
       which took the systematic offset from -4.8 mV to 0.24 mV.
   * - R7
     - The open-loop .pz did not converge (3 of 5 poles) or gave spurious right-half-plane
       poles, and a model with CC1 and CC2 swapped stayed within 1.41 times the .pz zeros.
     - medium
     - Compare in the closed loop, solve 1 + A(s) = 0 in the model, check gain, dominant pole and
       GBW against the loop probe, and keep a committed case with the roots pulled apart.
     - In part, with listed misses. tests/pz.test compares the hand model with the loop bench,
       with .pz of the closed follower and with a linear deck of the follower written from the
       op print, at tt, on the schematic and on tests/cases/nmccb_pulled_apart.spice (CC2 times
       4, CC1 halved). The model's nodal DC gain, dominant pole, GBW and phase margin agree with
       the loop bench within 0.5 dB, 5 %, 5 % and 3 degrees in both cases, and its closed-loop
       response agrees with the bench's within 1.5 dB up to 20 MHz at 1, 10 and 100 pF
       (pz-12). On the design of commit 7b3689d the deck's zeros match the model's within
       0.8 % in both cases, and its poles match within 0.2 % on the pulled-apart case. The
       transistor-level .pz now stops at its iteration limit on the schematic, and so does the
       deck's pole run before the pair at 3.07 MHz, each after three recorded attempts (the
       fourth review below). The listed misses are the transistor-level zeros and their moves
       (pz-6.nominal, pz-7.nominal.zeros, pz-9), the deck's nominal poles (pz-8.nominal.poles),
       and the closed form's GBW and margin in the pulled-apart case, each with its figure in
       signoff/pending (miss:pz-*).
   * - R8
     - At ss, -40 C and low resistors the VGS/R current is 33 % above tt, which the locked
       corners never pair.
     - medium
     - Supply current budgeted at the worst crossing, and the crossing run adds any missed case.
     - Covered on the schematic. For the reference, ``studies/iref_benches.sh
       build/extracted/hb_iref.spice`` on commit 070db39 ran the iref and startup benches at the
       seven crossings on the extracted layout, and the highest crossing current (0.751 uA at
       ff_hot_3v0) stays below ff_hot's 0.772 uA (doc/hb_iref_study.md). For the amplifier,
       ``studies/nmccb_crossings.sh -b supply,loop,step`` on commit 7b3689d ran the supply
       bench, the shortest, with the loop and step benches at the seven crossings. The highest
       crossing current is 27.15 uA at ff_hot_3v0, below ff_hot's 27.70 uA, so no crossing is
       added as a locked corner, and no crossing misses a row as sign-off simulates it. With the
       coefficient one crossing exceeds 30 uA (34.03 uA at ff_hot_3v0), below ff_hot, under the
       same 'tool:' row (the amplifier study, section "Crossings").
   * - R9
     - The pending list seemed to have no rows for the schematic items (ROW/schematic).
     - medium, not upheld
     - The lock already accepts ROW/schematic beside a locked ROW. The project lists such rows
       while a cell has no layout.
     - Covered by the lock comparison inside ``signoff run signoff/hb_prims.toml``. No
       ROW/schematic row is needed yet, because every hb_prims cell has its layout.
   * - R10
     - The class-A output slews 100 pF at 0.14 V/us (tt) and 0.11 V/us (ss_hot) on 15 uA, not
       0.2 V/us.
     - medium
     - The slew stretch row stays a listed miss in the first release, for the class-AB stage of
       the next.
     - Covered as a stretch miss. The step bench judges each 1 V edge for 60 us, so every corner
       gets both figures, and it reads 0.055 to 0.129 V/us on the rising edge over the five
       corners, where M10 charges 100 pF with 8.9 uA at tt, and 0.67 to 1.41 V/us on the
       falling edge (``signoff run signoff/hb_nmccb.toml`` on commit 7b3689d). The
       push-pull stage 3 of attempt 2 reached 0.17 V/us at worst but missed gbw.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. Each held when we
worked it. The rule each gives is written here for the part that will carry it. The locked
specification has since taken in B1 as the rows peaking_light, overshoot_light and
settling_light and B3 as the row powerup. On the schematic all four hold at every corner
(signoff run on commit b2b4c86), and they stand in signoff/pending only until the layout is
extracted. B2 is a constraint of the offset budget (see R6 above).

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - What we found
     - Rule for the part
   * - B1
     - The ideal NMCCB follower at the planned point (gm1 12.5 uS, gm2 22 uS, gm3 350 uS,
       gmBU 165 uS, gmCG 25 uS, CC1 3.3 pF, CC2 2.5 pF, 4.6 pF at V1 and 0.3 pF at V2) settles
       with 100 pF on OUT but diverges with 50, 25 and 10 pF. With 10 pF the loop probe still
       reads 72 degrees at 0.50 MHz, so the margin alone would pass it. Run and figures below.
     - The amplifier study and the hb_nmccb loop and step benches run at every corner with 1, 10,
       25 and 50 pF on OUT as well as 100 pF, held to the same peaking, overshoot and settling
       limits (locked rows peaking_light, overshoot_light and settling_light).
   * - B2
     - The outer buffer's input-referred error is sigma VT times gmBU/gm1. With 0.82 mV for one
       100 um2 nfet, gmBU 112 uS and gm1 12 uS this is 7.7 mV sigma, against 2 mV for a 6 mV
       3 sigma budget. Ratioing the output leg down raises GBW by the same factor, and restoring
       GBW brings the error back, so neither fix of R6 holds alone. Worked by hand.
     - The amplifier study takes sigma VT times gmBU/gm1 as a constraint beside GBW and current,
       with the mirror sized by area and its gate capacitance in the loop model. The hand model
       gives the mirror's share as 1.03 mV sigma at tt with Cy = 1.77 pF in its network.
   * - B3
     - The startup bench runs hb_iref with bare bias lines. At 20 nA of start-up current a line
       that must move 1 V takes 15 us with 0.3 pF but 250 us with 5 pF of mirror gates in the
       block, over the 100 us limit. Worked by hand (t = C dV / I).
     - The hb_iref startup bench loads each bias line with the block's gate devices or their
       extracted capacitance, and the powerup bench ramps the supply of the whole hb_nmccb
       follower (locked row powerup, 150 us). Until the amplifier is drawn the startup bench
       loads VBN and VBP with 5 pF each, the figure of this case, and the reference starts
       within 4.66 us of the 90 % point at worst on the extracted layout (signoff run on commit
       93c8111). The amplifier's schematic puts 0.50 pF of gates on VBN and 3.57 pF on VBP at tt
       (the sum of cgg, cgso and cgdo in ``model/op.sh tt`` on commit 64a0d49), so the 5 pF stays
       as a bound until the layout's extracted lines replace it. The powerup bench ramps the
       whole follower, and the schematic settles within 36.5 us at worst (ss_cold, 10 us ramp,
       signoff run on commit b2b4c86).

Case B1 comes from ``studies/nmccb_light_load.sh``, run on commit fa2b0d2. At
100 pF it gives 0.517 MHz and 70.6 degrees, close to the hand figures of 0.52 MHz and 69 degrees
that came with the case. The follower is stepped by 10 mV, and peak_mv is the largest output up to
49 us, so a run that diverges reads far above the step. With no load at all the follower settles
again, which we have not analysed further.

.. code-block:: text

   load   ugf_mhz    pm_deg   peak_mv    settled
   100p   0.517      70.6     11.1       yes
   50p    4.35       -52.2    3.16e+07   no
   25p    5.94       266      1.51e+19   no
   10p    0.5        71.8     1.32e+11   no
   0      0.499      72       10.4       yes

Review of the changes from the second review
--------------------------------------------

One more reading of the changed plan, against a nodal model checked with ngspice and the kit's
mismatch models, found three faults (C1 to C3 of the design review). The plan was changed as each
fix says, and no limit was eased. None of the parts involved is built yet, so each row names the
part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The mirror buffer's gate capacitance Cy moves the outer zero to gmBU/(CC1 + Cy), so a
       larger mirror does not close the offset row. Restoring the zero raises gmBU and the error
       by 1 + Cy/CC1, which puts a floor of 5.8 mV sigma under the mirror's share at the study's
       zero ratio of 9.3. At a 100 um2 mirror gmBU/CC1 alone is 14 % above the .pz zero.
     - Both zeros in the hand model take their buffer's input capacitance. The study chooses a
       low zero ratio or a larger CC1 with gm1 raised, and shows that point stable at every load
       and corner.
     - In part. Both zeros of the hand model take their buffer's input capacitance. On
       attempt 1 the outer zero (0.658 MHz with Cy = 1.76 pF) lay within 1 % of the .pz zero,
       just below the loop's GBW of 0.74 MHz at tt, and the inner zero 26 % from its .pz zero.
       On the design of commit 7b3689d the transistor-level .pz stops at its iteration limit,
       so pz-6 and pz-9 are listed misses (see R7). The deck's open-loop .pz puts the outer
       zero at 0.635 MHz and the common-gate zero at 3.53 MHz, within 0.1 % of the nodal model
       (pz-11.nominal.zeros, ``tclsh tests/pz.test`` on commit d8ce830), while the closed form
       reads 0.637 MHz and 2.98 MHz.
   * - C2
     - The buffer's offset counted the mirror pair alone. The source into the mirror input and
       the return source at V1 carry the same current, and a 120-sample kit Monte Carlo at 5.3 uA
       with 100 um2 devices gives 8.4 mV sigma for the mirror and 10.5 mV for the whole buffer.
       Mean plus 3 sigma within 6 mV leaves 2 mV sigma for every contributor together.
     - The two sources are budgeted as their own items and made long or degenerated. Every
       share is a sigma, and their root-sum-square stays within 2 mV less the mean.
     - Covered at tt on the schematic (see R6). The sources M13 and M14 are 11 fingers each of
       the reference's PMOS unit (W 1 L 8) since commit 7b3689d, which the budget puts at
       0.72 mV sigma, twice the 0.37 mV of attempt 1's W 2 L 16 devices of four times the area.
       model-7.4 and model-7.5 hold the budget on unequal devices in both orders.
   * - C3
     - Light-load stability was argued from the loop-gain margin, which cannot see the fault. At
       the B1 sizing and 25 pF the margin reads 75 degrees and the peaking 1.4 dB, while the
       follower has a pole pair at +0.14 +/- j5.5 MHz and diverges.
     - The study records the least closed-loop damping ratio over loads from 0 to 100 pF.
       overshoot_light and settling_light are the rows that catch divergence, and the loop bench
       prints no margin when the loop gain crosses 0 dB more than once.
     - Covered on the schematic. The hand model solves the follower's closed-loop poles at 0, 1,
       10, 25, 50 and 100 pF, and at tt the least damping ratio is 0.39 at 10 pF. The step bench
       at every corner and load holds overshoot within 17.7 % and settling within 2.56 us
       (``signoff run signoff/hb_nmccb.toml`` on commit 7b3689d).

Third review: fresh seeds and a mutation probe
----------------------------------------------

The third review ran fresh Monte Carlo seeds on the schematic and changed the landed model and
benches to see which changes no test caught. It found D1 and D2 of the design review. The
same probe found three more faults of the benches and tests, filed beside them, which are named
here by what they concern. Every figure in this table comes from a run in this project, named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 25 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At seed 8675309, sample 9 of the offset bench read -16.24 mV from a state with VBN at
       0.301 V and the reference's resistor string at 7.9 kV to 36 kV, which the res_xhigh_po
       model's voltage coefficient allows. Source stepping found it once gmin stepping was left
       out.
     - high
     - Each amplifier bench powers the block up from zero with a transient, starts the op from
       the bias lines where that left them, and hands the op to check/operating_point.tcl, which
       refuses a node more than 0.1 V outside the rails or a supply current outside 6 uA to
       50 uA. The iref bench checks every point of its sweep, the startup bench its op for the
       rails. Since the second part of the amplifier study every op-based bench keeps gmin
       stepping, because source stepping was found to stop short of the op and to land on the
       kilovolt state at the crossing ss_cold_low, and every power-up is stepped at most 50 ns and
       held within 2 V of the rails at every time point (the amplifier study, section "Operating
       points of the benches").
     - Covered on the schematic. tests/operating_point.test holds the check on each side of its
       margin and window, in both orders, and on garbled and missing files. benches-15.1 to 15.9
       run the benches on stand-ins 90 mV and 110 mV past the rail at a 3.0 V supply, with a
       dead reference, and with a node past the margin only in the step bench's second op, taken
       10 mV up. The seed run again
       (``signoff sim signoff/hb_nmccb.toml offset --schematic --samples 40 --seed 8675309`` on
       commit 3bdbbf6) finds every sample physical: sample 9 reads 0.84 mV with VBN at 0.770 V,
       and the draw gives -6.06 mV for mean less 3 sigma, a score that stood as
       miss:offset_seed_8675309 (the amplifier study, section "Offset at other seeds"). On
       attempt 1 the same seed reads -4.29 mV, and the row has left signoff/pending. With the
       buffer's sources as unit copies (commit 7b3689d) it reads -5.12 mV.
   * - D2
     - Sign-off sees the reference flat over temperature, because ngspice applies no coefficient
       to res_xhigh_po, and no pending row said what the amplifier's rows read with it.
     - high
     - Every amplifier row tabulated with the kit's coefficient applied, and each row missed with
       it listed as a 'tool:' row with its figure.
     - Covered on the schematic. ``studies/nmccb_tc.sh`` on the run of
       ``signoff run signoff/hb_nmccb.toml`` on commit 3bdbbf6 gives 35.4 uA of supply current
       at ff_hot and 0.432 MHz of GBW at ss_cold, both in signoff/pending as 'tool:' rows (the
       amplifier study, section "The resistor's temperature coefficient"). studies-13.1 to 13.3
       compare one scaled segment with the kit's formula worked by hand at -40 C and 125 C. On
       attempt 1 the same script on the run of commit ed3404f meets every row with the
       coefficient but supply_current (35.66 uA at ff_hot), so the gbw row has left
       signoff/pending. On the run of commit 7b3689d it reads 34.68 uA.
   * - Loop bench current half
     - The Tian combination of the loop bench was held only at DC. Doubling its 2 vb ib term or
       flipping the sign of ia moved GBW and phase margin on tests/cases/nmccb_loaded.spice and
       no test failed.
     - high
     - A case whose break point is loaded at frequency, against the loop opened ideally.
     - Covered. benches-9.15 to 9.17 run tests/cases/nmccb_loaded_rc.spice, with an RC load on
       INN, on the loop bench and on the same network opened ideally in the test, and compare
       gain, crossing and margin. Doubling or halving the 2 vb ib term and flipping the sign of
       ia each fail them.
   * - Bench guards
     - No case sat just past the step bench's DC-step guard, its slew-end guard, the loop
       bench's count of 0 dB crossings, or the power-up band, which was tested only at 3.3 V, so
       a band fixed at the nominal supply would pass.
     - medium
     - A case just past and one just inside each guard, at a supply other than 3.3 V where the
       supply enters.
     - Covered. benches-10.12 and 10.13 (DC step), 10.14 and 10.15 (slew end), 9.14 (exactly two
       crossings), 14.9 and 14.10 (the band at 3.0 V and 3.6 V). A mutant of each guard fails
       its case.
   * - Pictures on KLayout 0.30.8
     - On the distribution's KLayout Python module (0.30.8), six pictures tests failed, because
       scripts/pictures.py called PixelBuffer.to_bytes, which that version lacks.
     - medium
     - The blank check compares the drawn image with a blank one by ==, which both versions
       have.
     - Covered. tests/pictures.test passes with KLayout 0.30.8 and 0.30.12, and pictures-2.6
       keeps a drawing of one pixel. .ci/run was run on a fresh clone with the distribution's
       python3 first on PATH and no PYTHON_EXE.

Fourth review: a mutation probe of the hand model
-------------------------------------------------

The fourth review changed the hand model (model/nmccb.tcl) one line at a time and ran the
model's tests on each change. Several of its figures moved with no test failing, and ten of
its comparisons with ngspice stood as listed misses, most because .pz stopped at its iteration
limit. The fixes hold each figure once against a hand calculation or a second simulation. Each mutant below
was applied to a copy of the work tree and run through ``tclsh tests/model.test`` and
``tclsh tests/pz.test``. Every figure comes from a run in this project, named beside it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 25 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Right-half-plane count and inverted loops
     - Flipping the test of a root's real part near the open-loop pole count took
       open_loop_rhp_poles from 0 to 9 at tt, and ``- acos(-1)`` in place of ``+ acos(-1)`` in
       the phase of an inverted loop turned a margin of 191.5 degrees into -168.5 degrees. No
       test failed for either.
     - medium
     - Hand-worked loops with a known right-half-plane pole and with a negative DC gain.
     - Covered. model-4.7 (a right-half-plane pole, its crossing and margin), model-4.8
       (-100/(1 + p)^2, margin above 180 degrees, follower pole at +9) and model-4.9 (the
       count). Both mutants fail them on commit aea5fbb.
   * - Closed-loop damping
     - zeta_min and the follower's closed-loop poles were compared with nothing. Dropping the
       overlaps from the gate diagonal moved zeta_min at 1 pF from 0.465 to 0.579, and dropping
       the drain junction capacitance capbd survived as well.
     - high
     - The report prints the closed-loop peaking at each load, and the whole closed-loop
       response of the model is compared with the loop bench's closed_db up to 20 MHz at 1 pF,
       10 pF and 100 pF (model/crosscheck.sh).
     - Covered. pz-12.1 (peaking within 0.1 dB) and pz-12.2 (response within 1.5 dB) at three
       loads, with hand-worked cases pz-12.3 to pz-12.8. The comparison found that the model
       held M8's gate VCG at AC ground, which left out a resonance near 15 MHz and about doubled
       zeta_min. With VCG a node (commit c57051b) the responses agree within 0.97 dB, and
       zeta_min at tt reads 0.278, 0.155 and 0.273 at 1, 10 and 100 pF
       (``tclsh tests/pz.test`` on commit f76529f). The overlap mutant and a mutant that holds
       VCG at AC ground fail pz-12.2 at all three loads (copies of commit c40022a). The capbd
       mutant moves zeta_min by below 1 %, under any tolerance a bench comparison can hold,
       and it fails the hand-worked mirror pole (model-11.1 and model-11.4) instead.
   * - Mirror pole
     - No test read mirror_pole_hz. Taking the mirror's drain capacitance for its gate
       capacitance (2.00 MHz to 4.69 MHz), the pair's gate capacitance for its drain
       capacitance (1.12 MHz) and weakening its ``<= 0`` check all survived.
     - medium
     - A hand-worked mirror, and the pole against an AC run of D1 alone.
     - Covered. model-11.1 to model-11.4 (hand-worked pole, no capacitance, negative
       capacitance, just inside) and pz-13.1, where the model's 2.2417 MHz sits 0.1 % from
       the AC run's 2.2391 MHz (``tclsh tests/pz.test`` on commit f76529f).
       The two capacitance swaps fail model-11.1 to model-11.4 and pz-13.1, and the weakened
       check fails model-11.2 (copies of commit c40022a).
   * - Offset budget
     - The budget was checked only on a hand-worked case with identical devices in each pair,
       so taking gm from the wrong device of a pair (M11 for M12, M3 for M4, M14 for M13)
       survived.
     - medium
     - Hand-worked cases with unequal devices in both orders, each source with its own gm, and
       the budget against the Monte Carlo sigma of the offset bench.
     - Covered. model-7.4 and model-7.5, which all three mutants fail on commit aea5fbb, and
       pz-14.1, where vos_rss_mv of 1.316 mV stands against 1.277 mV sigma over 40 samples of
       the offset bench at tt, a ratio of 0.970 in a band of 0.67 to 1.35
       (``tclsh tests/pz.test`` on commit f76529f).
   * - .pz of the follower
     - ngspice .pz of the whole follower stopped at its iteration limit, so the model's poles
       and zeros were compared with nothing, and ten pz cases stood as listed misses.
     - medium
     - A linear deck of the follower written from the op print (model/smallsignal.tcl), each
       transistor as its gm, gds, gmbs and capacitance matrix, its loop held to the bench at
       three frequencies, its zeros taken from the open loop and its poles from the closed
       loop.
     - In part, with listed misses. On the design of commit 7b3689d the deck's open-loop zeros
       match the model's four zeros below 10 MHz within 0.8 % (pz-11.nominal.zeros,
       pz-11.pulled.zeros), its loop agrees with the bench at 1 kHz, at the crossing and at
       three times it, and on the pulled-apart case every pole of the model lies within 0.2 %
       of the deck's (pz-8.pulled.poles). On the schematic the deck's pole run stops before the
       pair at 3.07 MHz, and the transistor-level zero run stops as well, each after three
       recorded attempts (hb_nmccb hand model, section "Poles and zeros"). pz-8.nominal.poles,
       pz-6.nominal, pz-7.nominal.zeros and pz-9 therefore stayed listed misses, beside
       pz-4.pulled.gbw and pz-5.pulled.pm. On the sizing after extraction (commit 1ad04ff) the
       transistor-level zero run converges, and only pz-6.nominal.z_cg, pz-9.z_cg,
       pz-8.nominal.poles and pz-4.pulled.gbw stay listed (``tclsh tests/all.tcl``).
   * - Bias lines as unit copies
     - M13 and M14 were drawn as W 2 L 16, 16 fingers each, not as copies of the reference's
       PMOS unit (W 1 L 8), so the outer buffer's current rested on geometry effects and ran
       9.9 to 12.7 units across the corners. The study named W 4 L 8 as the unit source.
     - medium
     - M13 and M14 redrawn as 11 unit fingers each (commit 7b3689d). The study's gm/ID table
       gives the drawn units and names W 4 L 8 as the plan's unit, never drawn, and the model
       takes the figures of the drawn devices.
     - Covered on the schematic. The amplifier study (section "The buffer's sources as unit
       copies") gives the ratio, z_BU and the offset budget at the five corners on commits
       2bf7d4c and 7b3689d. M13 stays within 2 % of 11 units, and
       ``signoff run signoff/hb_nmccb.toml`` on commit 7b3689d meets every amplifier row.
   * - Exploratory figures
     - The study's schematic section quoted figures from runs on a parameterised copy of the
       netlist that was never committed.
     - low
     - studies/nmccb_edit.sh applies named edits to hb_nmccb_core of a given commit and runs
       the hand model and the benches.
     - Covered. Each such figure of the amplifier study names its nmccb_edit.sh command on
       commit c8c7bac or says why it cannot be rerun. nmccb-7.1 to nmccb-7.5 hold the script's
       refusals and one edited run.
   * - Least damped pair on VCG
     - With VCG a node, the follower's least damped pair has a damping ratio of 0.155 at
       9.6 MHz with 10 pF at tt (0.151 at ff_cold), and it shows on the loop bench as a
       resonance of -8.7 dB at 9.1 MHz. No row fails, but this pair is the follower's least
       damped, and the layout's capacitance on VCG moves it. The model with VCG held at AC
       ground reads 0.387 at 10 pF on the same op print.
     - medium
     - Open. The layout sets VCG's capacitance, which moves the pair. A capacitor from VCG to
       a rail, large enough to hold the line above a few hundred kHz, should take the pair
       toward the held figure. That capacitor has not been simulated.
     - In part. After extraction VCG carries 14.0 fF of wiring to VSS and the light-load rows
       hold at every corner (peaking_light at most 0.45 dB, overshoot_light at most 5.6 %,
       ``signoff run signoff/hb_nmccb.toml`` on commit 05de5a6). The pair's damping ratio on
       the extracted netlist has not been worked, and no capacitor on VCG is drawn.

Fifth review: the floorplan of hb_nmccb, before drawing
-------------------------------------------------------

Before the amplifier was drawn, one reviewer who had no part in the floorplan was given the
specification, the schematics and the floorplan of the datasheet (section "Layout" as first
written), and worked the parasitic cases through it. Its figures come from its own follower
decks on the schematic with capacitors placed by hand from the floorplan's coordinates, priced
with the kit's Magic extraction coefficients. Its deck read 73.2 degrees at tt and 61.2 degrees at
ff_hot without them, against sign-off's 73.6 and 61.0. The findings are E1 to E11. The drawn
layout was then judged by ``signoff run signoff/hb_nmccb.toml`` on commit 95b1859, which names
the covering case of each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - V2 runs from M6 in the PMOS rows down to M8 and M9, about 45 fF with the junctions. With
       that and the other estimated parasitics the review's deck read 53.8 degrees at ff_hot and
       29.7 % of overshoot, and 39 % at ff_cold.
     - high
     - Place M6 over M8 and M9 with a short drain rail, and rerun the compensation with the
       estimated load on V2 before drawing.
     - Covered by the sizing, the wiring kept. The first extraction read 54.03 degrees at
       ff_hot and 30.48 % of overshoot at ff_cold, as the review predicted, with 45.4 fF of
       wiring on V2. Halving that wiring in the extracted decks would have met both rows with
       0.4 % of overshoot to spare, so the compensation was changed instead (the amplifier
       study, section "Attempts after extraction"): C3 of 16 units and M10 of 84 units.
       ``signoff run signoff/hb_nmccb.toml`` on commit 05de5a6 reads 59.48 degrees at ff_hot
       and 21.16 % at ff_cold, and ends SIGNOFF PASS.
   * - E2
     - VCG, the gate of M8 (about 170 kOhm), runs beside V2. 15 fF from V2 to VCG raised the
       peaking at tt from 0.24 dB to 1.90 dB, and 5 fF had no visible effect.
     - medium
     - Keep VCG apart from V2, under 5 fF, or hold VCG with about 1 pF to VSS.
     - Covered after extraction. The drawn VCG runs on its own metal4 channel and its riser
       stands 2 um from V2's, with 2.6 fF from V2 to VCG in the extracted netlist. The peaking
       after extraction is 0.29 dB at tt and at most 1.11 dB (ff_hot), within 3 dB. The
       capacitor on VCG is not drawn.
   * - E3
     - M6's gate rail (V1) runs beside its drain rail (V2). 10 fF between them cost 1.8
       degrees at ff_hot and 30 fF cost 5.4 degrees.
     - medium
     - Put M6's source rail between its gate and drain rails, and keep V1 and V2 risers apart.
     - Not drawn, and the rows it moves are met. The extracted netlist has 14.2 fF from V1 to
       V2, and moving it onto VDD in the extracted decks gains 1 degree at ff_hot (54.99 in
       place of 54.03). The transistor primitive stacks its gate and drain rails together, so
       the shield rail would be a change of the primitive. The sizing of attempt 2 meets every
       row with the coupling in place.
   * - E4
     - The schematic leaves every device's ad, as, pd and ps at the kit's default of zero, so
       no schematic figure carries diffusion capacitance, and extraction adds it at every node
       at once.
     - medium
     - Simulate the schematic once with estimated junctions before drawing.
     - Covered after extraction, where every device carries its drawn diffusion. With every
       wiring capacitor taken out of the extracted netlist by hand the loop reads 60.4 degrees
       at ff_hot against the schematic's 61.0, so the drawn devices, their junctions included,
       cost about 0.6 degrees there.
   * - E5
     - X and Y gain some 70 fF and 80 fF of wiring and junction, against about 100 fF and
       1.7 pF already there. The zeros moved by 2 % and the margin by 0.4 degrees or less,
       and 0.6 degrees with the plates the other way round.
     - low
     - Keep the bottom plates on OUT and run the spines as planned.
     - Covered. Bottom plates on OUT and VDD, X and Y each one straight metal4 wire from its
       spine. Extracted wiring 88.3 fF on X and 185.3 fF on Y, of which 42.7 fF and 63.5 fF
       are to OUT across the array; without the X and Y wiring the ff_hot margin moves by
       0.2 degrees.
   * - E6
     - The VDD wires beside the VBP riser do not sit where OUT meets VBP, which is inside M10's
       rows (gate rail beside drain rail) and at the crossing. OUT into VBP is negative
       feedback and raised the margin slightly (30 fF, +0.9 degrees at tt, GBW 1.4 % lower).
     - low
     - Shields are not needed for stability. Keep OUT to VBP under about 30 fF, or put M10's
       source rail between its gate and drain rails.
     - In part. The extracted netlist has 77.0 fF from OUT to VBP, almost all in M10's rows.
       GBW at ss_hot reads 0.541 MHz, within its limit, and taking the coupling out by hand
       lowers the ff_hot margin, as the review found. The VDD wires stay as supply straps.
   * - E7
     - The substrate under the arrays reaches OUT at 2.5 mV per volt at 1 MHz with C3's bottom
       plate on VDD, 8.9 mV per volt with it on V1R. 200 fF more on OUT cost 0.7 degrees at a
       1 pF load.
     - low
     - Keep C3's bottom plate on VDD.
     - Covered. C3's bottom plate is on VDD and the CC array's on OUT. The light-load rows hold
       after extraction (peaking_light at most 0.46 dB, overshoot_light at most 5.7 %). The
       substrate's own noise is not simulated.
   * - E8
     - V1 spans about 410 um of rails and 100 um of risers. 100 fF on V1 cost 1.4 to 1.7
       degrees, and 20 fF from OUT to V1 cost 0.5 degrees.
     - low
     - Keep V1 on narrow rails, out of parallel runs with V2 and OUT.
     - Not drawn, and the rows it moves are met. V1 carries 143.5 fF of wiring after
       extraction, and taking all of it out by hand gives 59.6 degrees at ff_hot, more than the
       review's estimate. OUT to V1 is 0.8 fF. The sizing of attempt 2 meets every row with
       this wiring in place (59.48 degrees at ff_hot on commit 05de5a6).
   * - E9
     - M13 and M14 are drawn in separate rows without dummies. 1 % of mismatch between them
       moves the output by 0.5 mV.
     - low
     - Interdigitate them, or mirror the two rows about the axis.
     - In part. The offset bench on the extracted netlist of commit 05de5a6 reads -4.55 mV at
       3 sigma at tt in sign-off, and -4.69 mV, -4.54 mV and -4.74 mV at seeds 4242, 8675309
       and 20261225 (``signoff sim signoff/hb_nmccb.toml offset --corner tt --samples 40
       --seed SEED``), all within 6 mV. A gradient across the block is not simulated.
   * - E10
     - M11, M12, M17 and M18 are drawn as fingers of half the schematic's width, in other
       model bins. The margin moved by 0.3 degrees or less and LVS still matches.
     - low
     - Netlist the schematic with the drawn widths.
     - Covered. LVS passes with the widths merged, and the extracted netlist simulates the
       drawn fingers in every bench.
   * - E11
     - The floorplan's box was 47,800 um2 against the 40,000 um2 stretch row, with about
       9,700 um2 of the left column empty.
     - low
     - Stack the arrays narrower or move the reference under them.
     - Open. The drawn cell is 54,578 um2 on commit 05de5a6, a missed stretch row.
