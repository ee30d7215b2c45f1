# Current mirror: units of an even number of fingers interdigitated on one diffusion strip,
# with dummies at both ends tied to the source, inside a guard ring of the device's type.
#
# Each unit has its drain in the middle and its source at both ends, so neighbouring units
# share a source region. The first group of the ratio list is the diode-connected input, its
# drain joined to the gate bar over the row. Drains run up in met1 to one met2 rail per output,
# sources run down to the source rail, so every unit of a group sees the same wiring.

namespace eval hbprim {
    # clearances inside the ring and between rails (um)
    variable ring_margin 0.45
    variable rail_height 0.32
    variable rail_pitch 0.6
    variable rail_gap 0.2
    variable ring_width 0.29
}

# Common-centroid order of units in one dimension: half of each group interleaved by
# proportion, the odd units in the middle, and the half mirrored.
proc hbprim::centroid_order {counts} {
    set half {}
    set group 0
    foreach count $counts {
        set h [expr {$count / 2}]
        for {set j 0} {$j < $h} {incr j} {
            lappend half [list [expr {($j + 0.5) / $h}] $group]
        }
        incr group
    }
    set left [lmap item [lsort -real -index 0 [lsort -integer -index 1 $half]] {lindex $item 1}]
    set middle {}
    set group 0
    foreach count $counts {
        if {$count % 2} {
            lappend middle $group
        }
        incr group
    }
    return [concat $left $middle [lreverse $left]]
}

proc hbprim::mirror_plan {device arguments} {
    set info [device $device]
    set defaults {w 2 l 1 fingers 2 ratio {1 4} dummies 1 nets {} source {} ring 1 pattern {} at {0 0}}
    set options [options $defaults $arguments]
    dict with options {}

    check_size $device $w $l
    count "fingers" $fingers 2
    if {$fingers % 2} {
        error "hbprim: a mirror unit needs an even finger count (source at both ends), not $fingers"
    }
    flag_list "ratio" $ratio
    if {[llength $ratio] < 2} {
        error "hbprim: a mirror ratio needs an input and at least one output, not '$ratio'"
    }
    foreach entry $ratio {
        count "ratio entry" $entry 1
    }
    count "dummies" $dummies 0
    if {$ring ni {0 1}} {
        error "hbprim: ring must be 0 or 1, not '$ring'"
    }
    if {$source eq ""} {
        set source [expr {[dict get $info polarity] eq "n" ? "VSS" : "VDD"}]
    }
    if {$nets eq ""} {
        set nets [list IN OUT]
        for {set k 2} {$k < [llength $ratio]} {incr k} {
            lappend nets OUT$k
        }
    }
    if {[llength $nets] != [llength $ratio]} {
        error "hbprim: mirror needs one net for each ratio entry, got '$nets' for '$ratio'"
    }
    foreach net [concat $nets [list $source]] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "hbprim: '$net' is not a usable net name"
        }
    }
    if {[llength [lsort -unique [concat $nets [list $source]]]] != [llength $nets] + 1} {
        error "hbprim: mirror nets '$nets' and source '$source' must all differ"
    }
    if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
        error "hbprim: -at must be {x y}, not '$at'"
    }
    units [lindex $at 0]
    units [lindex $at 1]

    # unit order
    if {$pattern eq ""} {
        set order [centroid_order $ratio]
    } else {
        set order {}
        foreach letter [split $pattern ""] {
            set group [expr {[scan $letter %c] - 65}]
            if {$group < 0 || $group >= [llength $ratio]} {
                error "hbprim: pattern '$pattern' uses '$letter', outside A to [format %c [expr {64 + [llength $ratio]}]]"
            }
            lappend order $group
        }
        set group 0
        foreach entry $ratio {
            if {[llength [lsearch -all $order $group]] != $entry} {
                error "hbprim: pattern '$pattern' does not hold $entry units of [format %c [expr {65 + $group}]]"
            }
            incr group
        }
    }

    # fingers and source/drain regions; dummies take the outer regions of the source net
    set gate [lindex $nets 0]
    set gates {}
    set columns [list $source]
    for {set k 0} {$k < $dummies} {incr k} {
        lappend gates [list $source b left]
        lappend columns $source
    }
    foreach group $order {
        for {set k 0} {$k < $fingers} {incr k} {
            lappend gates [list $gate t]
            lappend columns [expr {$k % 2 ? $source : [lindex $nets $group]}]
        }
    }
    for {set k 0} {$k < $dummies} {incr k} {
        lappend gates [list $source b right]
        lappend columns $source
    }

    dict set options source $source
    dict set options nets $nets
    dict set options order $order
    dict set options gates $gates
    dict set options columns $columns
    dict set options info $info
    return $options
}

# hbprim::mirror DEVICE ?-w W? ?-l L? ?-fingers F? ?-ratio {1 4}? ?-dummies D? ?-nets {IN OUT}?
#     ?-source VSS? ?-ring 0|1? ?-pattern BBABB? ?-at {x y}?
proc hbprim::mirror {device args} {
    variable ring_margin
    variable rail_height
    variable rail_pitch
    variable rail_gap
    variable ring_width
    variable gate_pad

    set plan [mirror_plan $device $args]
    dict with plan {}
    set fingers_total [llength $gates]
    set row [row_length $l $fingers_total]
    set outputs [llength $nets]

    # vertical stack from the bottom: ring, source rail, row, one rail per net, ring
    lassign $at ax ay
    set inner_x0 [expr {$ax + $ring * $ring_width}]
    set inner_y0 [expr {$ay + $ring * $ring_width}]
    set rail_x0 $ax
    set row_x [expr {$inner_x0 + $ring_margin}]
    set source_rail_y [expr {$inner_y0 + $ring_margin}]
    set row_y [snap [expr {$source_rail_y + $rail_height + $rail_gap + $gate_pad}]]
    set first_rail_y [snap [expr {$row_y + $w + $gate_pad + $rail_gap}]]
    set inner_y1 [snap [expr {$first_rail_y + ($outputs - 1) * $rail_pitch + $rail_height + $ring_margin}]]
    set inner_x1 [snap [expr {$row_x + $row + $ring_margin}]]
    set outer_x1 [expr {$inner_x1 + $ring * $ring_width}]
    set outer_y1 [expr {$inner_y1 + $ring * $ring_width}]

    set drawn [mos_row $device $row_x $row_y $w $l $gates $columns]

    # rails
    set pins {}
    set rails [dict create $source [list $source_rail_y [expr {$source_rail_y + $rail_height}]]]
    set k 0
    foreach net $nets {
        set y0 [snap [expr {$first_rail_y + $k * $rail_pitch}]]
        dict set rails $net [list $y0 [expr {$y0 + $rail_height}]]
        incr k
    }
    dict for {net span} $rails {
        lassign $span y0 y1
        rect m2 $rail_x0 $y0 $outer_x1 $y1
        pin_add pins $net m2 $rail_x0 $y0 $outer_x1 $y1
    }

    # drains up, sources down
    foreach column [dict get $drawn columns] {
        lassign $column cx net
        lassign [dict get $rails $net] y0 y1
        if {$net eq $source} {
            column_to_rail $cx $row_y $y0 $y1
        } else {
            column_to_rail $cx [expr {$row_y + $w}] $y0 $y1
        }
    }

    # ring, tied to the source rail at both sides
    if {$ring} {
        set guard [guardring [dict get $info ring] [list $inner_x0 $inner_y0 $inner_x1 $inner_y1] -width $ring_width]
        lassign [dict get $rails $source] y0 y1
        foreach cx [list [expr {$inner_x0 - $ring_width / 2.0}] [expr {$inner_x1 + $ring_width / 2.0}]] {
            set cx [snap $cx]
            rect m1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
            rect via1 [expr {$cx - 0.13}] [expr {$y0 + 0.03}] [expr {$cx + 0.13}] [expr {$y1 - 0.03}]
        }
        set pins [merge_pins $pins [dict create $source [dict get $guard pins RING]]]
    }

    return [dict create bbox [list $ax $ay $outer_x1 $outer_y1] pins $pins \
        order $order gates $gates columns $columns]
}

# SPICE lines of a mirror, one per finger, dummies included.
proc hbprim::mirror_devices {device args} {
    set plan [mirror_plan $device $args]
    return [row_devices $device [dict get $plan w] [dict get $plan l] \
        [dict get $plan gates] [dict get $plan columns] [dict get $plan source] [dict get $plan source] M]
}

# One SPICE line per finger of a row, with the source terminal on the source net where the
# finger touches it.
proc hbprim::row_devices {device width length gates columns source body prefix} {
    set lines {}
    set k 0
    foreach gate $gates {
        set left [lindex $columns $k]
        set right [lindex $columns $k+1]
        if {$left eq $source} {
            set drain $right
            set origin $left
        } else {
            set drain $left
            set origin $right
        }
        incr k
        lappend lines [format "X%s%d %s %s %s %s sky130_fd_pr__%s W=%s L=%s" \
            $prefix $k $drain [lindex $gate 0] $origin $body $device $width $length]
    }
    return $lines
}
