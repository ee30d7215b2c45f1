# One row of MOS fingers on a single diffusion strip, the building block of mirror and diffpair.
#
# Fingers share their source and drain regions with their neighbours. Every source or drain
# region carries a contact column strapped in li and met1. A gate is contacted at the top or
# bottom of its finger, and the contacts of one net on one side are joined by an li bar.

namespace eval hbprim {
    # source and drain region width, contact inset, gate contact offsets (um)
    variable sd_width 0.29
    variable contact_inset 0.06
    variable gate_pad 0.485
    variable gate_contact_low 0.235
    variable gate_contact_high 0.405
    variable endcap 0.13
}

# Pitch of one finger and the length of a row of n fingers.
proc hbprim::row_pitch {length} {
    variable sd_width
    return [expr {$length + $sd_width}]
}

proc hbprim::row_length {length fingers} {
    variable sd_width
    return [snap [expr {$fingers * $length + ($fingers + 1) * $sd_width}]]
}

# Centre of source/drain column k and left edge of finger k, for a row starting at x.
proc hbprim::column_x {x length k} {
    variable sd_width
    return [snap [expr {$x + $k * ($length + $sd_width) + $sd_width / 2.0}]]
}

proc hbprim::finger_x {x length k} {
    variable sd_width
    return [snap [expr {$x + $sd_width + $k * ($length + $sd_width)}]]
}

# Gates: a list of {net side ?group?} with side t or b. Fingers of one net, side and group
# share one bar, so a group keeps two dummies of the same net apart. Columns: a list of nets,
# one longer than the gates. Returns the diffusion box, the columns as {x net} and the
# li gate bars as {net side x0 y0 x1 y1}.
proc hbprim::mos_row {device x y width length gates columns} {
    variable sd_width
    variable contact_inset
    variable gate_pad
    variable gate_contact_low
    variable gate_contact_high
    variable endcap

    set info [device $device]
    set fingers [llength $gates]
    if {[llength $columns] != $fingers + 1} {
        error "hbprim: a row of $fingers fingers needs [expr {$fingers + 1}] source/drain nets"
    }
    row_check $gates
    set x1 [expr {$x + [row_length $length $fingers]}]
    set top [expr {$y + $width}]

    # diffusion and source/drain columns
    rect [dict get $info diff] $x $y $x1 $top
    set column_list {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set cx [column_x $x $length $k]
        set c0 [snap [expr {$cx - 0.085}]]
        set c1 [snap [expr {$cx + 0.085}]]
        set cy0 [expr {$y + $contact_inset}]
        set cy1 [expr {$top - $contact_inset}]
        rect [dict get $info contact] $c0 $cy0 $c1 $cy1
        rect li $c0 [expr {$y - 0.02}] $c1 [expr {$top + 0.02}]
        rect mcon $c0 $cy0 $c1 $cy1
        rect m1 [snap [expr {$cx - 0.115}]] $y [snap [expr {$cx + 0.115}]] $top
        lappend column_list [list $cx [lindex $columns $k]]
    }

    # gate fingers with their contacts
    set bars {}
    for {set k 0} {$k < $fingers} {incr k} {
        lassign [lindex $gates $k] net side group
        set gx [finger_x $x $length $k]
        set gx1 [expr {$gx + $length}]
        if {$side eq "t"} {
            rect poly $gx [expr {$y - $endcap}] $gx1 [expr {$top + $gate_pad}]
            set py0 [expr {$top + $gate_contact_low}]
            set py1 [expr {$top + $gate_contact_high}]
        } else {
            rect poly $gx [expr {$y - $gate_pad}] $gx1 [expr {$top + $endcap}]
            set py0 [expr {$y - $gate_contact_high}]
            set py1 [expr {$y - $gate_contact_low}]
        }
        rect pc [expr {$gx + 0.08}] $py0 [expr {$gx1 - 0.08}] $py1
        rect li $gx $py0 $gx1 $py1

        set key [list $net $side $group]
        if {[dict exists $bars $key]} {
            lassign [dict get $bars $key] first last
            dict set bars $key [list [expr {min($first, $k)}] [expr {max($last, $k)}] $py0 $py1]
        } else {
            dict set bars $key [list $k $k $py0 $py1]
        }
    }

    # li bars joining the gate contacts of each net and side. A bar reaches into a source or
    # drain column of its own net beside it or inside it, which is how a dummy is tied off and
    # how a diode-connected gate meets its drain.
    set bar_list {}
    dict for {key span} $bars {
        lassign $key net side group
        lassign $span first last py0 py1
        set b0 [finger_x $x $length $first]
        set b1 [expr {[finger_x $x $length $last] + $length}]
        for {set k $first} {$k <= $last + 1} {incr k} {
            if {[lindex $columns $k] ne $net} {
                continue
            }
            set cx [column_x $x $length $k]
            set c0 [snap [expr {$cx - 0.085}]]
            set c1 [snap [expr {$cx + 0.085}]]
            set b0 [expr {min($b0, $c0)}]
            set b1 [expr {max($b1, $c1)}]
            if {$side eq "t"} {
                rect li $c0 $top $c1 $py1
            } else {
                rect li $c0 $py0 $c1 $y
            }
        }
        rect li $b0 $py0 $b1 $py1
        lappend bar_list [list $net $side $b0 $py0 $b1 $py1 $first $last]
    }

    return [dict create diff [list $x $y $x1 $top] columns $column_list bars $bar_list]
}

# Refuses a row where the gate bar of one net would run over a contact of another net.
proc hbprim::row_check {gates} {
    set spans {}
    set k 0
    foreach gate $gates {
        lassign $gate net side group
        if {$side ni {t b}} {
            error "hbprim: gate side must be t or b, not '$side'"
        }
        set bar [list $net $group]
        if {[dict exists $spans $side $bar]} {
            dict set spans $side $bar [list [lindex [dict get $spans $side $bar] 0] $k]
        } else {
            dict set spans $side $bar [list $k $k]
        }
        incr k
    }
    set k 0
    foreach gate $gates {
        lassign $gate net side group
        dict for {other span} [dict get $spans $side] {
            lassign $span first last
            if {$other ne [list $net $group] && $k >= $first - 1 && $k <= $last + 1} {
                error "hbprim: the gate bar of [lindex $other 0] on side $side would run into the gate of $net"
            }
        }
        incr k
    }
}

# Runs a met1 line at x from the edge of a row (or a gate bar) to a met2 rail at
# rail_y0..rail_y1, with a via1 at the rail.
proc hbprim::column_to_rail {cx row_edge rail_y0 rail_y1} {
    set via_y0 [snap [expr {($rail_y0 + $rail_y1) / 2.0 - 0.13}]]
    set via_y1 [expr {$via_y0 + 0.26}]
    set w0 [snap [expr {$cx - 0.115}]]
    set w1 [snap [expr {$cx + 0.115}]]
    if {$rail_y0 > $row_edge} {
        rect m1 $w0 $row_edge $w1 [expr {$via_y1 + 0.03}]
    } else {
        rect m1 $w0 [expr {$via_y0 - 0.03}] $w1 $row_edge
    }
    rect m1 [snap [expr {$cx - 0.13}]] [expr {$via_y0 - 0.03}] [snap [expr {$cx + 0.13}]] [expr {$via_y1 + 0.03}]
    rect via1 [snap [expr {$cx - 0.13}]] $via_y0 [snap [expr {$cx + 0.13}]] $via_y1
}

# Gate bar to rail: an mcon on the bar at the centre of each of its fingers and a met1 line
# from there to the rail.
proc hbprim::bar_to_rail {x length bar rail_y0 rail_y1} {
    lassign $bar net side b0 py0 b1 py1 first last
    for {set k $first} {$k <= $last} {incr k} {
        set cx [snap [expr {[finger_x $x $length $k] + $length / 2.0}]]
        rect mcon [expr {$cx - 0.085}] $py0 [expr {$cx + 0.085}] $py1
        if {$rail_y0 > $py1} {
            column_to_rail $cx [expr {$py0 - 0.06}] $rail_y0 $rail_y1
        } else {
            column_to_rail $cx [expr {$py1 + 0.06}] $rail_y0 $rail_y1
        }
    }
}

# met1 jumper at x between two met2 rails, with a via1 at each.
proc hbprim::jumper {cx rail_a rail_b} {
    lassign $rail_a a0 a1
    lassign $rail_b b0 b1
    set low [expr {min($a0, $b0)}]
    set high [expr {max($a1, $b1)}]
    rect m1 [snap [expr {$cx - 0.13}]] $low [snap [expr {$cx + 0.13}]] $high
    foreach {y0 y1} [list $a0 $a1 $b0 $b1] {
        rect via1 [snap [expr {$cx - 0.13}]] [expr {$y0 + 0.03}] [snap [expr {$cx + 0.13}]] [expr {$y1 - 0.03}]
    }
}
