# hb_iref: beta-multiplier current reference with its start-up, drawn from xschem/hb_iref.sch
#
# The NMOS mirror lies along the bottom with the PMOS mirror above it, the start-up devices
# sit in a row over the PMOS mirror and the resistor string stands at the right. Every net
# between them is a vertical met3 wire dropped from a rail onto the rail of the same net below,
# or a met2 wire that carries a rail on across a gap to a pin in line with it. VBN, VBP and
# IOUT leave at the left edge on the NMOS mirror's rails.
set ports "VDD VSS VBN VBP IOUT"

set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

proc layout {} {
    set nfet $::nfet
    set pfet $::pfet

    # mirrors
    set nmos [hbprim::mirror $nfet -w 2.5 -l 2 -fingers 4 -ratio {1 8 1} -nets {VBN VBP IOUT} \
        -sources {VSS RS VSS} -body VSS -dummies 1 -at {0 0}]
    set pmos [hbprim::mirror $pfet -w 1 -l 8 -fingers 4 -ratio {1 1 1} -nets {VBP VBN SENSE} \
        -source VDD -body VDD -dummies 1 -at {0 10}]

    # Start-up row. M6 sits one rail pitch higher, so its KICK gate rail lines up
    # with the KICK drain rails of M7 and M8. M9 and M11 stand left of M6, and M9 is
    # raised so that its TAIL source rail lines up with M11's gate rail. Both keep 1.5 um
    # from their neighbours. Magic merges the HVI of rings less than 1.06 um apart before it
    # widens narrow pieces to 0.84 um, and with M11 0.94 um from M6 the HVI of M11's ring grew
    # to 0.695 um from that of its diffusion, an hvi.2a error.
    set base 18.5
    set m9 [hbprim::transistor $nfet -w 0.42 -l 20 -fingers 1 -dummies 0 -nets {SENSE VBP TAIL} \
        -body VSS -at [list 22.88 [expr {$base + 2.11}]]]
    set m11 [hbprim::transistor $nfet -w 0.42 -l 20 -fingers 1 -dummies 0 -nets {TAIL GATE11 VSS} \
        -body VSS -at [list 46.44 $base]]
    set m6 [hbprim::transistor $nfet -w 1 -l 1 -fingers 1 -dummies 0 -nets {VDD KICK VBN} \
        -body VSS -at [list 70 [expr {$base + [hbprim::rule rail_pitch]}]]]
    set m7 [hbprim::transistor $pfet -w 1 -l 2 -fingers 1 -dummies 0 -nets {KICK SENSE VDD} \
        -body VDD -at [list 75.06 $base]]
    set m8 [hbprim::transistor $nfet -w 1 -l 2 -fingers 1 -dummies 0 -nets {KICK SENSE VSS} \
        -body VSS -at [list 81.12 $base]]

    # resistor string right of the PMOS mirror, both ends at its foot
    set string [hbprim::resistor res_xhigh_po -w 1.41 -l 20 -segments 6 -dummies 1 \
        -nets {RS VSS} -body VSS -at {121 0}]

    # mirror to mirror
    hbprim::route m3 [hbprim::pin $nmos VBN m2] [hbprim::pin $pmos VBN m2] -along 10
    hbprim::route m3 [hbprim::pin $nmos VBP m2] [hbprim::pin $pmos VBP m2] -along 11

    # start-up bridges
    hbprim::route m2 [hbprim::pin $m9 TAIL m2] [hbprim::pin $m11 GATE11 m2]
    hbprim::route m2 [hbprim::pin $m6 KICK m2] [hbprim::pin $m7 KICK m2]
    hbprim::route m2 [hbprim::pin $m7 KICK m2] [hbprim::pin $m8 KICK m2]
    hbprim::route m2 [hbprim::pin $m7 SENSE m2] [hbprim::pin $m8 SENSE m2]

    # M11 is a diode. The transistor primitive refuses a gate on the drain's net, so the
    # gate rail is drawn as GATE11 and tied to the TAIL drain rail here.
    hbprim::route m3 [hbprim::pin $m11 GATE11 m2] [hbprim::pin $m11 TAIL m2] -along 67.4

    # start-up to mirrors
    hbprim::route m3 [hbprim::pin $m9 VSS m1] [hbprim::pin $nmos VSS m2] -along 23.9
    hbprim::route m3 [hbprim::pin $m9 VBP m2] [hbprim::pin $pmos VBP m2] -along 42.4
    hbprim::route m3 [hbprim::pin $m9 SENSE m2] [hbprim::pin $pmos SENSE m2] -along 43.4
    hbprim::route m3 [hbprim::pin $m11 VSS m2] [hbprim::pin $nmos VSS m2] -along 47.5
    hbprim::route m3 [hbprim::pin $m6 VBN m2] [hbprim::pin $pmos VBN m2] -along 70.6
    hbprim::route m3 [hbprim::pin $m6 VDD m2] [hbprim::pin $pmos VDD m2] -along 71.5
    hbprim::route m3 [hbprim::pin $m6 VSS m1] [hbprim::pin $nmos VSS m2] -along 72.4
    hbprim::route m3 [hbprim::pin $m7 VDD m2] [hbprim::pin $pmos VDD m2] -along 77.09
    hbprim::route m3 [hbprim::pin $m8 SENSE m2] [hbprim::pin $pmos SENSE m2] -along 83.15
    hbprim::route m3 [hbprim::pin $m8 VSS m2] [hbprim::pin $nmos VSS m2] -along 84.4

    # NMOS mirror to the top end and the ring of the resistor string, along the foot of the cell
    hbprim::route m2 [hbprim::pin $nmos RS m2] [hbprim::pin $string RS m1]
    hbprim::route m2 [hbprim::pin $nmos VSS m2] [hbprim::pin $string VSS m1 2]

    # ports
    hbprim::port_label VDD {*}[hbprim::pin $pmos VDD m2]
    foreach net {VSS VBN VBP IOUT} {
        hbprim::port_label $net {*}[hbprim::pin $nmos $net m2]
    }
}
