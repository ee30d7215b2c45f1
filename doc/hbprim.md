# hbprim layout primitives

hbprim is the Magic Tcl package that every huebridge-cells layout is drawn with. Each primitive takes its device and sizes as arguments, checks them in plain Tcl, and only then paints into the edit cell at the place given by `-at`. It returns a dict with the bounding box and the pins, each pin a list of `{layer x0 y0 x1 y1}` boxes in microns, so that a block script can route to them. Devices are drawn with plain layers on the 5 nm grid, and no kit cell is used.

The package is loaded from a Magic session started with the kit's magicrc:

```tcl
lappend auto_path [file join $root lib]
package require hbprim

set mirror [hbprim::mirror nfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -ratio {1 4} -dummies 1 -nets {IN OUT} -source VSS]
hbprim::port_label OUT {*}[lindex [dict get $mirror pins OUT] 0]
```

## Primitives

| Procedure | Arguments | What it draws |
|---|---|---|
| `mirror` | device, `-w`, `-l`, `-fingers`, `-ratio`, `-dummies`, `-nets`, `-source`, `-pattern`, `-ring` | units of an even finger count interdigitated in common centroid on one diffusion strip, dummies at both ends tied to the source, the first group diode-connected, one met2 rail per output and a source rail below |
| `diffpair` | device, `-w`, `-l`, `-fingers`, `-pattern`, `-dummies`, `-gates`, `-drains`, `-tail`, `-body`, `-ring` | two rows in two-dimensional common centroid (for example ABBA over BAAB) with a shared tail, symmetric under a half turn with A and B exchanged, and dummies at the row ends |
| `transistor` | device, `-w`, `-l`, `-fingers`, `-dummies`, `-nets`, `-body`, `-ring` | one device with dummies, its source rail below and its gate and drain rails above |
| `mimarray` | `-w`, `-l`, `-map`, `-nets`, `-bottom`, `-dummy` | cap_mim_m3_1 units on one metal3 bottom-plate sheet, each group's top plates joined in metal4 with the same wiring per unit, and a ring of dummies tied to the bottom plate |
| `guardring` | type `p` or `n`, box, `-width` | a closed tap frame around the box, contacted along every side and strapped in li and met1, with the nwell for an n ring |

The MOS primitives put their devices in a guard ring of the device's type (`-ring 1`, the default), and the ring is the pin of the body net. The devices are nfet_g5v0d10v5 and pfet_g5v0d10v5, with L of at least 0.5 um and W of at least 0.42 um. A mimarray unit must be at least 1.0 um a side (capm.1), the map must be rectangular, every group must be common-centroid about the array's centre, and the dummies, when given, must form exactly the outer ring. At most two groups can be routed with equal wiring.

Each primitive has a `_devices` procedure that takes the same arguments and returns the SPICE lines of what it draws, dummies included. The netlist of a test cell is typed out from these (`tclsh scripts/netlist.tcl CELL OUTPUT`) and committed beside the cell's script, and sign-off compares the committed netlist with the one built from source.

An argument outside the kit's rules or the primitive's sense stops with a Tcl error that starts with `hbprim:` and names the value, and nothing is drawn. For example:

```
% hbprim::mirror nfet_g5v0d10v5 -l 0.495
hbprim: L of 0.495 um is under the nfet_g5v0d10v5 minimum of 0.5 um
```

## Test cells

Each test cell is drawn by a short script in cells/ and held by signoff/hb_prims.toml.

| Cell | Contents | Ports | Area |
|---|---|---|---|
| hb_prim_mirror | 1:4 NMOS mirror, units of two fingers of W 2 um and L 1 um, one dummy at each end, p ring | IN OUT VSS | 116.59 um2 |
| hb_prim_pair | PMOS pair ABBA over BAAB, two fingers of W 6 um and L 3 um a unit, dummies, n ring | INP INN DP DN TAIL VDD | 813.65 um2 |
| hb_prim_mim | 4 x 4 cap_mim_m3_1 array of 10 x 10 um units, TA 4 and TB 12 in common centroid, 20 dummies around it | TA TB BOT | 6537.3 um2 |
| hb_prim_ring | an NMOS in a p ring and a PMOS in an n ring | ND NG NS VSS PD PG PS VDD | 111.54 um2 |

The testbenches are xschem schematics in bench/, around symbols in xschem/ that call the cells by name.

| Bench | Set-up | Prints |
|---|---|---|
| mirror | 10 uA forced into IN, OUT held at v(IN) by a VCVS and read through a 0 V source | ratio_err_pct = (I_OUT / 4 I_IN - 1) x 100 |
| mim | BOT driven by an AC source, TA and TB held at AC ground through 0 V sources, currents read at 1 MHz | ratio_err_pct = (C_TB / 3 C_TA - 1) x 100 |
| pair | 10 uA tail, 100 kOhm loads, INP at half the supply and INN driven by a high-gain loop until DP equals DN | vos_mv = (v(INN) - v(INP)) x 1000 |

At 10 uA the two input units of the mirror sit at a VGS of about 1.0 V at tt, in moderate inversion like the block's current sinks. Only capacitance from a top plate to BOT carries current into the 0 V sources of the mim bench, so the figure counts the top-plate wiring over the bottom plate and leaves out capacitance to the substrate and between TA and TB.

## Sign-off results

These figures come from `.ci/run` (which calls `make signoff`) on a fresh clone of commit fa2b0d2, which ended in SIGNOFF PASS. The mirror is extracted with wire resistance (`parasitics = "rc"`), the others with capacitance only.

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| mirror_ratio (%) | 0.053 | 0.041 | 0.064 | 0.066 | 0.042 | -1 to 1 |
| mim_ratio (%) | 0.0033 | 0.0029 | 0.0029 | 0.0038 | 0.0038 | -1 to 1 |

The pair's offset over 40 fixed-seed Monte Carlo samples at tt has a mean of -0.15 mV and a sigma of 1.26 mV, so the mean and 3 sigma span -3.94 mV to 3.64 mV against the stretch limit of 6 mV. Extracted wiring is 10.9 fF on the mirror, 189.5 fF on the pair, 231.7 fF on the array and 18.5 fF on the ring cell. The guard-ring check found 12, 20 and 8 gates in the mirror, pair and ring cells, all guarded, and no MOS in the array.

## Hand checks

The kit gives pfet_g5v0d10v5 a threshold mismatch of 12 mV um over the root of the gate area of each device. One 6 x 3 um finger then has 2.83 mV, eight fingers a side give 1.0 mV, and the pair's offset sigma is 1.41 mV. The Monte Carlo sigma of 1.26 mV lies within the spread expected of 40 samples (about 11 % of sigma).

The cap_mim_m3_1 model has an area term of 2 fF/um2 with a width bias of 0.15 um and no perimeter term, so a 10 x 10 um unit is 2 x 10.15^2 = 206.0 fF and the unit ratio is exactly 3 at every corner. The extracted netlist of the same run has 25.74 fF of top-plate wiring to BOT on TA and 77.30 fF on TB (6.43 and 6.44 fF a unit). With these, C_TA is 849.92 fF and C_TB is 2549.84 fF, an error of +0.0033 %, which equals the bench's figure at tt.

The mirror figure was compared with a second deck in which OUT is held by a plain voltage source at the bench's v(IN), on the schematic netlist with the kit's mismatch switched on. The two agreed to 1e-5 % at three seeds (0.253 %, -6.532 % and -11.646 %). These runs were made on the schematic netlist before the commit above, with the same mirror arguments.

## Guard-ring check

`check/guardring.py` reads a built GDS with KLayout's Python module and finds every MOS gate (poly over diffusion). An nfet must lie inside the hole of a closed p tap ring in the substrate and a pfet inside a closed n tap ring in its own nwell. Each unguarded gate is printed with its type, the cell that holds its poly and its centre, and the check exits 1. It exits 2 when a file is missing or cannot be read. `make guardcheck` runs it on every built layout, and the planted fault guard_removed (the mirror drawn with `-ring 0`) must make it fail.

The check asks for a closed ring of the right tap, and no more. It passes a gate that shares one ring with other groups, it does not look for contacts or metal on the ring, it does not handle deep nwell, and it counts a varactor as a pfet.
