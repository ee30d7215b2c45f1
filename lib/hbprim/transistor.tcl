# Single transistor of one or more fingers on one diffusion strip, with dummies tied to its
# source, drain and gate rails above the row and the source rail below, in a guard ring.

proc hbprim::transistor_plan {device arguments} {
    set info [device $device]
    set defaults {w 2 l 1 fingers 2 dummies 1 nets {D G S} body {} ring 1 at {0 0}}
    set options [options $defaults $arguments]
    dict with options {}

    check_size $device $w $l
    count "fingers" $fingers 1
    count "dummies" $dummies 0
    if {$ring ni {0 1}} {
        error "hbprim: ring must be 0 or 1, not '$ring'"
    }
    if {[llength $nets] != 3} {
        error "hbprim: a transistor needs three nets {drain gate source}, not '$nets'"
    }
    lassign $nets drain gate source
    if {$body eq ""} {
        set body [expr {[dict get $info polarity] eq "n" ? "VSS" : "VDD"}]
    }
    foreach net [concat $nets [list $body]] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "hbprim: '$net' is not a usable net name"
        }
    }
    if {[llength [lsort -unique $nets]] != 3} {
        error "hbprim: transistor nets '$nets' must differ"
    }
    if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
        error "hbprim: -at must be {x y}, not '$at'"
    }
    units [lindex $at 0]
    units [lindex $at 1]

    # the source takes the outer regions, so an odd finger count ends on a drain
    set gates {}
    set columns [list $source]
    for {set k 0} {$k < $dummies} {incr k} {
        lappend gates [list $source b left]
        lappend columns $source
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [list $gate t]
        lappend columns [expr {$k % 2 ? $source : $drain}]
    }
    if {$dummies > 0 && [lindex $columns end] ne $source} {
        error "hbprim: a transistor with dummies needs an even finger count, so its dummies sit on the source, not $fingers"
    }
    for {set k 0} {$k < $dummies} {incr k} {
        lappend gates [list $source b right]
        lappend columns $source
    }

    dict set options body $body
    dict set options gates $gates
    dict set options columns $columns
    dict set options info $info
    return $options
}

# hbprim::transistor DEVICE ?-w W? ?-l L? ?-fingers F? ?-dummies D? ?-nets {D G S}?
#     ?-body VSS? ?-ring 0|1? ?-at {x y}?
proc hbprim::transistor {device args} {
    variable ring_margin
    variable rail_height
    variable rail_pitch
    variable rail_gap
    variable ring_width
    variable gate_pad

    set plan [transistor_plan $device $args]
    dict with plan {}
    lassign $nets drain gate source
    set row [row_length $l [llength $gates]]

    lassign $at ax ay
    set inner_x0 [expr {$ax + $ring * $ring_width}]
    set inner_y0 [expr {$ay + $ring * $ring_width}]
    set row_x [expr {$inner_x0 + $ring_margin}]
    set source_rail_y [expr {$inner_y0 + $ring_margin}]
    set row_y [snap [expr {$source_rail_y + $rail_height + $rail_gap + $gate_pad}]]
    set gate_rail_y [snap [expr {$row_y + $w + $gate_pad + $rail_gap}]]
    set drain_rail_y [snap [expr {$gate_rail_y + $rail_pitch}]]
    set inner_x1 [snap [expr {$row_x + $row + $ring_margin}]]
    set inner_y1 [snap [expr {$drain_rail_y + $rail_height + $ring_margin}]]
    set outer_x1 [expr {$inner_x1 + $ring * $ring_width}]
    set outer_y1 [expr {$inner_y1 + $ring * $ring_width}]

    set drawn [mos_row $device $row_x $row_y $w $l $gates $columns]

    set rails [dict create $source [list $source_rail_y [expr {$source_rail_y + $rail_height}]] \
        $gate [list $gate_rail_y [expr {$gate_rail_y + $rail_height}]] \
        $drain [list $drain_rail_y [expr {$drain_rail_y + $rail_height}]]]
    set pins {}
    dict for {net span} $rails {
        lassign $span y0 y1
        rect m2 $ax $y0 $outer_x1 $y1
        pin_add pins $net m2 $ax $y0 $outer_x1 $y1
    }
    foreach column [dict get $drawn columns] {
        lassign $column cx net
        set edge [expr {$net eq $source ? $row_y : $row_y + $w}]
        column_to_rail $cx $edge {*}[dict get $rails $net]
    }
    foreach bar [dict get $drawn bars] {
        if {[lindex $bar 0] eq $gate} {
            bar_to_rail $row_x $l $bar {*}[dict get $rails $gate]
        }
    }

    if {$ring} {
        set guard [guardring [dict get $info ring] [list $inner_x0 $inner_y0 $inner_x1 $inner_y1] -width $ring_width]
        set pins [merge_pins $pins [dict create $body [dict get $guard pins RING]]]
    }
    return [dict create bbox [list $ax $ay $outer_x1 $outer_y1] pins $pins]
}

proc hbprim::transistor_devices {device args} {
    set plan [transistor_plan $device $args]
    return [row_devices $device [dict get $plan w] [dict get $plan l] [dict get $plan gates] \
        [dict get $plan columns] [lindex [dict get $plan nets] 2] [dict get $plan body] M]
}
