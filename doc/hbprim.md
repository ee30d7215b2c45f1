# hbprim layout primitives

hbprim is the Magic Tcl package that every huebridge-cells layout is drawn with. Each primitive takes its device and sizes as arguments, checks them in plain Tcl, and only then paints into the edit cell at the place given by `-at`. It returns a dict with the outline of everything it painted (`bbox`) and its pins, each pin a list of `{layer x0 y0 x1 y1}` boxes in microns, so that a block script can place the next part and route to it. Devices are drawn with plain layers on the 5 nm grid, and no kit cell is used.

## Using the package

A block script runs in a Magic session started with the kit's magicrc, for example `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc hb_example.tcl`. This one draws the mirror test cell's mirror and a PMOS pair beside it, labels their pins as ports and writes the GDS:

```tcl
# the checkout holds lib/hbprim
set root [file normalize ~/huebridge-cells]
lappend auto_path [file join $root lib]
package require hbprim

load hb_example -silent

# 1:4 NMOS mirror in its p ring, at the origin
set mirror [hbprim::mirror nfet_g5v0d10v5 -w 2 -l 6 -fingers 2 -ratio {1 4} -nets {IN OUT} -source VSS]

# PMOS pair 2 um to the right of the mirror's outline
lassign [dict get $mirror bbox] x0 y0 x1 y1
set pair [hbprim::diffpair pfet_g5v0d10v5 -w 6 -l 3 -pattern ABBA/BAAB -tail TAIL -body VDD \
    -at [list [expr {$x1 + 2}] $y0]]

# ports on the first box of each pin
foreach net {IN OUT VSS} {
    hbprim::port_label $net {*}[lindex [dict get $mirror pins $net] 0]
}
foreach net {INP INN DP DN TAIL VDD} {
    hbprim::port_label $net {*}[lindex [dict get $pair pins $net] 0]
}

save hb_example
gds write hb_example.gds
quit -noprompt
```

The mirror returns a `bbox` of 0 0 77.25 6.09 and the pair one of 78.92 -0.33 116.87 21.11, because the pair's n ring carries its nwell 0.33 um beyond the tap. The cell is clean in Magic's full DRC. scripts/layout.tcl draws the test cells in cells/ the same way, and each of them is a shorter example.

`-at` is the lower left corner of the guard ring's outer edge, or of where the ring would be with `-ring 0`. The outline can reach past it (the nwell of an n ring) or start inside it (without a ring, the outline begins at the source rail, 0.45 um above `-at`), so parts are spaced by their returned outlines, never by their arguments.

## Primitives

| Procedure | Arguments | What it draws |
|---|---|---|
| `mirror` | device, `-w`, `-l`, `-fingers`, `-ratio`, `-dummies`, `-nets`, `-source` or `-sources`, `-body`, `-pattern`, `-ring`, `-at` | units of an even finger count in common centroid on one diffusion strip, dummies at both ends tied to the source, the first group diode-connected, one met2 rail per output and one per source below |
| `diffpair` | device, `-w`, `-l`, `-fingers`, `-pattern`, `-dummies`, `-gates`, `-drains`, `-tail`, `-body`, `-ring`, `-at` | two rows in two-dimensional common centroid with a shared tail, symmetric under a half turn with A and B exchanged, and dummies at the row ends |
| `transistor` | device, `-w`, `-l`, `-fingers`, `-dummies`, `-nets`, `-body`, `-ring`, `-at` | one device with dummies, its source rail below and its gate and drain rails above |
| `mimarray` | `-w`, `-l`, `-map`, `-nets`, `-bottom`, `-dummy`, `-at` | cap_mim_m3_1 units on one metal3 bottom-plate sheet, each group's top plates joined in metal4 with the same wiring per unit, and a ring of dummies tied to the bottom plate |
| `resistor` | device, `-w`, `-l`, `-segments`, `-dummies`, `-nets`, `-body`, `-ring`, `-at` | straight res_xhigh_po segments side by side in series, dummies at both sides tied to the body, in a p ring (see Resistor strings below) |
| `guardring` | type `p` or `n`, box `{x0 y0 x1 y1}`, `-width` | a closed tap frame around the box, contacted along every side and strapped in li and met1, with the nwell for an n ring |
| `route` | metal `m1` to `m4`, two pin boxes, `-width`, `-along` | a straight wire between two pin boxes that face each other across x or y, with a via stack at each end down or up to the box's metal |
| `corner` | point `{x y}`, two metals `m1` to `m4` | a landing pad on both metals and on every metal between, with the vias between each pair, where two routes meet |

The patterns are written as follows.

| Pattern | Format | Example |
|---|---|---|
| mirror `-pattern` | one letter per drawn unit from left to right, A for the first ratio entry, B for the second and so on | BBABB for `-ratio {1 4}` |
| mirror `-pattern` in halves | twice as many letters, one per half unit, when `-fingers` is a multiple of 4 | ABBA for `-ratio {1 1} -fingers 4` |
| diffpair `-pattern` | two rows of A and B joined by a slash, the lower row first | ABBA/BAAB |
| mimarray `-map` | a list of rows of group names, row 0 at the top | `{D D D} {D A D} {D D D}` |

The devices are nfet_g5v0d10v5 and pfet_g5v0d10v5, with L of at least 0.5 um and W of at least 0.42 um. The MOS primitives put their devices in a guard ring of the device's type (`-ring 1`, the default), and the ring is the pin of the body net. The body defaults to VSS for an nfet and VDD for a pfet. A p device always gets an nwell 0.33 um around its diffusion (diff/tap.17). With `-ring 0` such a part must be placed inside the caller's own n ring, because a lone nwell fails nwell.4 and LU.3.

The mirror's ring is strapped to a source rail only when `-body` is that source net, and every device in `mirror_devices` has the body as its fourth terminal, so a mirror on its own source NX (a degenerated or cascoded mirror) keeps NX apart from the substrate or the well. The test cell hb_prim_pmirror holds such a mirror in sign-off's LVS. A body that is one of the mirror's nets is refused, and so is a transistor body that is its drain or gate.

`-sources` gives each ratio entry a source net of its own, in place of `-source` for all of them. The current reference's mirror is an example, where the output unit of the beta multiplier sits on the resistor's top RS while the diode and the copy sit on VSS:

```tcl
hbprim::mirror nfet_g5v0d10v5 -w 2.5 -l 2 -fingers 4 -ratio {1 8 1} -nets {VBN VBP IOUT} \
    -sources {VSS RS VSS} -body VSS -dummies 1
```

Two neighbouring units of different sources cannot share their source region, so the row breaks its diffusion between them, 0.3 um apart (diff/tap.15a), and the rest of the row moves along by that gap and one region. Each source net gets its own rail below the row, the first entry's nearest. The dummies at each end take the source of the unit beside them, so in this example they are tied to RS, gate included. A break is written in the returned `columns` as a pair of nets, such as `{RS VSS}`, the left piece first. Note that the units beside a break see a diffusion edge 0.29 um from their outer gate, where the others see a shared region, so stress along the diffusion can differ between them.

The mirror places its units in a symmetric order, which exists when at most one group has an odd unit count (BBABB for `{1 4}`, BAB for `{1 2}`). Otherwise, when `-fingers` is a multiple of 4, each unit is split into two halves of half the fingers, so a `{1 1}` mirror of four-finger units is drawn as ABBA in two-finger halves. Any other ratio is refused, because in one row a group of n units out of N can be centred only when n (N - 1) is even. A `-pattern` need not be symmetric (ABBCAAB is accepted for `{3 3 1}`), but every group's centroid must lie at the centre of the row. The returned `order` lists the group of every drawn unit from left to right, and `unit` gives the fingers per drawn unit. The pattern check compares the first moment only, so only the automatic orders are also symmetric.

A route returns its wire as a pin box, so the next route can start from it. Each end stops half a landing pad inside the near edge of its box (or at the box's centre when the box is thinner), and `-along` places the wire across its direction, by default at the middle of the range where the boxes face each other. Every metal in a via stack gets a square pad of 0.32 um on met1, 0.37 um on met2 and 0.5 um on met3 and met4, which holds the vias on both sides and meets the least area of met3 and met4, and the wire may not be narrower than the pad of its own metal. A route does not look at what it crosses, so a block script must keep other metal of the route's layer out of its path and keep its via stacks off rails of other nets. For example, `hbprim::route m3 [lindex [dict get $a pins VBN] 0] [lindex [dict get $b pins VBN] 0] -along 10` drops a met3 wire at x = 10 um from one met2 rail onto another, with a via2 on each.

A route is straight, so two routes on different metals are joined at a right angle by a corner. `hbprim::corner {x y} m3 m4` paints the same via stack that a route paints at its end, but with a pad on both metals, and returns a dict of the pad on each of the two metals as a pin box. The metals can be given in either order. A route that ends on such a pad stops at its centre, because the pad is exactly a landing pad wide, so the two wires meet over the vias. The box at the wire's other end must face the whole pad for the wire to lie on the point. hb_nmccb turns the V1 wire from R1 this way:

```tcl
set corner [hbprim::corner [list 222 [middle $r1_v1]] m3 m4]
hbprim::route m4 $r1_v1 [dict get $corner m4]
hbprim::route m3 [dict get $corner m3] [pin $load V1 m2]
```

A mimarray unit must be at least 1.0 um a side (capm.1), the map must be rectangular, every group must be common centroid about the array's centre, and the dummies, when given, must form exactly the outer ring. At most two groups can be routed with equal wiring. A map whose groups get unequal lanes per unit is refused, because every lane has the same length and every unit the same stub, so the lanes per unit set each group's wiring per unit. A single A unit inside a ring of eight B units is refused for that reason.

Every layout rule the primitives use (contact, via and enclosure sizes, finger and rail pitches, ring and MIM dimensions) is held in one dictionary, `hbprim::rules`, read with `hbprim::rule NAME`. Each MOS primitive merges it with its device's entries and its own options, as the kit's device generators merge their defaults. Each primitive has a `_devices` procedure that takes the same arguments and returns the SPICE lines of what it draws, dummies included (the resistor string's excepted, as explained below). The netlist of a test cell is typed out from these (`tclsh scripts/netlist.tcl CELL OUTPUT`) and committed beside the cell's script, and sign-off compares the committed netlist with the one built from source.

An argument outside the kit's rules or the primitive's sense stops with a Tcl error that starts with `hbprim:` and names the value, and nothing is drawn. For example:

```
% hbprim::mirror nfet_g5v0d10v5 -l 0.495
hbprim: L of 0.495 um is under the nfet_g5v0d10v5 minimum of 0.5 um
```

## Resistor strings

`hbprim::resistor res_xhigh_po` draws a string of straight poly resistor segments side by side and joins them in series with met1 straps at alternating ends. Each segment is one uhrpoly rectangle between two xpc contact heads of 2.16 um, which hold the kit's 2 um contact slots. Magic reports the model's L as the body length plus 0.16 um, so the body is drawn 0.16 um shorter than `-l` and every segment extracts to exactly the L and W asked for. Segments are never bent, because sign-off's LVS lets a bent resistor that no PCell drew be up to 2 w longer for each bend, and the value would then no longer follow L.

| Argument | Default | Meaning |
|---|---|---|
| `-w` | 1.41 | segment width in um, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 |
| `-l` | 20 | segment length L in um, at least 0.51 and on the grid |
| `-segments` | 6 | segments in series |
| `-dummies` | 1 | dummy segments at each side, both ends on the body |
| `-nets` | `{P M}` | the string's two ends |
| `-body` | VSS | the resistors' substrate terminal, and the net of the ring and the dummies |
| `-ring` | 1 | a closed p tap ring around the string, 0.48 um from the heads (poly.9) |
| `-at` | `{0 0}` | the ring's outer lower-left corner, or the drawing's with `-ring 0` |

The first segment's bottom head is P. The joints alternate between the top and the bottom ends, so M is at the bottom for an even segment count and at the top for an odd one. The joints are named after P with the segment number (`P_1` to `P_5` for six segments), and a joint name that equals M or the body is refused. The returned dict holds `bbox`, `pins` with the keys P, M and the body in that order, and `nets`, the segment nets from P through the joints to M. Every pin box is a met1 box on the 5 nm grid, and with a ring the body's first boxes are the ring's.

Heads of one net at one end share a met1 bar. This makes the joints, ties the dummies together, and also takes an end that is the body net itself, as in the hb_iref reference, whose string runs from RS down to VSS:

```tcl
set string [hbprim::resistor res_xhigh_po -nets {RS VSS} -body VSS]
dict get $string nets
# RS RS_1 RS_2 RS_3 RS_4 RS_5 VSS
hbprim::resistor_devices res_xhigh_po -nets {RS VSS} -body VSS
# XR1 RS_1 RS VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
# ...
# XR6 VSS RS_5 VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
```

With `-ring 1` the bars of the body net run on to the ring's met1, so the dummies and an end on the body are tied inside the primitive. With `-ring 0` nothing is tied. The body's pins are then the dummies' bars, which the caller must join to its own ring, and the caller keeps tap and diffusion 0.48 um from the heads. Without a ring and without dummies the body has no pin.

`resistor_devices` writes one line per segment in the form of the xschem netlist of hb_iref, the far end first. The dummies are left out, as in that schematic. LVS of hb_prim_res matched with them listed (8 devices) and without (6 devices), because sign-off drops shorted dummies, and a dummy is shorted only while its ends reach the body. The least L is 0.51 um rather than the 0.5 um of the kit's generator, because a 0.35 um wide segment of L 0.5 um has a body of 0.34 um, which Magic refuses as narrower than the uhrpoly width of 0.35 um.

As a hand check, the model that signoff simulates (libs.tech/combined) gives a body of rs (L - 0.0592) / (W - 0.056) with rs 2000 ohm/sq at tt, and a head of 188.2 / (W - 0.056 + 1.41) ohm at each end. A 20 um segment of W 1.41 um is then 29455 + 2 x 68 = 29.59 kOhm, and the string of six 177.5 kOhm. An ngspice op at tt with 1 V from P to M, VSS at 0 V and the corner header of studies/corners.sh gave 177.49 kOhm for cells/hb_prim_res.spice on commit c5e1069. The netlist that `signoff extract signoff/hb_prims.toml hb_prim_res` wrote has eight devices (the six of the string and the two dummies), all with l=20 and the same model, and was not simulated on its own here. An earlier figure of 171.6 kOhm came from the model files in libs.tech/ngspice, whose contact term differs, and is not what sign-off simulates.

## Placed cells

A block can hold a cell built before it as an instance, so that a signed-off block keeps its own layout inside the larger one. `hbprim::place CELL -at {x y} -from FOLDER` places the cell with its origin at `-at` through Magic's `getcell` and returns a dict like a primitive's.

| Key | Contents |
|---|---|
| `bbox` | the outline of the placed instance in microns, read from Magic's box after `getcell` |
| `pins` | one entry per port name, a list of `{layer x0 y0 x1 y1}` boxes moved by `-at` |

The ports are read from CELL.mag in the `-from` folder, which defaults to the current folder (build/mag when scripts/layout.tcl runs). A placed cell's ports are its port labels. Each must be an rlabel on metal1 to metal4 with a box of some area, and it is returned on the route layer of that metal (`m1` to `m4`), so a route can start from it. Labels without a port are left out. A cell view with a font label, a port on another layer or of no area, no ports at all, or coordinates not in 5 nm units (`magscale 1 2`) is refused. Note that Magic writes the magscale line only when some coordinate of the cell is off the 10 nm grid. A cell drawn wholly on 10 nm is saved in 10 nm units without it and cannot be placed.

hb_nmccb places hb_iref this way, with its origin at x = 149.87 um and y = 0, and routes VBN and VBP from the reference's met2 rails. The placed cell must have been built first, so the Makefile makes build/gds/hb_nmccb.gds depend on build/gds/hb_iref.gds, whose layout run leaves hb_iref.mag in build/mag.

## Test cells

Each test cell is drawn by a short script in cells/ and held by signoff/hb_prims.toml.

| Cell | Contents | Ports | Area |
|---|---|---|---|
| hb_prim_mirror | 1:4 NMOS mirror, units of two fingers of W 2 um and L 6 um (24 um2 a unit), one dummy at each end, p ring | IN OUT VSS | 509.59 um2 |
| hb_prim_pair | PMOS pair ABBA over BAAB, two fingers of W 6 um and L 3 um a unit, dummies, n ring | INP INN DP DN TAIL VDD | 813.65 um2 |
| hb_prim_mim | 4 x 4 cap_mim_m3_1 array of 10 x 10 um units, TA 4 and TB 12 in common centroid, 20 dummies around it | TA TB BOT | 6537.3 um2 |
| hb_prim_ring | an NMOS in a p ring and a PMOS in an n ring | ND NG NS VSS PD PG PS VDD | 111.54 um2 |
| hb_prim_pmirror | 1:2 PMOS mirror on source NX, units of two fingers of W 2 um and L 1 um, one dummy at each end, n ring on VDD | IN OUT NX VDD | 86.06 um2 |
| hb_prim_res | six res_xhigh_po segments of W 1.41 um and L 20 um in series, one dummy at each side, p ring on VSS | P M VSS | 437.66 um2 |

The testbenches are xschem schematics in bench/, around symbols in xschem/ that call the cells by name.

| Bench | Set-up | Prints |
|---|---|---|
| mirror | 10 uA forced into IN, OUT held at v(IN) by a VCVS and read through a 0 V source | ratio_err_pct = (I_OUT / 4 I_IN - 1) x 100 |
| mim | BOT driven by an AC source, TA and TB held at AC ground through 0 V sources, currents read at 1 MHz | ratio_err_pct = (C_TB / 3 C_TA - 1) x 100 |
| pair | 10 uA tail, 100 kOhm loads, INP at half the supply and INN driven by a high-gain loop until DP equals DN | vos_mv = (v(INN) - v(INP)) x 1000 |

The mirror's L of 6 um is chosen for matching (see the hand checks below). At 10 uA the input unit is in strong inversion, with a gm/ID of 3.3 /V and a VGS of 1.38 V at tt. Op runs of the schematic bench decks at the five corners on commit e47b426 put VGS between 1.33 V and 1.44 V (1.39 V at ss_cold), so a current source feeding IN from the 3.0 V supply keeps more than 1.5 V. An output finger stays in saturation above its VDSAT, which is 0.35 V to 0.57 V over the same corners. Only capacitance from a top plate to BOT carries current into the 0 V sources of the mim bench, so the figure counts the top-plate wiring over the bottom plate and leaves out capacitance to the substrate and between TA and TB.

## The hb_iref layout

hb_iref, the beta-multiplier reference of xschem/hb_iref.sch, is the first block drawn with the package (cells/hb_iref.tcl). The NMOS mirror lies along the bottom, the PMOS mirror above it, the five start-up devices in a row over the PMOS mirror, and the resistor string at the right. Each part has its own guard ring.

| Part | Drawn with | Place of the ring's lower-left corner |
|---|---|---|
| M1, M2, M5 | `mirror` nfet, W 2.5 um, L 2 um, four fingers, `-ratio {1 8 1}`, `-sources {VSS RS VSS}`, one dummy at each end | 0, 0 |
| M3, M4, M10 | `mirror` pfet, W 1 um, L 8 um, four fingers, `-ratio {1 1 1}` on VDD, one dummy at each end | 0, 10 |
| M9, M11 | `transistor`, one finger of W 0.42 um and L 20 um each, no dummies | 22.88, 20.61 and 46.44, 18.5 |
| M6, M7, M8 | `transistor`, one finger each, no dummies | a row from 70, 18.5 (M6 0.6 um higher) |
| R1 to R6 | `resistor` res_xhigh_po, six segments of W 1.41 um and L 20 um, one dummy at each side | 121, 0 |

The NMOS row is drawn in the split-in-halves order BBBBACBBBB BBBBCABBBB (A for M1, B for M2, C for M5) and breaks its diffusion at the four places where M2 meets M1 or M5. Its dummies sit beside M2 units, so they are tied to RS. The rails of the parts are joined by straight `route` wires. A met3 wire drops from each start-up rail onto the PMOS mirror's rail of the same net, and from the start-up VSS rails and the rings of M6 and M9 onto the NMOS mirror's VSS rail. M6 is placed one rail pitch higher than M7 and M8, so its KICK gate rail lines up with their KICK drain rails and met2 bridges join them. M9 and M11 stand left of M6, and M9 is raised by 2.11 um so that its TAIL source rail lines up with M11's gate rail for a met2 bridge. M11 is a diode, which `transistor` refuses, so it is drawn with a gate rail of its own (GATE11) and a short met3 wire inside the device ties that rail to the TAIL drain rail. Both long devices keep 1.5 um from their neighbours, because Magic merges the HVI of rings less than 1.06 um apart and then widens narrow pieces to 0.84 um. With M11 0.94 um from M6, that left the HVI of M11's ring 0.695 um from the HVI of its diffusion, against the 0.7 um of rule hvi.2a. RS and VSS run in met2 from the NMOS mirror's rails along the foot of the cell to the string's top head and its ring. VBN, VBP and IOUT are labelled on the NMOS mirror's rails, which reach the cell's left edge, VSS on the NMOS mirror's VSS rail and VDD on the PMOS mirror's.

`signoff run signoff/hb_nmccb.toml --only drc,lvs,pex` on commit b49c7fc passed drc (the kit's KLayout deck and Magic's full rules) and pex, and matched 17 devices and 5 ports in LVS, with an area of 3604.5 um2 and 319.8 fF of extracted wiring. `make guardcheck` found all 61 gates guarded.

## Sign-off results

These figures come from `.ci/run` (which calls `make signoff`) on a fresh clone of commit 704f87f with an empty HOME, which ended in SIGNOFF PASS. The mirror and mim figures are the same as those of the run on commit e47b426 that set the mirror's size. The mirror is extracted with wire resistance (`parasitics = "rc"`), the others with capacitance only.

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| mirror_ratio (%) | -0.0026 | -0.0021 | -0.0031 | -0.0032 | -0.0022 | -1 to 1 |
| mim_ratio (%) | 0.0033 | 0.0029 | 0.0029 | 0.0038 | 0.0038 | -1 to 1 |

The two stretch rows are read from 40 fixed-seed Monte Carlo samples at tt on the extracted netlists.

| Row | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit |
|---|---|---|---|---|---|
| pair_offset_3sigma (mV) | -0.15 | 1.26 | -3.94 | 3.64 | -6 to 6 |
| mirror_match_3sigma (%) | -0.077 | 0.645 | -2.01 | 1.86 | -3 to 3 |

Extracted wiring is 36.0 fF and 355 resistors on the mirror, 189.5 fF on the pair, 231.7 fF on the array, 18.5 fF on the ring cell and 22.3 fF on the PMOS mirror. The guard-ring check found 12, 20, 8 and 8 gates in the mirror, pair, ring and PMOS mirror cells, all guarded, and no MOS in the array. hb_prim_pmirror has no bench. Sign-off holds it in DRC and LVS, where its extracted devices have NX as their source and VDD as their body. With the planted fault guard_removed, it reported all 12 gates of the mirror as unguarded.

hb_prim_res was added later. `make signoff` on commit 8049d97 ended in SIGNOFF PASS with it, clean in both DRC decks, matched in LVS with 6 devices, and with 8.41 fF of extracted wiring and the area in the table above. It has no bench. The guard-ring check reports it as having no MOS gates and passes it without looking at its ring.

## Hand checks

The kit gives pfet_g5v0d10v5 a threshold mismatch of 12 mV um over the root of the gate area of each device. One 6 x 3 um finger then has 2.83 mV, eight fingers a side give 1.0 mV, and the pair's offset sigma is 1.41 mV. The Monte Carlo sigma of 1.26 mV lies within the spread expected of 40 samples (about 11 % of sigma).

The cap_mim_m3_1 model has an area term of 2 fF/um2 with a width bias of 0.15 um and no perimeter term, so a 10 x 10 um unit is 2 x 10.15^2 = 206.0 fF and the unit ratio is exactly 3 at every corner. The extracted netlist of the same run has 25.74 fF of top-plate wiring to BOT on TA and 77.30 fF on TB (6.43 and 6.44 fF a unit). With these, C_TA is 849.92 fF and C_TB is 2549.84 fF, an error of +0.0033 %, which equals the bench's figure at tt.

For nfet_g5v0d10v5 the kit applies mismatch as a threshold shift alone. In the device's subcircuit of the continuous FET models, delvto carries the term `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)`, so every instance draws its own unit Gaussian. The matching constant is set to 8.2e-3 (V um) in the global parameters of the continuous models, noted there as 11.6 / sqrt(2) from data, and their heading gives the mismatch between two devices as the constant times sqrt(2 / area), so 8.2 mV um belongs to one device. The oxide term that would give a beta mismatch (`deltox` with `sw_mm_tox_hv`) is written for this device but commented out, as is `mulu0`, so neither the kit nor our Monte Carlo has a beta mismatch for it.

The mirror's ratio error is then gm/ID times the difference between the mean thresholds of the input unit and the four output units. One 2 x 6 um finger has 8.2 / sqrt(12) = 2.37 mV, so the input unit (24 um2) has 1.67 mV, the output group (96 um2) 0.84 mV, and their difference 1.87 mV. We took gm/ID from an op run at tt of the bench deck that `signoff sim signoff/hb_prims.toml mirror --schematic --samples 0` writes, with mismatch off and a print added of the gm and id of XM6 and XM7 (the input unit). On commit e47b426 it gives 32.9 uS at 10.0 uA, or 3.29 /V. The expected sigma of the ratio error is 3.29 x 1.87 mV = 0.615 %.

| Run on commit e47b426 | Sigma of the ratio error | Against the estimate |
|---|---|---|
| Pelgrom estimate | 0.615 % | |
| `make signoff`, 40 samples, extracted | 0.645 % | +5 % |
| `signoff sim ... --schematic --samples 40` | 0.707 % | +15 % |
| `signoff sim ... --schematic --samples 300` | 0.630 % | +2 % |

The schematic and the extracted netlist number their devices differently, so the same 40 seeds give them different draws. All three lie within the spread expected of their sample counts, so an error of a factor of 2 in the matching constant or in gm/ID would stand out.

A designer can size a mirror of this library with the same rule. The sigma of the ratio error is gm/ID x 8.2 mV um x sqrt(1/A_in + 1/A_out), where A_in and A_out are the total gate areas of the input and output groups in um2. For a 1:4 mirror this is gm/ID x 8.2 mV um x sqrt(1.25 / A_in). At a fixed gm/ID the sigma falls as the root of the area, so four times the area halves it. At a fixed current in strong inversion, gm/ID itself falls as L grows and rises with W, and the sigma then goes nearly as 1/L whatever the width. W sets the overdrive and so the headroom. The table shows units of two fingers of W 2 um at 10 uA, from the two schematic runs above with only `-l` changed in cells/hb_prim_mirror.tcl and the netlist typed out again.

| L (um) | Input unit (um2) | VGS at tt (V) | gm/ID (1/V) | Estimated sigma (%) | Monte Carlo sigma, 40 samples (%) |
|---|---|---|---|---|---|
| 1 | 4 | 1.002 | 8.83 | 4.05 | 4.55 |
| 2 | 8 | 1.108 | 5.90 | 1.91 | 2.17 |
| 4 | 16 | 1.263 | 4.07 | 0.93 | 1.07 |
| 6 | 24 | 1.377 | 3.29 | 0.62 | 0.71 |
| 8 | 32 | 1.473 | 2.83 | 0.46 | 0.53 |

The 40-sample column runs 12 % to 16 % above the estimate at every L. The seeds, and so the draws, are the same at every size, so this is one sampling error seen five times rather than a trend with L. These figures hold only the threshold term. Silicon also has a beta mismatch, which the kit does not model for this device and whose share grows as gm/ID falls, so a mirror matched by a long L should keep some margin.

## Guard-ring check

`check/guardring.py` reads a built GDS with KLayout's Python module and finds every MOS gate (poly over diffusion). A gate with no area in nwell is an nfet and must lie inside the hole of a closed p tap ring in the substrate. A gate wholly in nwell is a pfet and must lie inside a closed n tap ring in that nwell. A gate with only part of its area in nwell is a broken device, so it is reported as a well-edge gate whatever ring surrounds it. Any break in the tap opens a ring, even a single 5 nm grid step, and p tap drawn on nwell is not part of a substrate ring. Each unguarded gate is printed with its type, the cell whose poly covers most of the gate and its centre, in order of x and then y, and the check exits 1. It exits 2 when a file is missing, cannot be read or contains deep nwell, and the other files are still checked and reported. `make guardcheck` runs it on every built layout, and the planted fault guard_removed (the mirror drawn with `-ring 0`) must make it fail.

The check asks for a closed ring of the right tap, and no more. It passes a gate that shares one ring with other groups, it does not look for contacts or metal on the ring, and it counts a varactor as a pfet. A layout with deep nwell is refused rather than judged, because the check does not know the rings of an isolated pwell.
