# What the hbprim primitives paint, recorded in a child interpreter with stand-in ::magic commands.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require hbprim
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

# The stand-ins keep every painted box as {layer x0 y0 x1 y1} in microns, so this
# interpreter never has ::magic commands of its own.
proc draw {script} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $::root lib]]
        $child eval {
            namespace eval ::magic {}
            set ::painted {}
            set ::box {}
            proc ::magic::box {values args} {
                set ::box [lmap value $args {expr {[string trimright $value i] * 5 / 1000.0}}]
            }
            proc ::magic::paint {layer} {
                lappend ::painted [list $layer {*}$::box]
            }
            proc ::magic::label {args} {}
            proc ::magic::port {args} {}
            package require hbprim
        }
        set result [$child eval $script]
        set painted [$child eval {set ::painted}]
    } finally {
        interp delete $child
    }
    return [list $result $painted]
}

proc outline {shapes} {
    set x0 Inf
    set y0 Inf
    set x1 -Inf
    set y1 -Inf
    foreach shape $shapes {
        lassign $shape layer a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}]
}

proc on_layer {shapes layer} {
    lsearch -all -inline -index 0 -exact $shapes $layer
}

# The returned bbox against the outline of everything painted, both printed to 1 nm.
proc bbox_check {script} {
    lassign [draw $script] result painted
    set bbox [lmap value [dict get $result bbox] {format %.3f $value}]
    if {$bbox ne [outline $painted]} {
        return "bbox $bbox, painted [outline $painted]"
    }
    return same
}

# A value prints cleanly when it has at most three decimals and lies on the 5 nm grid.
proc unclean {values} {
    set bad {}
    foreach value $values {
        if {![regexp {^-?[0-9]+(\.[0-9]{1,3})?$} $value] || abs(round($value * 200) - $value * 200) > 1e-6} {
            lappend bad $value
        }
    }
    return $bad
}

proc result_values {result} {
    set values [dict get $result bbox]
    dict for {net boxes} [dict get $result pins] {
        foreach box $boxes {
            lappend values {*}[lrange $box 1 end]
        }
    }
    return $values
}

# Nwell boxes that fall short of the kit's 0.33 um around some MV p diffusion.
proc well_short {painted} {
    set short {}
    foreach diff [on_layer $painted mvpdiff] {
        lassign $diff layer d0 e0 d1 e1
        set held 0
        foreach well [on_layer $painted nwell] {
            lassign $well layer w0 v0 w1 v1
            if {$w0 <= $d0 - 0.33 + 1e-6 && $v0 <= $e0 - 0.33 + 1e-6 && $w1 >= $d1 + 0.33 - 1e-6 && $v1 >= $e1 + 0.33 - 1e-6} {
                set held 1
            }
        }
        if {!$held} {
            lappend short $diff
        }
    }
    return $short
}

# bbox
test drawing-1.1 {an NMOS mirror in its p ring returns the outline of what it paints} -body {
    bbox_check [list hbprim::mirror $nfet]
} -result same

test drawing-1.2 {a PMOS mirror in its n ring returns the outline of its nwell} -body {
    lassign [draw [list hbprim::mirror $pfet -w 2 -l 1 -ratio {1 2}]] result painted
    list [dict get $result bbox] [outline $painted]
} -result {{-0.33 -0.33 12.42 6.42} {-0.330 -0.330 12.420 6.420}}

test drawing-1.3 {a PMOS mirror without a ring returns the outline of what it paints} -body {
    bbox_check [list hbprim::mirror $pfet -ring 0 -ratio {1 2}]
} -result same

test drawing-1.4 {an NMOS mirror without a ring returns the outline of what it paints} -body {
    bbox_check [list hbprim::mirror $nfet -ring 0]
} -result same

test drawing-1.5 {PMOS and NMOS pairs with and without a ring return the outline of what they paint} -body {
    lmap device [list $pfet $nfet $pfet $nfet] ring {1 1 0 0} {
        bbox_check [list hbprim::diffpair $device -ring $ring -w 2]
    }
} -result {same same same same}

test drawing-1.6 {PMOS and NMOS transistors with and without a ring return the outline of what they paint} -body {
    lmap device [list $pfet $nfet $pfet $nfet] ring {1 1 0 0} {
        bbox_check [list hbprim::transistor $device -ring $ring -at {1.005 -2}]
    }
} -result {same same same same}

test drawing-1.7 {n and p guard rings return the outline of what they paint, nwell included} -body {
    list [bbox_check {hbprim::guardring n {0 0 2 3}}] [bbox_check {hbprim::guardring p {0 0 2 3}}] \
        [dict get [lindex [draw {hbprim::guardring n {0 0 2 3}}] 0] bbox]
} -result {same same {-0.62 -0.62 2.62 3.62}}

test drawing-1.8 {a MIM array returns the outline of what it paints} -body {
    bbox_check {hbprim::mimarray -map {{D D D} {D A D} {D D D}} -nets {A TOP} -dummy D}
} -result same

test drawing-1.9 {a MIM array of one group returns the outline without an empty lower spine} -body {
    lassign [draw {hbprim::mimarray -w 2 -l 2 -map {{A}} -nets {A TOP}}] result painted
    list [dict get $result bbox] [outline $painted]
} -result {{0.0 1.5 7.1 9.0} {0.000 1.500 7.100 9.000}}

# grid
test drawing-2.1 {a mirror placed at an odd place prints its bbox and pins on the grid} -body {
    lassign [draw [list hbprim::mirror $pfet -w 2.005 -l 0.505 -ratio {1 2 2} -at {0.005 -1.115}]] result painted
    unclean [result_values $result]
} -result {}

test drawing-2.2 {pairs, transistors, rings and arrays at odd places print their bbox and pins on the grid} -body {
    set bad {}
    foreach script [list \
        [list hbprim::diffpair $pfet -w 2.005 -l 0.505 -at {0.015 -0.035}] \
        [list hbprim::transistor $nfet -w 0.425 -l 0.505 -at {-0.005 0.115}] \
        {hbprim::guardring n {0.005 0.035 1.505 2.115} -width 0.295} \
        {hbprim::mimarray -w 1.005 -l 3.015 -map {{A B A}} -nets {A TA B TB} -at {0.005 0.035}}] {
        lappend bad {*}[unclean [result_values [lindex [draw $script] 0]]]
    }
    set bad
} -result {}

test drawing-2.3 {a mirror's ring pin prints 0.03 where the sum in floating point would not} -body {
    lassign [draw [list hbprim::mirror $nfet -at {0.03 0}]] result painted
    lindex [dict get $result bbox] 0
} -result 0.03

# well
test drawing-3.1 {every primitive without a ring paints an nwell 0.33 um round each PMOS diffusion} -body {
    lmap script [list \
        [list hbprim::mirror $pfet -ring 0 -ratio {1 2}] \
        [list hbprim::diffpair $pfet -ring 0] \
        [list hbprim::transistor $pfet -ring 0]] {
        lassign [draw $script] result painted
        list [llength [on_layer $painted nwell]] [llength [well_short $painted]]
    }
} -result {{1 0} {1 0} {1 0}}

test drawing-3.2 {the nwell of a mirror without a ring is exactly the diffusion grown by 0.33 um} -body {
    lassign [draw [list hbprim::mirror $pfet -ring 0 -ratio {1 2}]] result painted
    set diff [outline [on_layer $painted mvpdiff]]
    list [outline [on_layer $painted nwell]] [lmap value $diff grow {-0.33 -0.33 0.33 0.33} {format %.3f [expr {$value + $grow}]}]
} -result {{0.120 1.125 11.390 3.785} {0.120 1.125 11.390 3.785}}

test drawing-3.3 {PMOS primitives in their ring still hold every diffusion in nwell} -body {
    lmap script [list \
        [list hbprim::mirror $pfet -ratio {1 2}] \
        [list hbprim::diffpair $pfet] \
        [list hbprim::transistor $pfet]] {
        llength [well_short [lindex [draw $script] 1]]
    }
} -result {0 0 0}

test drawing-3.4 {NMOS primitives without a ring paint no nwell} -body {
    lmap script [list \
        [list hbprim::mirror $nfet -ring 0] \
        [list hbprim::diffpair $nfet -ring 0] \
        [list hbprim::transistor $nfet -ring 0]] {
        llength [on_layer [lindex [draw $script] 1] nwell]
    }
} -result {0 0 0}

# body
# via1 cuts on the centre lines of the ring's sides, found from the body's m1 pins
proc ring_straps {result painted body} {
    set centres {}
    foreach box [dict get $result pins $body] {
        lassign $box layer x0 y0 x1 y1
        if {$layer eq "m1" && $y1 - $y0 > $x1 - $x0} {
            lappend centres [expr {($x0 + $x1) / 2.0}]
        }
    }
    set straps 0
    foreach via [on_layer $painted via1] {
        lassign $via layer a0 b0 a1 b1
        foreach centre $centres {
            if {abs(($a0 + $a1) / 2.0 - $centre) < 1e-6} {
                incr straps
            }
        }
    }
    return [list [llength $centres] $straps]
}

test drawing-4.1 {a mirror whose body is its source ties the ring to the source rail at both sides} -body {
    lassign [draw [list hbprim::mirror $nfet]] result painted
    list [ring_straps $result $painted VSS] [lsort -unique [lmap box [dict get $result pins VSS] {lindex $box 0}]]
} -result {{2 2} {m1 m2}}

test drawing-4.2 {a PMOS mirror on NX with a VDD body leaves its ring off the NX rail and gives VDD the ring} -body {
    lassign [draw [list hbprim::mirror $pfet -ratio {1 2} -source NX -body VDD]] result painted
    list [ring_straps $result $painted VDD] [dict keys [dict get $result pins]] \
        [lsort -unique [lmap box [dict get $result pins VDD] {lindex $box 0}]] \
        [lsort -unique [lmap box [dict get $result pins NX] {lindex $box 0}]]
} -result {{2 0} {NX IN OUT VDD} m1 m2}

test drawing-4.3 {a transistor whose body is its source ties the ring to the source rail} -body {
    lassign [draw [list hbprim::transistor $nfet -nets {D G VSS} -body VSS]] result painted
    ring_straps $result $painted VSS
} -result {2 2}

test drawing-4.4 {a transistor whose body is apart from its source leaves the ring off the rails} -body {
    lassign [draw [list hbprim::transistor $nfet -nets {D G S} -body VSS]] result painted
    ring_straps $result $painted VSS
} -result {2 0}

test drawing-4.5 {a PMOS mirror on VDD ties its n ring to the VDD rail at both sides} -body {
    lassign [draw [list hbprim::mirror $pfet -ratio {1 2}]] result painted
    ring_straps $result $painted VDD
} -result {2 2}

# order
# Each via1 on a rail names the net of the column above or below it, so the drawn columns can
# be read back in order and set against the returned ones.
proc drawn_columns {result painted} {
    set rails {}
    dict for {net boxes} [dict get $result pins] {
        foreach box $boxes {
            lassign $box layer x0 y0 x1 y1
            if {$layer eq "m2"} {
                lappend rails [list $net $y0 $y1]
            }
        }
    }
    set columns {}
    foreach via [lsort -real -index 1 [on_layer $painted via1]] {
        lassign $via layer a0 b0 a1 b1
        foreach rail $rails {
            lassign $rail net y0 y1
            if {$b0 >= $y0 - 1e-6 && $b1 <= $y1 + 1e-6} {
                lappend columns $net
            }
        }
    }
    return $columns
}

test drawing-5.1 {a {1 1} mirror of four-finger units is drawn as the halves ABBA that it returns} -body {
    lassign [draw [list hbprim::mirror $nfet -ratio {1 1} -fingers 4 -dummies 1 -ring 0]] result painted
    list [dict get $result order] [dict get $result unit] [drawn_columns $result $painted] \
        [llength [on_layer $painted poly]]
} -result {{0 1 1 0} 2 {VSS VSS IN VSS OUT VSS OUT VSS IN VSS VSS} 10}

test drawing-5.2 {the drawn columns of a mirror equal the returned columns and its devices} -body {
    set arguments [list $pfet -ratio {1 3} -fingers 4 -source NX -body VDD -ring 0]
    lassign [draw "hbprim::mirror $arguments"] result painted
    lassign [draw "hbprim::mirror_devices $arguments"] devices
    set drains [lmap line $devices {lindex $line 1}]
    list [expr {[drawn_columns $result $painted] eq [dict get $result columns]}] \
        [llength $devices] [llength [on_layer $painted poly]] \
        [lrange $drains 1 4]
} -result {1 18 18 {OUT OUT IN IN}}

# sources
set iref [list $nfet -w 2.5 -l 2 -fingers 4 -ratio {1 8 1} -nets {VBN VBP IOUT} -sources {VSS RS VSS}]

test drawing-8.1 {a mirror on two sources paints one diffusion for every run between breaks, 0.3 um apart} -body {
    lassign [draw [list hbprim::mirror {*}$iref]] result painted
    set diffs [lsort -real -index 1 [on_layer $painted mvndiff]]
    set gaps {}
    foreach left [lrange $diffs 0 end-1] right [lrange $diffs 1 end] {
        lappend gaps [format %.3f [expr {[lindex $right 1] - [lindex $left 3]}]]
    }
    list [llength $diffs] $gaps
} -result {5 {0.300 0.300 0.300 0.300}}

test drawing-8.2 {every gate lies on one diffusion piece, and every break is clear of poly} -body {
    lassign [draw [list hbprim::mirror {*}$iref]] result painted
    set diffs [on_layer $painted mvndiff]
    set astray 0
    foreach poly [on_layer $painted poly] {
        lassign $poly layer x0 y0 x1 y1
        set held 0
        foreach diff $diffs {
            lassign $diff layer d0 e0 d1 e1
            if {$x0 >= $d0 + 0.29 - 1e-6 && $x1 <= $d1 - 0.29 + 1e-6} {
                incr held
            }
        }
        if {$held != 1} {
            incr astray
        }
    }
    list [llength [on_layer $painted poly]] $astray
} -result {42 0}

test drawing-8.3 {each source has its own rail, the first source nearest the row, in either order} -body {
    lmap sources {{VSS RS VSS} {RS VSS RS}} {
        lassign [draw [list hbprim::mirror {*}[lreplace $iref end end $sources] -ring 0]] result painted
        set rails {}
        dict for {net boxes} [dict get $result pins] {
            foreach box $boxes {
                lappend rails [list $net [lindex $box 2]]
            }
        }
        lmap rail [lsort -real -index 1 $rails] {lindex $rail 0}
    }
} -result {{RS VSS VBN VBP IOUT} {VSS RS VBN VBP IOUT}}

test drawing-8.4 {the drawn columns of a mirror on two sources equal the returned columns, pieces apart} -body {
    lassign [draw [list hbprim::mirror {*}$iref -ring 0]] result painted
    set returned [concat {*}[dict get $result columns]]
    list [expr {[drawn_columns $result $painted] eq $returned}] [llength $returned]
} -result {1 47}

test drawing-8.5 {the ring of a mirror on VSS and RS is strapped to the VSS rail only} -body {
    lassign [draw [list hbprim::mirror {*}$iref -body VSS]] result painted
    list [ring_straps $result $painted VSS] [lsort -unique [lmap box [dict get $result pins RS] {lindex $box 0}]]
} -result {{2 2} m2}

test drawing-8.6 {a mirror on two sources returns the outline of what it paints} -body {
    bbox_check [list hbprim::mirror {*}$iref]
} -result same

test drawing-8.7 {-sources of one net paints exactly what -source paints} -body {
    set one [lindex [draw [list hbprim::mirror $nfet -ratio {1 2 2} -sources {VSS VSS VSS}]] 1]
    set plain [lindex [draw [list hbprim::mirror $nfet -ratio {1 2 2} -source VSS]] 1]
    expr {$one eq $plain}
} -result 1

test drawing-8.8 {a row with one break is longer by a region and the gap, and its diffusion is in two} -body {
    set drawn [lindex [draw {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t} {A t} {A t}} {S D {S T} D T}}] 0]
    list [dict get $drawn diff] [dict get $drawn diffs] [lindex [dict get $drawn bars] 0 8]
} -result {{0 0 6.04 2} {{0 0 2.87 2} {3.17 0 6.04 2}} {0.79 2.08 3.96 5.25}}

test drawing-8.9 {a row broken at its first region is refused} -body {
    lindex [draw {
        list [catch {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {{T S} D S}} message] $message
    }] 0
} -result {1 {hbprim: a row can break its diffusion only between two fingers, not at an end}}

test drawing-8.10 {a row broken at its last region is refused} -body {
    lindex [draw {
        list [catch {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {S D {S T}}} message] $message
    }] 0
} -result {1 {hbprim: a row can break its diffusion only between two fingers, not at an end}}

test drawing-8.11 {a region of three nets is refused} -body {
    lindex [draw {
        list [catch {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {S {D E F} S}} message] $message
    }] 0
} -result {1 {hbprim: a source/drain region holds one net or a broken pair of nets, not 'D E F'}}

# routes
proc sorted {shapes} {
    lsort [lmap shape $shapes {list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {format %.3f $value}]}]
}

test drawing-9.1 {a vertical m3 route between two m2 rails paints its wire, an m2 pad and a via2 at each end} -body {
    lassign [draw {hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32}}] wire painted
    list $wire [sorted $painted]
} -result {{m3 4.75 -0.09 5.25 5.41} {{m2 4.815 -0.025 5.185 0.345} {m2 4.815 4.975 5.185 5.345} {m3 4.750 -0.090 5.250 5.410} {via2 4.860 0.020 5.140 0.300} {via2 4.860 5.020 5.140 5.300}}}

test drawing-9.2 {a route between boxes of unequal widths paints the same in either order} -body {
    set forward [draw {hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32}}]
    set backward [draw {hbprim::route m3 {m2 2 5 8 5.32} {m2 0 0 10 0.32}}]
    list [expr {[lindex $forward 0] eq [lindex $backward 0]}] \
        [expr {[sorted [lindex $forward 1]] eq [sorted [lindex $backward 1]]}]
} -result {1 1}

test drawing-9.3 {a horizontal m2 route between two m2 rails paints only its wire, from end to end} -body {
    lassign [draw {hbprim::route m2 {m2 0 0 3 0.32} {m2 5 0 9 0.32}}] wire painted
    list $wire [sorted $painted]
} -result {{m2 2.63 -0.025 5.37 0.345} {{m2 2.630 -0.025 5.370 0.345}}}

test drawing-9.4 {a horizontal route to a box on its left paints the same as to the right} -body {
    set right [lindex [draw {hbprim::route m2 {m2 0 0 3 0.32} {m2 5 0 9 0.32}}] 0]
    set left [lindex [draw {hbprim::route m2 {m2 5 0 9 0.32} {m2 0 0 3 0.32}}] 0]
    expr {$right eq $left}
} -result 1

test drawing-9.5 {an m3 route from an m1 ring strip stacks a via1 and a via2 with m1 and m2 pads} -body {
    lassign [draw {hbprim::route m3 {m1 0 0 0.23 5} {m2 -3 8 3 8.32}}] wire painted
    set counts {}
    foreach shape $painted {
        dict incr counts [lindex $shape 0]
    }
    list $wire [lsort -stride 2 $counts] [sorted [on_layer $painted via1]]
} -result {{m3 -0.135 4.59 0.365 8.41} {m1 1 m2 2 m3 1 via1 1 via2 2} {{via1 -0.015 4.710 0.245 4.970}}}

test drawing-9.6 {an m2 route from an m3 box stacks down with a via2 and an m3 pad} -body {
    lassign [draw {hbprim::route m2 {m3 0 0 1 1} {m2 3 0 6 1}}] wire painted
    list $wire [sorted $painted]
} -result {{m2 0.565 0.315 3.37 0.685} {{m2 0.565 0.315 3.370 0.685} {m3 0.500 0.250 1.000 0.750} {via2 0.610 0.360 0.890 0.640}}}

test drawing-9.7 {-along at the edge of the facing range is accepted} -body {
    lindex [draw {hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -along 8}] 0
} -result {m3 7.75 -0.09 8.25 5.41}

test drawing-9.8 {-along 5 nm past the facing range is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -along 8.005
} -returnCodes error -result {hbprim: -along 8.005 is outside 2 to 8, where the pin boxes face each other}

test drawing-9.9 {-along 5 nm before the facing range is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -along 1.995
} -returnCodes error -result {hbprim: -along 1.995 is outside 2 to 8, where the pin boxes face each other}

test drawing-9.10 {-along that is not a number is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -along x
} -returnCodes error -result {hbprim: -along must be a number, not 'x'}

test drawing-9.11 {an m3 route of the pad width is accepted and one 5 nm narrower is refused} -body {
    list [dict get [hbprim::route_plan m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} {-width 0.5}] width] \
        [catch {hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -width 0.495} message] $message
} -result {0.5 1 {hbprim: a m3 route needs a width of at least 0.5 um to hold its vias, not 0.495}}

test drawing-9.12 {a route width of NaN is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -width NaN
} -returnCodes error -result {hbprim: route width must be a positive number, not 'NaN'}

test drawing-9.13 {a route on m5 or li is refused} -body {
    list [catch {hbprim::route m5 {m2 0 0 10 0.32} {m2 2 5 8 5.32}} message] $message \
        [catch {hbprim::route li {m2 0 0 10 0.32} {m2 2 5 8 5.32}} message] $message
} -result {1 {hbprim: route layer must be one of m1 m2 m3 m4, not 'm5'} 1 {hbprim: route layer must be one of m1 m2 m3 m4, not 'li'}}

test drawing-9.14 {a pin box of four values is refused} -body {
    hbprim::route m3 {m2 0 0 10} {m2 2 5 8 5.32}
} -returnCodes error -result {hbprim: a pin box must be {layer x0 y0 x1 y1} on one of m1 m2 m3 m4, not 'm2 0 0 10'}

test drawing-9.15 {a pin box on poly is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {poly 2 5 8 5.32}
} -returnCodes error -result {hbprim: a pin box must be {layer x0 y0 x1 y1} on one of m1 m2 m3 m4, not 'poly 2 5 8 5.32'}

test drawing-9.16 {a pin box with a corner that is not a number is refused} -body {
    hbprim::route m3 {m2 0 0 10 y} {m2 2 5 8 5.32}
} -returnCodes error -result {hbprim: a pin box must be {layer x0 y0 x1 y1} on one of m1 m2 m3 m4, not 'm2 0 0 10 y'}

test drawing-9.17 {a pin box with an open brace is not a list and is refused} -body {
    hbprim::route m3 "m2 0 0 10 \{0.32" {m2 2 5 8 5.32}
} -returnCodes error -result "hbprim: a pin box must be {layer x0 y0 x1 y1} on one of m1 m2 m3 m4, not 'm2 0 0 10 \{0.32'"

test drawing-9.18 {an inverted pin box is refused} -body {
    hbprim::route m3 {m2 10 0 0 0.32} {m2 2 5 8 5.32}
} -returnCodes error -result {hbprim: pin box 'm2 10 0 0 0.32' is empty or inverted}

test drawing-9.19 {a pin box 2e-9 um off the grid is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.320000002} {m2 2 5 8 5.32}
} -returnCodes error -result {hbprim: 0.320000002 um is off the 5 nm grid}

test drawing-9.20 {overlapping pin boxes are refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 0.3 8 5.32}
} -returnCodes error -result {hbprim: pin boxes 'm2 0 0 10 0.32' and 'm2 2 0.3 8 5.32' overlap, so there is no wire to draw}

test drawing-9.21 {pin boxes that meet only at a corner are refused} -body {
    hbprim::route m3 {m2 0 0 2 0.32} {m2 2 5 8 5.32}
} -returnCodes error -result {hbprim: pin boxes 'm2 0 0 2 0.32' and 'm2 2 5 8 5.32' face each other neither across x nor across y, so no straight wire joins them}

test drawing-9.22 {an unknown route option is refused} -body {
    hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -at 1
} -returnCodes error -result {hbprim: unknown option -at, expected one of -width -along}

test drawing-9.23 {a route's wire is a pin box that the next route can start from} -body {
    lindex [draw {
        set wire [hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32}]
        hbprim::route m2 $wire {m2 7 3 9 3.32}
    }] 0
} -result {m2 4.815 2.975 7.37 3.345}

test drawing-9.24 {a refused route paints nothing} -body {
    lindex [draw {
        catch {hbprim::route m3 {m2 0 0 10 0.32} {m2 2 5 8 5.32} -width 0.495}
        set ::painted
    }] 0
} -result {}

# outline and internal checks
test drawing-6.1 {an outline of a script that paints nothing is an error and leaves no outline open} -body {
    lindex [draw {
        list [catch {hbprim::outline {}} message] $message $hbprim::outlines
    }] 0
} -result {1 {hbprim: the drawing painted nothing} {}}

test drawing-6.2 {nested outlines each hold what was painted inside them} -body {
    lindex [draw {
        set inner {}
        set outer [hbprim::outline {
            hbprim::rect m1 0 0 1 1
            set inner [hbprim::outline {hbprim::rect m2 2 2 3 4}]
        }]
        list $outer $inner $hbprim::outlines
    }] 0
} -result {{0.0 0.0 3.0 4.0} {2.0 2.0 3.0 4.0} {}}

test drawing-6.3 {an error while drawing closes the outline} -body {
    lindex [draw {
        list [catch {hbprim::outline {hbprim::rect m1 0 0 1.0025 1}} message] $message $hbprim::outlines
    }] 0
} -result {1 {hbprim: 1.0025 um is off the 5 nm grid} {}}

set layout_base {rows {{{{A t} {A t}} {S D S}}} rail_nets {S S D D} column_rails {{S S D D}}
    bar_rails {{}} tracks 0 jumpers {}}

test drawing-6.4 {a MOS stack of a row over a row is refused} -body {
    set plan [hbprim::transistor_plan $nfet {}]
    hbprim::mos_cell $plan [dict merge $layout_base {stack {{rail S} {row 0} {row 0} {rail D}}}]
} -returnCodes error -result {hbprim: a MOS stack cannot hold 'row' then 'row'}

test drawing-6.5 {a MOS stack that starts with a row is refused} -body {
    set plan [hbprim::transistor_plan $nfet {}]
    hbprim::mos_cell $plan [dict merge $layout_base {stack {{row 0} {rail D}}}]
} -returnCodes error -result {hbprim: a MOS stack cannot hold '' then 'row'}

test drawing-6.6 {a MOS stack that ends with a row is refused} -body {
    set plan [hbprim::transistor_plan $nfet {}]
    hbprim::mos_cell $plan [dict merge $layout_base {stack {{rail S} {row 0}}}]
} -returnCodes error -result {hbprim: a MOS stack must end with a rail}

test drawing-6.7 {a ring type that no device has is refused} -body {
    hbprim::ring_layers q
} -returnCodes error -result {hbprim: no device in the table has a ring of type 'q'}

test drawing-6.8 {the ring layers come from the device table} -body {
    list [hbprim::ring_layers p] [hbprim::ring_layers n]
} -result {{mvpsd mvpsc} {mvnsd mvnsc}}

test drawing-6.9 {this interpreter still has no ::magic commands} -body {
    info commands ::magic::*
} -result {}

# internal grid and row checks
test drawing-7.1 {a port label 2e-9 um off the grid is refused} -body {
    lindex [draw {
        list [catch {hbprim::port_label A m1 0 0 1 1.000000002} message] $message
    }] 0
} -result {1 {hbprim: 1.000000002 um is off the 5 nm grid}}

test drawing-7.2 {a port label 5e-10 um off the grid is within the tolerance and labelled} -body {
    lindex [draw {
        hbprim::port_label A m1 0 0 1 1.0000000005
        set ::box
    }] 0
} -result {0.0 0.0 1.0 1.0}

test drawing-7.3 {an outline of shapes with one corner 2e-9 um off the grid is refused} -body {
    hbprim::shapes_outline {{m1 0 0 1 1} {m2 2 2 3.000000002 4}}
} -returnCodes error -result {hbprim: 3.000000002 um is off the 5 nm grid}

test drawing-7.4 {an outline of two shapes is the same in either order} -body {
    list [hbprim::shapes_outline {{m1 0 0 1 1} {m2 2 2 3 4}}] \
        [hbprim::shapes_outline {{m2 2 2 3 4} {m1 0 0 1 1}}]
} -result {{0.0 0.0 3.0 4.0} {0.0 0.0 3.0 4.0}}

test drawing-7.5 {a pin 2e-9 um off the grid is refused} -body {
    set pins {}
    hbprim::pin_add pins A m1 0 0 1 1.000000002
} -returnCodes error -result {hbprim: 1.000000002 um is off the 5 nm grid}

test drawing-7.6 {a pin 5e-10 um off the grid is within the tolerance and kept on the grid} -body {
    set pins {}
    hbprim::pin_add pins A m1 0 0 1 1.0000000005
} -result {A {{m1 0.0 0.0 1.0 1.0}}}

test drawing-7.7 {a row of two fingers with two source/drain nets is refused} -body {
    lindex [draw {
        list [catch {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {S D}} message] $message
    }] 0
} -result {1 {hbprim: a row of 2 fingers needs 3 source/drain nets}}

test drawing-7.8 {a row of two fingers with four source/drain nets is refused} -body {
    lindex [draw {
        list [catch {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {S D S D}} message] $message
    }] 0
} -result {1 {hbprim: a row of 2 fingers needs 3 source/drain nets}}

test drawing-7.9 {a row of two fingers with three source/drain nets is drawn} -body {
    dict get [lindex [draw {hbprim::mos_row nfet_g5v0d10v5 0 0 2 1 {{A t} {A t}} {S D S}}] 0] diff
} -result {0 0 2.87 2}

test drawing-7.10 {a gate side other than t or b is refused} -body {
    hbprim::row_check {{A t} {A x}}
} -returnCodes error -result {hbprim: gate side must be t or b, not 'x'}

test drawing-7.11 {gates of two nets side by side on one side are refused} -body {
    hbprim::row_check {{A t} {B t}}
} -returnCodes error -result {hbprim: the gate bar of B on side t would run into the gate of A}

test drawing-7.12 {the same two gates in the other order are refused} -body {
    hbprim::row_check {{B t} {A t}}
} -returnCodes error -result {hbprim: the gate bar of A on side t would run into the gate of B}

test drawing-7.13 {dummies of one net side by side in two groups are refused} -body {
    hbprim::row_check {{S b left} {S b right}}
} -returnCodes error -result {hbprim: the gate bar of S on side b would run into the gate of S}

test drawing-7.14 {gates of two nets one finger apart on one side are accepted} -body {
    hbprim::row_check {{A t} {C b} {B t}}
} -result {}

test drawing-7.15 {a box painted 2e-9 um off the grid is refused} -body {
    lindex [draw {
        list [catch {hbprim::outline {hbprim::rect m1 0 0 1.000000002 1}} message] $message
    }] 0
} -result {1 {hbprim: 1.000000002 um is off the 5 nm grid}}

test drawing-7.16 {a box painted 5e-10 um off the grid is within the tolerance and painted on the grid} -body {
    lindex [draw {
        hbprim::rect m1 0 0 1.0000000005 1
        set ::painted
    }] 0
} -result {{m1 0.0 0.0 1.0 1.0}}

# corners
test drawing-10.1 {an m3/m4 corner paints a pad on each metal and a via3, and returns the two pads} -body {
    lassign [draw {hbprim::corner {1 2} m3 m4}] pads painted
    list $pads [sorted $painted]
} -result {{m3 {m3 0.75 1.75 1.25 2.25} m4 {m4 0.75 1.75 1.25 2.25}} {{m3 0.750 1.750 1.250 2.250} {m4 0.750 1.750 1.250 2.250} {via3 0.840 1.840 1.160 2.160}}}

test drawing-10.2 {an m1/m3 corner paints pads on m1, m2 and m3 with a via1 and a via2, and returns the m1 and m3 pads} -body {
    lassign [draw {hbprim::corner {1 2} m1 m3}] pads painted
    list $pads [sorted $painted]
} -result {{m1 {m1 0.84 1.84 1.16 2.16} m3 {m3 0.75 1.75 1.25 2.25}} {{m1 0.840 1.840 1.160 2.160} {m2 0.815 1.815 1.185 2.185} {m3 0.750 1.750 1.250 2.250} {via1 0.870 1.870 1.130 2.130} {via2 0.860 1.860 1.140 2.140}}}

# A route paints no pad on its own metal at an end, so the corner is compared without it.
test drawing-10.3 {a corner paints the via stack that a route paints at its end, with the pad of the route's metal added} -body {
    lmap route {
        {hbprim::route m4 {m3 0 0 0.5 0.5} {m4 0 5 0.5 5.5}}
        {hbprim::route m3 {m1 0 0 0.32 0.32} {m3 0 5 0.5 5.5}}
    } corner {
        {hbprim::corner {0.25 0.25} m3 m4}
        {hbprim::corner {0.16 0.16} m1 m3}
    } metal {m4 m3} {
        set stack [lsearch -all -inline -not -index 0 -exact [lindex [draw $route] 1] $metal]
        lassign [draw $corner] pads painted
        list [expr {[sorted $stack] eq [sorted [lsearch -all -inline -not -index 0 -exact $painted $metal]]}] \
            [sorted [on_layer $painted $metal]] [dict get $pads $metal]
    }
} -result {{1 {{m4 0.000 0.000 0.500 0.500}} {m4 0.0 0.0 0.5 0.5}} {1 {{m3 -0.090 -0.090 0.410 0.410}} {m3 -0.09 -0.09 0.41 0.41}}}

test drawing-10.4 {a corner paints and returns the same with its two metals in either order} -body {
    lmap pair {{m3 m4} {m1 m3} {m2 m4}} {
        lassign [draw [list hbprim::corner {1.005 -2} {*}$pair]] up painted_up
        lassign [draw [list hbprim::corner {1.005 -2} {*}[lreverse $pair]]] down painted_down
        list [expr {[sorted $painted_up] eq [sorted $painted_down]}] \
            [expr {[lsort -stride 2 $up] eq [lsort -stride 2 $down]}]
    }
} -result {{1 1} {1 1} {1 1}}

test drawing-10.5 {an m4 wire and an m3 wire that end on a corner's pads meet at its point and add no vias} -body {
    lassign [draw {
        set corner [hbprim::corner {1 2} m3 m4]
        list [hbprim::route m4 {m4 -5 1.75 -4 2.25} [dict get $corner m4]] \
            [hbprim::route m3 [dict get $corner m3] {m3 0.75 -5 1.25 -4}]
    }] wires painted
    list $wires [llength $painted] [sorted [on_layer $painted via3]]
} -result {{{m4 -4.5 1.75 1.25 2.25} {m3 0.75 -4.5 1.25 2.25}} 5 {{via3 0.840 1.840 1.160 2.160}}}

test drawing-10.6 {a corner on one metal twice is refused} -body {
    hbprim::corner {1 2} m3 m3
} -returnCodes error -result {hbprim: a corner joins two different metals, not m3 and m3}

test drawing-10.7 {a corner to m5 or from li is refused} -body {
    list [catch {hbprim::corner {1 2} m3 m5} message] $message \
        [catch {hbprim::corner {1 2} li m2} message] $message
} -result {1 {hbprim: route layer must be one of m1 m2 m3 m4, not 'm5'} 1 {hbprim: route layer must be one of m1 m2 m3 m4, not 'li'}}

test drawing-10.8 {a corner 2.5 nm off the grid in x or in y is refused} -body {
    list [catch {hbprim::corner {1.0025 2} m3 m4} message] $message \
        [catch {hbprim::corner {1 2.0025} m3 m4} message] $message
} -result {1 {hbprim: 1.0025 um is off the 5 nm grid} 1 {hbprim: 2.0025 um is off the 5 nm grid}}

test drawing-10.9 {a corner at a point of one number is refused} -body {
    hbprim::corner 1 m3 m4
} -returnCodes error -result {hbprim: a corner needs a point {x y}, not '1'}

test drawing-10.10 {a corner at a word is refused} -body {
    hbprim::corner here m3 m4
} -returnCodes error -result {hbprim: a corner needs a point {x y}, not 'here'}

test drawing-10.11 {a corner at a point with a word for y is refused} -body {
    hbprim::corner {1 y} m3 m4
} -returnCodes error -result {hbprim: a corner needs a point {x y}, not '1 y'}

# cell views
set scratch_parent [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [makeDirectory hbprim-drawing-[pid] $scratch_parent]

# Writes CELL.mag into the scratch folder with the header lines given and the label lines
# given, and returns its path.
proc mag_file {cell header labels} {
    set text [join $header \n]
    append text "\ntimestamp 1700000000\n<< metal2 >>\nrect 0 0 400 200\n<< labels >>\n"
    append text [join $labels \n] "\n<< end >>\n"
    return [makeFile $text $cell.mag $::scratch]
}

set mag_header {magic {tech sky130A} {magscale 1 2}}
set ports_mag [mag_file hb_cell $mag_header {
    {rlabel metal2 0 0 400 200 0 A}
    {port 1 nsew signal input}
    {rlabel metal1 100 100 100 100 0 NOTE}
    {rlabel metal3 -200 601 -1 800 0 B}
    {port 2 nsew signal output}
}]

test drawing-11.1 {the ports of a cell view are its port labels in microns, the plain label left out} -body {
    hbprim::mag_ports $ports_mag
} -result {A {{m2 0.0 0.0 2.0 1.0}} B {{m3 -1.0 3.005 -0.005 4.0}}}

test drawing-11.2 {two port labels of one name on metal1 and metal4 give one pin of two boxes} -body {
    hbprim::mag_ports [mag_file twice $mag_header {
        {rlabel metal1 0 0 400 200 0 VSS}
        {port 1 nsew ground bidirectional}
        {rlabel metal4 1000 0 1200 2000 0 VSS}
        {port 1 nsew ground bidirectional}
    }]
} -result {VSS {{m1 0.0 0.0 2.0 1.0} {m4 5.0 0.0 6.0 10.0}}}

set locali_mag [mag_file locali $mag_header {{rlabel locali 0 0 400 200 0 A} {port 1 nsew}}]
test drawing-11.3 {a port on locali is refused} -body {
    hbprim::mag_ports $locali_mag
} -returnCodes error -result "hbprim: port A of $locali_mag is on locali, not on metal1 to metal4"

set garbled_mag [mag_file garbled $mag_header {{rlabel metal2 0 0 4x0 200 0 A} {port 1 nsew}}]
test drawing-11.4 {a label line with a word for a corner is refused} -body {
    hbprim::mag_ports $garbled_mag
} -returnCodes error -result "hbprim: $garbled_mag has a label line that cannot be read: 'rlabel metal2 0 0 4x0 200 0 A'"

set missing_mag [file join $scratch missing.mag]
test drawing-11.5 {a cell view that was not built is refused} -body {
    hbprim::mag_ports $missing_mag
} -returnCodes error -result "hbprim: no cell view $missing_mag to place, build it first"

set headless_mag [mag_file headless {{tech sky130A} {magscale 1 2}} {{rlabel metal2 0 0 400 200 0 A} {port 1 nsew}}]
test drawing-11.6 {a file whose first line is not magic is refused} -body {
    hbprim::mag_ports $headless_mag
} -returnCodes error -result "hbprim: $headless_mag is not a Magic cell view"

set lambda_mag [mag_file lambda {magic {tech sky130A} {magscale 1 1}} {{rlabel metal2 0 0 400 200 0 A} {port 1 nsew}}]
test drawing-11.7 {a cell view in 10 nm units (magscale 1 1) is refused} -body {
    hbprim::mag_ports $lambda_mag
} -returnCodes error -result "hbprim: $lambda_mag has no magscale of the 5 nm grid"

set unscaled_mag [mag_file unscaled {magic {tech sky130A}} {{rlabel metal2 0 0 400 200 0 A} {port 1 nsew}}]
test drawing-11.8 {a cell view without a magscale line is refused} -body {
    hbprim::mag_ports $unscaled_mag
} -returnCodes error -result "hbprim: $unscaled_mag has no magscale of the 5 nm grid"

set portless_mag [mag_file portless $mag_header {{rlabel metal2 0 0 400 200 0 A}}]
test drawing-11.9 {a cell view whose labels are not ports is refused} -body {
    hbprim::mag_ports $portless_mag
} -returnCodes error -result "hbprim: $portless_mag has no ports"

set line_mag [mag_file line $mag_header {{rlabel metal2 0 0 0 200 0 A} {port 1 nsew}}]
test drawing-11.10 {a port label of no width is refused} -body {
    hbprim::mag_ports $line_mag
} -returnCodes error -result "hbprim: port A of $line_mag is a point or a line, not a box"

set point_mag [mag_file point $mag_header {{rlabel metal2 100 100 100 100 0 A} {port 1 nsew}}]
test drawing-11.11 {a port label at a point is refused} -body {
    hbprim::mag_ports $point_mag
} -returnCodes error -result "hbprim: port A of $point_mag is a point or a line, not a box"

set font_mag [mag_file font $mag_header {{flabel metal2 s 0 0 400 200 0 FreeSans 80 0 0 0 A} {port 1 nsew}}]
test drawing-11.12 {a font label is refused} -body {
    hbprim::mag_ports $font_mag
} -returnCodes error -result "hbprim: $font_mag has a font label, which place cannot read: 'flabel metal2 s 0 0 400 200 0 FreeSans 80 0 0 0 A'"

# placements
# Stand-ins for a placement: getcell records its arguments and leaves the box on OUTLINE,
# given in 5 nm units as Magic's box values returns it. The script finds the cell views in
# $::scratch.
proc place_draw {outline script} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $::root lib]]
        $child eval [list set ::outline $outline]
        $child eval [list set ::scratch $::scratch]
        $child eval {
            namespace eval ::magic {}
            set ::placed {}
            set ::box {}
            proc ::magic::box {values args} {
                if {[llength $args] == 0} {
                    return $::box
                }
                set ::box $args
            }
            proc ::magic::getcell {args} {
                lappend ::placed [list $::box $args]
                set ::box $::outline
            }
            package require hbprim
        }
        set result [$child eval $script]
        set placed [$child eval {set ::placed}]
    } finally {
        interp delete $child
    }
    return [list $result $placed]
}

test drawing-12.1 {a cell placed at 12.5 3 is fetched with its origin on that point in 5 nm units} -body {
    lindex [place_draw {2300 600 3300 1400} {hbprim::place hb_cell -at {12.5 3} -from $::scratch}] 1
} -result {{{0i 0i 0i 0i} {hb_cell child 0 0 parent 2500i 600i}}}

test drawing-12.2 {a placed cell returns Magic's box as its outline and its ports moved by -at} -body {
    lindex [place_draw {2300 600 3300 1400} {hbprim::place hb_cell -at {12.5 3} -from $::scratch}] 0
} -result {bbox {11.5 3.0 16.5 7.0} pins {A {{m2 12.5 3.0 14.5 4.0}} B {{m3 11.5 6.005 12.495 7.0}}}}

test drawing-12.3 {every pin of a cell placed at an odd place is its port moved by exactly -at, on the grid} -body {
    set at {0.015 -1.115}
    set pins [dict get [lindex [place_draw {0 0 1 1} {hbprim::place hb_cell -at {0.015 -1.115} -from $::scratch}] 0] pins]
    set moved {}
    set bad {}
    dict for {name boxes} [hbprim::mag_ports $ports_mag] {
        foreach box $boxes placed [dict get $pins $name] {
            lassign $at x y
            lappend moved [expr {[lrange $placed 1 end] eq [lmap value [lrange $box 1 end] offset [list $x $y $x $y] {
                hbprim::snap [expr {$value + $offset}]
            }]}]
            lappend bad {*}[unclean [lrange $placed 1 end]]
        }
    }
    list [dict keys $pins] $moved $bad
} -result {{A B} {1 1} {}}

test drawing-12.4 {a cell placed without -at keeps the ports of its cell view} -body {
    set pins [dict get [lindex [place_draw {0 0 1 1} {hbprim::place hb_cell -from $::scratch}] 0] pins]
    expr {$pins eq [hbprim::mag_ports $ports_mag]}
} -result 1

test drawing-12.5 {a placement 2.5 nm off the grid is refused before anything is placed} -body {
    place_draw {0 0 1 1} {
        list [catch {hbprim::place hb_cell -at {12.5025 3} -from $::scratch} message] $message
    }
} -result {{1 {hbprim: 12.5025 um is off the 5 nm grid}} {}}

test drawing-12.6 {a placement 2.5 nm off the grid is refused} -body {
    hbprim::place hb_cell -at {12.5 3.0025} -from $scratch
} -returnCodes error -result {hbprim: 3.0025 um is off the 5 nm grid}

test drawing-12.7 {an unknown placement option is refused} -body {
    hbprim::place hb_cell -to {12.5 3} -from $scratch
} -returnCodes error -result {hbprim: unknown option -to, expected one of -at -from}

test drawing-12.8 {a cell name with a path or a dash in it is refused} -body {
    list [catch {hbprim::place ../hb_cell -from $scratch} message] $message \
        [catch {hbprim::place hb-cell -from $scratch} message] $message
} -result {1 {hbprim: '../hb_cell' is not a usable net name} 1 {hbprim: 'hb-cell' is not a usable net name}}

test drawing-12.9 {a cell that was not built is refused before anything is placed} -body {
    place_draw {0 0 1 1} {
        list [catch {hbprim::place hb_missing -from $::scratch} message] $message
    }
} -result [list [list 1 "hbprim: no cell view [file join $scratch hb_missing.mag] to place, build it first"] {}]

removeDirectory hbprim-drawing-[pid] $scratch_parent

# pin boxes of a part

set part {bbox {0 0 10 10} pins {VSS {{m2 0 0 10 0.32} {m1 0 0 10 0.23} {m1 0 9.77 10 10}} OUT {{m2 0 5 10 5.32}}}}

test drawing-13.1 {pin takes the first box of a net on a layer, or the one numbered} -body {
    list [hbprim::pin $part VSS m1] [hbprim::pin $part VSS m1 1] [hbprim::pin $part VSS m2] [hbprim::pin $part OUT m2]
} -result {{m1 0 0 10 0.23} {m1 0 9.77 10 10} {m2 0 0 10 0.32} {m2 0 5 10 5.32}}

test drawing-13.2 {pin refuses a net the part does not have} -body {
    hbprim::pin $part VDD m2
} -returnCodes error -result {hbprim: the part has no pin VDD}

test drawing-13.3 {pin refuses a layer or a number past the boxes it has} -body {
    list [catch {hbprim::pin $part OUT m3} message] $message \
        [catch {hbprim::pin $part VSS m1 2} message] $message \
        [catch {hbprim::pin $part VSS m1 -1} message] $message \
        [catch {hbprim::pin $part VSS m1 x} message] $message
} -result {1 {hbprim: the part has no m3 box 0 of OUT} 1 {hbprim: the part has no m1 box 2 of VSS} 1 {hbprim: the part has no m1 box -1 of VSS} 1 {hbprim: the part has no m1 box x of VSS}}

# A skipped test counts as a failure, as in tests/all.tcl.
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
