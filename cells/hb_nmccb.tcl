# hb_nmccb: three-stage NMCCB amplifier with its reference, drawn from xschem/hb_nmccb.sch
#
# The MIM arrays stand at the left, C3 in one array under that of CC1 and CC2 and a small one
# over it. The MOS groups fill a column to the right of them, with hb_iref at its foot, the
# NMOS groups above it and the PMOS groups at the top. The input pair and its mirror sit on the
# column's axis. The CC array's X and Y spines line up with the X rail of M7 and the Y rail of
# M11 and M12, so each meets its devices in one straight metal4 wire. Between groups every other
# net runs as a vertical metal3 wire from rail to rail, and across the column on metal4.
set ports "INP INN OUT VDD VSS"

set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

proc top {part} {
    return [lindex [dict get $part bbox] 3]
}

proc right {part} {
    return [lindex [dict get $part bbox] 2]
}

# Centre height of a pin box.
proc middle {box} {
    return [expr {([lindex $box 2] + [lindex $box 4]) / 2.0}]
}

proc layout {} {
    set nfet $::nfet
    set pfet $::pfet
    set gap 2.5
    set column 150

    # C3, with its bottom plates on VDD
    set c3 [hbprim::mimarray -w 15 -l 15 -map [lrepeat 2 [lrepeat 7 C]] -nets {C V1R} \
        -bottom VDD -at {0 -1.5}]

    # CC1 and CC2 share their bottom plates on OUT, with the X spine below and Y above
    set cc [hbprim::mimarray -w 15 -l 15 -map {{A B A B A} {B A A A B} {A B A B A}} \
        -nets {A Y B X} -bottom OUT -at [list 0 [expr {[top $c3] + 3}]]]
    set x_spine [hbprim::pin $cc X m4]
    set y_spine [hbprim::pin $cc Y m4]

    # Two more units of C3 over the CC array, where the left column has room. LVS merges them
    # with the first array.
    set c3_more [hbprim::mimarray -w 15 -l 15 -map {{C C}} -nets {C V1R} -bottom VDD \
        -at [list 0 [expr {[top $cc] + 4}]]]

    # reference
    set iref [hbprim::place hb_iref -at [list [expr {$column - 0.13}] 0]]

    # bias sinks, M7's X rail level with the X spine (the rail's centre is 5.69 um up)
    set y [hbprim::snap [expr {[middle $x_spine] - 5.69}]]
    set m7 [hbprim::transistor $nfet -w 2.5 -l 2 -fingers 20 -dummies 1 -nets {X VBN VSS} \
        -at [list $column $y]]
    set m5 [hbprim::transistor $nfet -w 2.5 -l 2 -fingers 22 -dummies 1 -nets {TAIL VBN VSS} \
        -at [list [expr {[right $m7] + 12.5}] $y]]

    # second row: M8 over M7, the buffer cascodes, the pair on the axis, M9 and M15
    set axis 245
    set y [expr {[top $m7] + $gap}]
    set m8 [hbprim::transistor $nfet -w 20 -l 0.5 -fingers 2 -dummies 1 -nets {V2 VCG X} \
        -body VSS -at [list 194 $y]]
    set m1718 [hbprim::mirror $nfet -w 5 -l 1 -fingers 4 -ratio {1 1} -nets {YC V1} \
        -sources {Y YD} -body VSS -dummies 1 -at [list [expr {[right $m8] + $gap}] $y]]
    set pair [hbprim::diffpair $nfet -w 10 -l 4 -fingers 2 -pattern AB/BA -dummies 1 \
        -gates {INP INN} -drains {D1 V1} -tail TAIL -body VSS -at [list [expr {$axis - 15.065}] $y]]
    set m9 [hbprim::transistor $nfet -w 10 -l 0.5 -fingers 2 -dummies 1 -nets {OUT V2 VSS} \
        -at [list [expr {[right $pair] + $gap}] $y]]
    set m15 [hbprim::transistor $nfet -w 1 -l 2 -fingers 1 -dummies 0 -nets {VCG VCGG VSS} \
        -at [list [expr {[right $m9] + $gap + 20}] $y]]

    # R1 between the arrays and the column, its V1R end over C3's spine
    set r1 [hbprim::resistor res_xhigh_po -w 1.41 -l 20 -segments 2 -dummies 1 -nets {V1R V1} \
        -body VSS -at [list 128 $y]]

    # buffer mirror, its Y rail level with the Y spine (12.59 um up)
    set y [hbprim::snap [expr {[middle $y_spine] - 12.59}]]
    set m1112 [hbprim::mirror $nfet -w 10 -l 4 -fingers 4 -ratio {3 3} -nets {Y YD} -source VSS \
        -dummies 1 -at [list $column $y]]

    # PMOS rows, the first-stage mirror on the axis
    set y [expr {[top $m1112] + $gap}]
    set load [hbprim::mirror $pfet -w 2 -l 16 -fingers 4 -ratio {1 1} -nets {D1 V1} -source VDD \
        -dummies 1 -at [list [expr {$axis - 82.5}] $y]]
    set y [expr {[top $load] + $gap}]
    set m6 [hbprim::transistor $pfet -w 2 -l 16 -fingers 6 -dummies 1 -nets {V2 V1 VDD} \
        -at [list $column $y]]
    set m16 [hbprim::transistor $pfet -w 1 -l 8 -fingers 4 -dummies 1 -nets {VCG VBP VDD} \
        -at [list [expr {[right $m6] + $gap}] $y]]
    set y [expr {[top $m6] + $gap}]
    set m13 [hbprim::transistor $pfet -w 1 -l 8 -fingers 11 -dummies 0 -nets {YC VBP VDD} \
        -at [list $column $y]]
    set m14 [hbprim::transistor $pfet -w 1 -l 8 -fingers 11 -dummies 0 -nets {V1 VBP VDD} \
        -at [list [expr {[right $m13] + $gap}] $y]]
    set m10 {}
    set below $m13
    foreach fingers {22 20 20 22} {
        set row [hbprim::transistor $pfet -w 1 -l 8 -fingers $fingers -dummies 1 \
            -nets {OUT VBP VDD} -at [list $column [expr {[top $below] + $gap}]]]
        lappend m10 $row
        set below $row
    }

    # X: spine to M7 and M7 to M8
    hbprim::route m4 $x_spine [hbprim::pin $m7 X m2]
    hbprim::route m3 [hbprim::pin $m7 X m2] [hbprim::pin $m8 X m2] -along 196

    # Y and YD: spine to the buffer mirror, the mirror to its cascodes
    hbprim::route m4 $y_spine [hbprim::pin $m1112 Y m2]
    set cascodes [lindex [dict get $m1718 bbox] 0]
    hbprim::route m3 [hbprim::pin $m1718 Y m2] [hbprim::pin $m1112 Y m2] -along [expr {$cascodes + 2}]
    hbprim::route m3 [hbprim::pin $m1718 YD m2] [hbprim::pin $m1112 YD m2] -along [expr {$cascodes + 3.5}]

    # first stage
    hbprim::route m3 [hbprim::pin $m5 TAIL m2] [hbprim::pin $pair TAIL m2] -along $axis
    hbprim::route m3 [hbprim::pin $pair D1 m2] [hbprim::pin $load D1 m2] -along [expr {$axis - 5}]
    hbprim::route m3 [hbprim::pin $pair V1 m2] [hbprim::pin $load V1 m2] -along [expr {$axis + 5}]

    # V1 to the second stage, the buffer's output, M14 and R1
    hbprim::route m3 [hbprim::pin $load V1 m2] [hbprim::pin $m6 V1 m2] -along 236
    hbprim::route m3 [hbprim::pin $m6 V1 m2] [hbprim::pin $m14 V1 m2] -along 270
    hbprim::route m3 [hbprim::pin $m1718 V1 m2] [hbprim::pin $load V1 m2] -along [expr {$cascodes + 13}]
    set r1_v1 [hbprim::pin $r1 V1 m1]
    set corner [hbprim::corner [list [expr {[right $m1718] + 2.15}] [middle $r1_v1]] m3 m4]
    hbprim::route m4 $r1_v1 [dict get $corner m4]
    hbprim::route m3 [dict get $corner m3] [hbprim::pin $load V1 m2]

    # R1 to C3, down to the first array and up over R1 to the second
    set v1r_down [hbprim::route m3 [hbprim::pin $r1 V1R m1] [hbprim::pin $c3 V1R m4]]
    set v1r_spine [hbprim::pin $c3_more V1R m4]
    set corner [hbprim::corner [list [hbprim::snap [expr {([lindex $v1r_down 1] + [lindex $v1r_down 3]) / 2.0}]] \
        [hbprim::snap [middle $v1r_spine]]] m3 m4]
    hbprim::route m3 [hbprim::pin $r1 V1R m1] [dict get $corner m3]
    hbprim::route m4 [dict get $corner m4] $v1r_spine

    # YC
    hbprim::route m3 [hbprim::pin $m1718 YC m2] [hbprim::pin $m13 YC m2] -along [expr {$cascodes + 8}]

    # V2
    hbprim::route m3 [hbprim::pin $m8 V2 m2] [hbprim::pin $m6 V2 m2] -along 195.9
    hbprim::route m3 [hbprim::pin $m9 V2 m2] [hbprim::pin $m6 V2 m2] -along [expr {[lindex [hbprim::pin $m9 V2 m2] 1] + 1}]

    # OUT: M9 up through the M10 rows, and across to the CC array's bottom plates
    set along [expr {[lindex [hbprim::pin $m9 OUT m2] 3] - 1}]
    set out [hbprim::route m3 [hbprim::pin $m9 OUT m2] [hbprim::pin [lindex $m10 0] OUT m2] -along $along]
    set below [lindex $m10 0]
    foreach row [lrange $m10 1 end] {
        hbprim::route m3 [hbprim::pin $below OUT m2] [hbprim::pin $row OUT m2] -along $along
        set below $row
    }
    hbprim::route m4 [hbprim::pin $cc OUT m3 2] $out

    # VCG: M15's diode, to M16 above it, and across to M8's gate
    hbprim::route m3 [hbprim::pin $m15 VCGG m2] [hbprim::pin $m15 VCG m2] -along [expr {[lindex [hbprim::pin $m15 VCG m2] 1] + 0.6}]
    set along [expr {[lindex [hbprim::pin $m15 VCG m2] 3] - 0.96}]
    hbprim::route m3 [hbprim::pin $m15 VCG m2] [hbprim::pin $m16 VCG m2] -along $along
    set channel [expr {[middle [hbprim::pin $cc OUT m3 2]] - 3}]
    # The far corner lands on the riser from M15 to M16, which joins it to VCG.
    set near [hbprim::corner [list 197.9 $channel] m3 m4]
    set far [hbprim::corner [list $along $channel] m3 m4]
    hbprim::route m3 [hbprim::pin $m8 VCG m2] [dict get $near m3]
    hbprim::route m4 [dict get $near m4] [dict get $far m4]

    # VBN
    hbprim::route m2 [hbprim::pin $m7 VBN m2] [hbprim::pin $m5 VBN m2]
    hbprim::route m3 [hbprim::pin $iref VBN m2] [hbprim::pin $m7 VBN m2] -along 152.5
    hbprim::route m3 [hbprim::pin $iref VBN m2] [hbprim::pin $m5 VBN m2] -along 224.5

    # VBP, with a VDD wire on each side of it the whole way up
    set vbp 157
    hbprim::route m3 [hbprim::pin $iref VBP m2] [hbprim::pin $m13 VBP m2] -along $vbp
    hbprim::route m2 [hbprim::pin $m13 VBP m2] [hbprim::pin $m14 VBP m2]
    hbprim::route m3 [hbprim::pin $m14 VBP m2] [hbprim::pin $m16 VBP m2] -along 300
    set below $m13
    foreach row $m10 {
        hbprim::route m3 [hbprim::pin $below VBP m2] [hbprim::pin $row VBP m2] -along $vbp
        set below $row
    }
    foreach side {1.2 -1.2} {
        set along [expr {$vbp + $side}]
        set shield [hbprim::route m3 [hbprim::pin $iref VDD m2] [hbprim::pin $m6 VDD m2] -along $along]
        hbprim::route m3 [hbprim::pin $m6 VDD m2] [hbprim::pin $m13 VDD m2] -along $along
        set below $m13
        foreach row $m10 {
            hbprim::route m3 [hbprim::pin $below VDD m2] [hbprim::pin $row VDD m2] -along $along
            set below $row
        }
    }

    # VDD: C3's bottom plates to the left shield, and the PMOS rows at their right
    hbprim::route m4 [hbprim::pin $c3 VDD m3 1] $shield
    hbprim::route m4 [hbprim::pin $c3_more VDD m3 0] $shield
    set along 325
    hbprim::route m3 [hbprim::pin $load VDD m2] [hbprim::pin $m16 VDD m2] -along $along
    hbprim::route m3 [hbprim::pin $m16 VDD m2] [hbprim::pin $m14 VDD m2] -along $along
    hbprim::route m3 [hbprim::pin $m14 VDD m2] [hbprim::pin [lindex $m10 0] VDD m2] -along $along
    hbprim::route m3 [hbprim::pin $load VDD m2] [hbprim::pin $m6 VDD m2] -along 166
    hbprim::route m2 [hbprim::pin $m6 VDD m2] [hbprim::pin $m16 VDD m2]
    hbprim::route m2 [hbprim::pin $m13 VDD m2] [hbprim::pin $m14 VDD m2]

    # VSS: the reference's sink tied off, and every NMOS group to the rails below it
    hbprim::route m3 [hbprim::pin $iref IOUT m2] [hbprim::pin $iref VSS m2] -along 248
    hbprim::route m3 [hbprim::pin $iref VSS m2] [hbprim::pin $m7 VSS m2] -along 151.3
    hbprim::route m2 [hbprim::pin $m7 VSS m2] [hbprim::pin $m5 VSS m2]
    hbprim::route m3 [hbprim::pin $m7 VSS m2] [hbprim::pin $m8 VSS m1] -along 197.5
    hbprim::route m3 [hbprim::pin $m5 VSS m2] [hbprim::pin $m1718 VSS m1] -along [expr {$cascodes + 14}]
    hbprim::route m3 [hbprim::pin $m5 VSS m2] [hbprim::pin $pair VSS m1] -along 232
    hbprim::route m3 [hbprim::pin $m5 VSS m2] [hbprim::pin $m9 VSS m2] -along [expr {[lindex [hbprim::pin $m9 VSS m2] 1] + 0.6}]
    hbprim::route m2 [hbprim::pin $m9 VSS m2] [hbprim::pin $m15 VSS m2]
    hbprim::route m2 [hbprim::pin $r1 VSS m1 3] [hbprim::pin $m8 VSS m1 2]
    hbprim::route m3 [hbprim::pin $m8 VSS m1 1] [hbprim::pin $m1112 VSS m2] -along 194.8

    # ports
    hbprim::port_label INP {*}[hbprim::pin $pair INP m2]
    hbprim::port_label INN {*}[hbprim::pin $pair INN m2]
    hbprim::port_label OUT {*}$out
    hbprim::port_label VDD {*}[hbprim::pin [lindex $m10 end] VDD m2]
    hbprim::port_label VSS {*}[hbprim::pin $m7 VSS m2]
}
