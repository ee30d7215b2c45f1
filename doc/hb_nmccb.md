# hb_nmccb, three-stage follower amplifier

hb_nmccb is a three-stage amplifier with nested Miller compensation through two current buffers
(NMCCB), together with its own self-biased reference, hb_iref. It is meant to be used as a
unity-gain follower (INN tied to OUT) that holds a node at the voltage of INP while driving up
to 100 pF. At tt the follower draws 18.7 uA, has 127 dB of loop gain at DC and crosses 0 dB at
0.69 MHz with 71.8 degrees of phase margin, every figure on the netlist extracted from the
layout (section "Layout"). In sign-off, which leaves res_xhigh_po flat over temperature, every
binding row holds after extraction at the five corners. With the kit's coefficient the supply
current misses, 36.7 uA at ff_hot, a listed row (section "What sign-off does not simulate"). The
hb_nmccb compensation study gives the sizing and the reasons for it (sections "Attempts",
"Corner table of the design" and "Operating points of the benches"), compares the schematic
with the extraction (section "Schematic against extraction") and records the two attempts that
closed the rows after extraction (section "Attempts after extraction").

## Ports

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input, NMOS gate (M1) |
| INN | input | inverting input, NMOS gate (M2), tied to OUT in the follower |
| OUT | output | drain of the NMOS driver M9 and of the PMOS source M10 |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground |

The reference's bias lines stay inside the block, and its IOUT test sink is tied to VSS.

## Circuit

Stage 1 is the NMOS pair M1 and M2 with the PMOS mirror M3 and M4 and the tail M5. Stage 2
(M6) drives V2 through the common-gate device M8, whose source X is held by the sink M7.
Stage 3 is class-A: M9 drives OUT against M10, a fixed PMOS source of 21 reference units
(84 fingers, about 9.8 uA at tt, scaled by hand from the 8.90 uA that 76 fingers carried). The inner compensation capacitor CC2 (2.76 pF) feeds OUT into X, and the outer
one, CC1 (4.13 pF), feeds OUT into Y, the diode of the outer buffer, whose cascoded mirror sinks
the current from V1. R1 in series with C3 (7.34 pF, 16 units) damps V1. Every bias current is a whole number of the
reference's unit, 0.494 uA at tt (the hb_iref datasheet). The reference's start-up also draws
a static current of its own, 141 nA at ff_hot, which the supply_current row includes.

Because OUT is pulled down by M9 and pulled up only by M10, the output falls fast and rises at
M10's current divided by the load. At 100 pF a large rising step is slew limited at all five
corners.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 3.0 V to 3.6 V |
| Load on OUT | 1 pF to 100 pF to VSS |
| Input common mode | half the supply |
| Configuration | unity-gain follower |

Sign-off runs the five locked corners of signoff/hb_nmccb.limits.toml. The passives (the
resistors' and the MIM capacitors' corners) move with the transistors.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| ss_hot | ss | 3.0 | 125 | high |
| ss_cold | ss | 3.0 | -40 | high |
| ff_cold | ff | 3.6 | -40 | low |
| ff_hot | ff | 3.6 | 125 | low |

## Specification

The rows are the amplifier's rows of signoff/hb_nmccb.limits.toml, judged on the netlist that
Magic extracts from the layout. The figures are from `signoff run signoff/hb_nmccb.toml` on
commit b49c7fc, which ends SIGNOFF PASS, and the table was printed from that run's
spec/table.md by scripts/spec_table.py. The Status of supply_current was then narrowed by hand
to say what sign-off leaves out. Worst is the worst figure over the five corners and
every load of the row, and Where is the corner and load it came from.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain_dc | at least 90 dB | 124.04 dB | ss_hot cload=100p | met |
| gbw | at least 0.5 MHz | 0.5124 MHz | ss_hot cload=100p | met |
| phase_margin | at least 55 deg | 59.458 deg | ff_hot cload=100p | met |
| overshoot | at most 25 % | 21.183 % | ff_cold cload=100p | met |
| peaking | at most 3 dB | 0.5495 dB | ff_hot cload=100p | met |
| settling | at most 10 us | 3.0798 us | ss_hot cload=100p | met |
| peaking_light | at most 3 dB | 0.45063 dB | ff_hot cload=50p | met |
| overshoot_light | at most 25 % | 5.6036 % | ff_hot cload=1p | met |
| settling_light | at most 10 us | 3.1602 us | ss_hot cload=1p | met |
| supply_current | at most 30 uA | 29.321 uA | ff_hot cload=100p | met in sign-off, missed with the coefficient (listed) |
| offset_3sigma | at least -6 mV, at most 6 mV | -4.7733 mV | tt cload=100p, 3sigma of 40 samples | met |
| powerup | at most 150 us | 33.746 us | ss_cold cload=100p ramp_us=10 | met |
| area | at most 40000 um2 | 54578 um2 | the bounding box of hb_nmccb | missed (stretch) |
| slew | at least 0.2 V/us | 0.059254 V/us | ss_cold cload=100p | missed (stretch) |
| noise_1k | at most 100 nV/rtHz | 152.8 nV/rtHz | ss_hot cload=100p | missed (stretch) |

In sign-off every binding row holds at every corner and load. The closest are GBW at ss_hot
(2.5 % above its limit) and the supply current at ff_hot (2.3 % below). Of the stretch rows,
area is 54,578 um2 against 40,000, slew misses on the rising edge and noise_1k misses at every
corner.
The figures at each corner are in the compensation study, section "Attempts after extraction".

The slew row takes both edges of a 1 V step at 100 pF. The rising edge, carried by M10 alone,
reads 0.059 V/us (ss_cold) to 0.138 V/us (ff_hot), and the falling edge, pulled by M9, reads
0.55 V/us (ss_cold) to 1.18 V/us (ff_hot), on the run of commit b49c7fc. The step bench judges
each edge for 60 us. After the rising edge OUT rises past its input before it settles. No row
judges this, and no figure has been read on the shipped design.

As a hand check of the rising rate at tt, M10 carries 21 times the current of the reference's
PMOS diode, 0.4707 uA at tt (the hb_iref datasheet, section "Operating point"), so 9.88 uA.
With M9 off, that current charges the load, both compensation capacitors, whose far ends sit on the low-impedance nodes X
and Y, and the 0.35 pF of wiring on OUT, so 100 pF + 4.13 pF + 2.76 pF + 0.35 pF = 107.2 pF.
The hand figure is 0.0921 V/us against 0.0883 V/us from the bench, 4 % lower. On the schematic
with 19 units the same check gave 0.0836 V/us against 0.0825 V/us, and a rerun by hand of the
step deck with M10's drain current saved showed that M10's current falls by about 2 % between
20 % and 80 % of the edge, because its source-drain voltage shrinks as OUT rises. The rest of
the gap on the extracted netlist has not been traced.

## Plots

Each plot is drawn by scripts/plot_nmccb.py from the waveform tables that the loop and step
benches write into their run folders, and its caption names the run. The dots mark each curve's
first 0 dB crossing, and the legend gives the crossing and the phase margin there. On the run
of commit b49c7fc, on the extracted netlist, they equal the gbw_mhz and pm_deg that the loop
bench printed at each corner and load, to the five digits the script prints.

![Loop gain at 100 pF at the five corners](hb_nmccb_loop_corners.svg)

![10 mV step at 100 pF at the five corners](hb_nmccb_step_corners.svg)

![Loop gain at tt with 1 pF to 100 pF](hb_nmccb_loop_loads.svg)

![10 mV step at tt with 1 pF to 100 pF](hb_nmccb_step_loads.svg)

The step plots show OUT and INP less their values just before the 10 mV step. The step bench
also writes the two 1 V edges into the same table (spec/step/CORNER_cload_LOAD/step.txt), and
the loop bench writes the follower's closed-loop response beside the loop gain
(closed_loop.txt). These tables are build output and are not committed.

## Layout

### Floorplan

cells/hb_nmccb.tcl draws the amplifier and its reference as one cell of 351 um by 155 um.
The MIM arrays stand at the left. CC1 and CC2 share one array of 3 by 5 units, whose bottom
plates are all on OUT. C3 has an array of 2 by 7 units below it and one of two units above it,
with their bottom plates on VDD. The MOS groups fill a column to the right, each in its own guard ring, with
hb_iref at the column's foot, the NMOS groups above it and the PMOS groups at the top. The input
pair and the first-stage mirror M3 and M4 are centred on the column's axis (x = 245 um). The
output devices M9 and M10 lie at the right of the column, next to the OUT port.

![Layout of hb_nmccb](hb_nmccb_layout.png)

The picture is generated: `make doc/hb_nmccb_layout.png` draws it with scripts/pictures.py from
build/gds/hb_nmccb.gds.

| Group | Devices | Primitive | Place (x, y in um) |
|---|---|---|---|
| C3 | 16 units of 15 um by 15 um | mimarray, 2 by 7, and 1 by 2 | 0 to 144, 0 to 38, and 0 to 40, 102 to 123 |
| CC1 and CC2 | 9 and 6 units of 15 um by 15 um | mimarray, 3 by 5, common centroid | 0 to 104, 41 to 97 |
| R1 | two segments of 20 um in series, with dummies | resistor, res_xhigh_po | 128 to 137, 44 to 70 |
| reference | hb_iref, signed off on its own | placed cell | 150 to 287, 0 to 26 |
| bias sinks | M7 (20 units), M5 (22 units) | transistor, W 2.5 um, L 2 um | 150 to 271, 35 to 42 |
| common gate | M8, over M7 | transistor | 194 to 199, 44 to 68 |
| buffer cascodes | M17, M18 | mirror with sources Y and YD, placed beside M8 | 201 to 217, 44 to 54 |
| input pair | M1, M2 | diffpair AB/BA with dummies | 230 to 260, 44 to 73 |
| output driver, VCG diode | M9, M15 | transistor | 263 to 294, 44 to 58 |
| buffer mirror | M11, M12 | mirror, common-centroid half units | 150 to 263, 84 to 98 |
| first-stage mirror | M3, M4 | mirror, half units | 162 to 328, 100 to 107 |
| stage 2 PMOS and M16 | M6, M16 | transistor | 150 to 337, 109 to 116 |
| buffer sources | M13, M14 (11 units each) | transistor | 150 to 339, 118 to 124 |
| output source | M10 (84 units) | four transistors of 22, 20, 20 and 22 | 150 to 351, 126 to 155 |

Every bias device is a whole number of the reference's unit (W 2.5 um, L 2 um for the NMOS and
W 1 um, L 8 um for the PMOS), drawn as fingers of one unit each. Where a schematic device has
fewer, wider fingers than a mirror primitive can centre (M11, M12, M17 and M18), it is drawn as
twice as many fingers of half the width. LVS merges parallel fingers by adding their widths, so
W 10 um times 12 matches the schematic's W 20 um times 6. M13 and M14 have an odd count of 11
units, so each is a row of its own without dummies.

The plate of each capacitor is chosen for its capacitance to the substrate. The bottom plate
(metal3) is the plate with the large capacitance to the substrate, about 12 aF/um2 and
41 aF/um at its edge by the kit's extraction rules, which is some 85 fF for the CC array's sheet
and 80 fF for C3's first array. On OUT that is under 0.1 % of the 100 pF load, and on VDD it is supply
decoupling. On X, Y or V1R it would add to the buffer nodes and move the inner zero
gmCG/(CC2 + Cx), the outer zero gmBU/(CC1 + Cy) and the damping zero. The top plates (metal4
over the capacitor) carry CC1 to Y, CC2 to X and C3 to V1R, and see the substrate only through
their lanes and spines beside the array.

### Wiring

Inside a group every net ends on a metal2 rail across the whole group. Between groups a net
runs as a vertical metal3 wire from a rail to the rail of the same net in another group, or on
metal4 across the column where no rail lines up. The CC array's top-plate spines face the
devices they feed. M7 is placed so that its X rail is level with the X spine under the array,
and the buffer mirror so that its Y rail is level with the Y spine above it, so each buffer node
meets its array in one straight metal4 wire. OUT leaves the array on its third bottom-plate band
and runs on metal4 through the gap between the pair and the buffer mirror to the vertical wire
that joins M9 to the four M10 rows. R1 stands over the right end of C3's V1R spine, and a
metal4 wire takes its V1 end to a metal3 wire that rises to the first-stage mirror's V1 rail.
A metal3 wire over R1 takes V1R up to the second C3 array, and a metal4 wire from each C3
array's bottom plates reaches the VDD wire beside VBP.

VBN and VBP leave hb_iref on metal3 at the column's left edge. VBP rises past the NMOS groups to
the PMOS rows with a VDD wire on each side the whole way, which also straps the VDD rails it
passes, and it crosses the OUT wire only at right angles. Inside each M10 row the gate rail
(VBP) runs beside the drain rail (OUT), because the transistor primitive stacks its gate and
drain rails together. VBN runs only past NMOS groups, where there is no OUT wire.

## Regenerating the figures

The figures must come from a sign-off run on a clean checkout of a commit, which the captions
and this page then name. From the project's root:

    make -j2 all
    signoff run signoff/hb_nmccb.toml
    python3 scripts/spec_table.py signoff/hb_nmccb.limits.toml build/signoff/hb_nmccb hb_nmccb
    python3 scripts/plot_nmccb.py --run "signoff run signoff/hb_nmccb.toml on commit $(git rev-parse --short HEAD)" build/signoff/hb_nmccb doc

The third command prints the specification table above. The fourth writes the four SVG files
into doc/ and prints the crossing and margin of every curve it draws. It fails with a message
and writes no plot when a table is missing, garbled or shorter than the plotted range.

## What sign-off does not simulate

- The resistor's temperature coefficient. ngspice applies none to res_xhigh_po, so the
  reference and every bias current are flat over temperature in sign-off. With the kit's
  coefficient applied to the extracted netlist (`studies/nmccb_tc.sh` on the run of commit
  b49c7fc), every binding row holds but the supply current, which reaches 36.7 uA at ff_hot
  against 30 uA. That miss stands in signoff/pending as a 'tool:' row. The worst other figures
  with the coefficient are 0.504 MHz of GBW (ss_cold), 56.5 degrees of margin (ff_hot) and
  23.8 % of overshoot (ff_cold). The hb_nmccb compensation study, sections "The resistor's
  temperature coefficient" and "Attempts", gives the method and the three attempts to close the
  supply row on the schematic.
- Wire resistance. The extracted netlist carries the wiring's capacitance and the drawn
  devices' diffusion, but no resistance of wires or vias.
- The crossings of the specification's ranges (the sf and fs processes, and supply and
  passives away from the locked corners) are not in sign-off. `studies/nmccb_crossings.sh`
  ran the supply bench, the shortest, there on the extracted netlists of the run of commit
  b49c7fc, and the supply holds at every crossing, 28.6 uA at worst (ff_hot at 3.0 V). With
  the coefficient three crossings exceed 30 uA (35.9 uA at ff_hot at 3.0 V, 31.4 uA at sf_hot
  and 31.3 uA at fs_hot), each a listed miss. The loop and step benches ran at the crossings on
  the schematic of commit 7b3689d only (the compensation study, section "Crossings").
- Mismatch enters the offset row only, as 40 samples at tt. Every other row is nominal. Two
  more seeds on the extracted netlist of commit b49c7fc give -4.32 mV and -4.78 mV at 3 sigma
  (seeds 4242 and 20261225, `signoff sim signoff/hb_nmccb.toml offset --corner tt --samples 40
  --seed SEED`), against -4.77 mV at sign-off's own seed. At seed 8675309 one sample's op lands
  on the spurious state of R1's resistor model and is refused, so that seed gives no figure (a
  listed miss, the compensation study, section "Crossings and seeds after extraction").
- Past its 20 % to 80 % rate, nothing judges the 1 V step. After the rising edge OUT rises past
  its input at 100 pF before it settles, and no figure of how far has been read on the shipped
  design.
