# huebridge-cells

huebridge-cells is a small analog IP library for sensor readout chips on SKY130 (sky130A). Its lower layer is a Magic Tcl package of parameterised layout primitives, `hbprim`, in lib/hbprim: current mirrors with dummies, common-centroid differential pairs, cap_mim_m3_1 arrays and guard rings. Its upper layer is a set of blocks drawn with those primitives. The first block, hb_nmccb, is a three-stage nested-Miller amplifier with two current buffers and its self-biased reference. The reference, hb_iref, is built and held to its rows of signoff/hb_nmccb.limits.toml. The amplifier (hb_nmccb_core, and hb_nmccb with the reference) is drawn by cells/hb_nmccb.tcl, which places hb_iref's own cell, and sign-off holds every amplifier row on the netlist extracted from that layout.

Each primitive has a test cell in cells/, drawn by a short script and held to the specification in signoff/hb_prims.limits.toml after extraction at five corners. doc/hbprim.md describes the primitives and their test cells. doc/hb_iref.md is the reference's datasheet and doc/hb_iref_study.md the study that chose its circuit. doc/hb_nmccb.md is the amplifier's datasheet draft, with its floorplan, the figures of a sign-off run on the extracted netlist and plots from a run on the schematic. doc/hb_nmccb_study.md is the amplifier's study and doc/hb_nmccb_model.md describes its hand model in model/, which works the poles, zeros, margins and offset budget from an ngspice operating point. tests/pz.test compares that model with the loop bench and with ngspice .pz at tt.

A block has an xschem schematic and symbol in xschem/, from which the Makefile writes its LVS netlist (the committed copy is cells/BLOCK.spice), and a layout script in cells/ drawn with the primitives. The amplifier's schematics are written by scripts/label_schematic.py from the device tables xschem/hb_nmccb_core.table and xschem/hb_nmccb.table, so a size is changed in the table and the schematic written again.

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| Magic | drawing the layouts (sky130A magicrc), extraction inside sign-off |
| Netgen | LVS inside sign-off |
| KLayout, with its Python module in `$PYTHON_EXE` | the guard-ring rule check, DRC inside sign-off |
| xschem | netlisting the testbenches |
| ngspice | simulation |
| tclsh with tcllib | the netlist writer and the tests |
| signoff | the project's sign-off |

The kit is read from `$PDK_ROOT/sky130A` (default /opt/pdk).

`signoff` is the sign-off of this project. It judges the built views and writes a verdict as its last line. Only SIGNOFF PASS is signed off. What is not met or not built yet is listed in signoff/pending, one row each.

## Commands

On a fresh machine, this builds every layout, cell netlist and testbench deck from source, runs the guard-ring check on every layout and then runs sign-off of both configurations, signoff/hb_prims.toml and signoff/hb_nmccb.toml:

    make signoff

This runs the project's own tests and ends with the line "N passed, N failed":

    make test

.ci/run installs what is missing, runs both and prints the open items.

The tests include hb_iref's start-up on the kit's models (tests/startup.test). They run the startup bench and the restart bench (bench/restart_tb.sch) through studies/iref_startup.sh on the schematic, one run at a chosen corner and loads each, and hold each run to the limits of iref_startup and iref_started. The restart bench holds VBN at VSS and VBP at VDD with the supply up and then lets them go, so the reference must leave its zero-current state without the help of a supply ramp. Its deck is not part of sign-off.

Each Magic run writes its output to build/log/CELL.layout.log, so a layout build prints one line a cell, and the end of that log when a cell fails.

This draws every built layout to a PNG with the kit's KLayout layer colours and every testbench schematic to an SVG through xschem, all in build/pictures/, and builds the layouts first where needed:

    make pictures

`make doc/hb_nmccb_layout.png` copies the block's picture into the datasheet's folder.

Neither tool needs a display. A picture that cannot be drawn, for example from a missing or unreadable file, a symbol that is not found or an image with nothing on it, fails the make and leaves no file behind.

## Reading a sign-off run

`make signoff` prints one line a check and ends with the verdict. The line `PASS  lock  3 of 3 items passed` says that the locked limits files (signoff/hb_prims.limits.toml and signoff/hb_nmccb.limits.toml) equal their copies in the shared lock, and that signoff/pending holds no row that the locked list does not allow. The specification is never edited here. When the lock moves on, that line fails until the copy is taken again with `rsync -rl --exclude pending ../shared/lock/ .` and signoff/pending is brought in line with the new locked rows.

The figures of a run are in build/signoff/hb_prims/ and build/signoff/hb_nmccb/. The file spec/table.md there holds every row of the specification with its limit, its worst figure and the corner it came from, spec/values.csv holds every value of every corner and sample, and report.json holds the verdict and each check's items. Every run empties the folder first.

The loop and step benches of hb_nmccb also write their waveforms as ASCII tables into their own run folders (spec/loop/CORNER_cload_LOAD/loop_gain.txt and closed_loop.txt, spec/step/CORNER_cload_LOAD/step.txt). scripts/plot_nmccb.py draws the loop gain and the 10 mV step from them as SVG, and scripts/spec_table.py prints one cell's rows of spec/table.md for its datasheet. doc/hb_nmccb.md gives the commands.

While designing, one bench can be run by hand on the extracted netlist or on the schematic, at one corner or with mismatch samples, for example:

    signoff sim signoff/hb_prims.toml mirror --corner ss_hot
    signoff sim signoff/hb_prims.toml mirror --schematic --samples 40

It prints everything the bench prints, judges the rows that the bench feeds, and leaves its own spec/table.md and spec/values.csv in build/signoff/hb_prims.sim.mirror/. Such a run is not a sign-off.

Every amplifier row of hb_nmccb is judged on the netlist extracted from its layout, and a row that misses would stand in signoff/pending with its figure. Its hb_iref rows and its planted faults are judged in full: startup_removed, cc1_open (which LVS must catch), guard_removed (the guard-ring check), and cg_shrink and cg_shrink_settling (the phase margin and settling rows).

Every amplifier bench that starts from an op (loop, step, supply, offset and noise) first powers the block up from zero with a transient in steps of at most 50 ns, then solves the op with VBN and VBP started where the power-up left them, keeping ngspice's gmin stepping, and hands the op to check/operating_point.tcl. That check refuses a point with a node more than 0.1 V outside the rails or with the supply current outside 6 uA to 50 uA, and the bench then prints a line that says so in place of its figures. The same check holds the power-up transient, and the power-up bench's own, to 2 V outside the rails at every time point, wide enough for the kicks of a supply switched on hard and narrow enough to catch a resistor that runs away on its voltage coefficient. The step bench checks its second op, taken with INP 10 mV up, the same way, takes the step's final value from it, and prints no overshoot or settling time when its transient is more than 10 uV from the op when the step comes. The iref bench checks every point of its sweep the same way, with IOUT's current, and the startup bench its op for the rails. The amplifier study (doc/hb_nmccb_study.md, "Operating points of the benches") says why.

ngspice applies no temperature coefficient to res_xhigh_po, so sign-off sees the reference flat over temperature. The rows that miss once the kit's coefficient is applied stand in signoff/pending as rows whose reason starts with 'tool:', with the figure from studies/nmccb_tc.sh.

A failing test of our own that signoff/pending lists as miss:NAME is counted by tests/all.tcl as a listed miss, not a failure, and a listed test that passes is counted as a failure until its row is removed.

## Studies

The scripts in studies/ make the tables of the design studies, outside sign-off. They use the model files and corner switches that signoff includes, and studies/corners.sh lists the locked corners, the crossings and the corners of the start-up study.

| Script | Prints |
|---|---|
| studies/iref_candidates.sh | the two reference candidates' current at every corner and crossing, with and without the resistor's temperature coefficient |
| studies/iref_benches.sh | the iref and startup bench figures of hb_iref at the crossings (or with --locked at the corners), on the schematic or an extracted netlist, with --tc for the coefficient |
| studies/iref_startup.sh | the worst settling time and the least current of hb_iref at each start-up corner of studies/corners.sh over every pair of loads on VBN and VBP, from the startup bench at both ramps and the restart bench (or the runs named with --runs), with the count of runs that miss, on the schematic or a netlist given, with --tc for the coefficient |
| studies/nmccb_light_load.sh | the ideal NMCCB follower at the planned point for several loads |
| studies/nmccb_gmid.sh | gm/ID, gmbs/gm, Early voltage, gate capacitance per um2 and drain capacitance per um of single thick-oxide devices at tt, ss_hot and ss_cold |
| studies/nmccb_ideal.sh | the ideal NMCCB loop model at swept sizings, stepped at every load and opened at 100 pF, with the closed-loop poles of a chosen point; awk -f studies/nmccb_summary.awk prints the passing points (doc/hb_nmccb_study.md) |
| studies/nmccb_headroom.sh | the follower's tail voltage and the least saturation margin of any core device at every corner and crossing, on the schematic or a netlist given |
| studies/nmccb_tc.sh | every amplifier row of a finished hb_nmccb sign-off run with and without the resistor's temperature coefficient, and every bench figure at 100 pF at each corner, from the run's own decks rerun in a scratch folder |
| studies/nmccb_crossings.sh | the amplifier bench figures of hb_nmccb at the crossings (or with --locked at the corners) for each load its rows name, with every amplifier row a crossing misses, on the schematic or the netlists given, with --tc for the coefficient, from the supply bench or the benches named with -b, keeping every deck and log with -k |
| studies/nmccb_powerup_rails.sh | for every hb_nmccb bench deck of finished runs (sign-off, a bench run by hand, or studies/nmccb_crossings.sh -k), the node farthest outside the rails over its power-up, optionally with another time step for the benches' power-up from zero |
| studies/nmccb_cg_sweep.sh | the loop and step figures of hb_nmccb with W/L of the common-gate buffer M8 scaled by each of a list of factors (by its width down to the least width of the kit's model bins, by its length below that), at every corner and load of a finished sign-off run, the rows that fail, and the largest factor at which phase_margin and settling fail |
| studies/nmccb_edit.sh | the hand model's figures, and the loop, step and supply bench figures named with -b, of hb_nmccb_core as a given commit has it with named edits (fingers, MIM units, R1's length, a MOS's W or L), at the corners given |
| model/compare.sh | the hand model beside the loop bench, .pz of the follower and the .pz and loop of its linear deck (model/smallsignal.tcl) at tt, for one netlist (tests/pz.test runs it) |
| studies/nmccb_extracted_edit.sh | the figures of chosen decks of a finished hb_nmccb sign-off run, rerun on its extracted netlist with named edits (MIM units of C3, CC1 or CC2, fingers of M10 or M5, R1's length, the V1 to V2 wiring moved onto VDD, a net's wiring scaled), with -n the counts of the edited lines only |
| model/extracted.tcl | an extracted hb_nmccb folded back into the schematic's devices of hb_nmccb_core, with the wiring capacitors among its nets, so that model/compare.sh can take it |
| scripts/wiring_caps.tcl | the wiring capacitance on named nets of an extracted netlist, in fF, with its largest parts |
| model/crosscheck.sh | the hand model at tt beside the loop bench at 1, 10 and 100 pF, an AC run of the mirror node D1 alone and Monte Carlo samples of the offset bench (tests/pz.test runs it with 40) |
