# Single transistor of one or more fingers on one diffusion strip, with dummies tied to its
# source, drain and gate rails above the row and the source rail below, in a guard ring.

proc hbprim::transistor_plan {device arguments} {
    set defaults {w 2 l 1 fingers 2 dummies 1 nets {D G S} body {} ring 1 at {0 0}}
    set plan [mos_options $device $defaults $arguments]
    foreach key {fingers dummies nets body} {
        set $key [dict get $plan $key]
    }

    count "fingers" $fingers 1
    count "dummies" $dummies 0
    if {![string is list $nets] || [llength $nets] != 3} {
        error "hbprim: a transistor needs three nets {drain gate source}, not '$nets'"
    }
    lassign $nets drain gate source
    foreach net [concat $nets [list $body]] {
        net_check $net
    }
    if {[llength [lsort -unique $nets]] != 3} {
        error "hbprim: transistor nets '$nets' must differ"
    }
    if {$body eq $drain || $body eq $gate} {
        error "hbprim: transistor body '$body' must be the source or a net of its own, not the drain or the gate"
    }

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

    dict set plan gates $gates
    dict set plan columns $columns
    return $plan
}

# hbprim::transistor DEVICE ?-w W? ?-l L? ?-fingers F? ?-dummies D? ?-nets {D G S}?
#     ?-body VSS? ?-ring 0|1? ?-at {x y}?
proc hbprim::transistor {device args} {
    set plan [transistor_plan $device $args]
    lassign [dict get $plan nets] drain gate source

    set rail_nets [dict create $source $source $gate $gate $drain $drain]
    set layout [dict create \
        stack [list [list rail $source] {row 0} [list rail $gate] [list rail $drain]] \
        rows [list [list [dict get $plan gates] [dict get $plan columns]]] \
        rail_nets $rail_nets column_rails [list $rail_nets] \
        bar_rails [list [dict create $gate $gate]] tracks 0 jumpers {}]
    set drawn [mos_cell $plan $layout]
    return [dict create bbox [dict get $drawn bbox] pins [dict get $drawn pins]]
}

proc hbprim::transistor_devices {device args} {
    set plan [transistor_plan $device $args]
    return [row_devices $device [dict get $plan w] [dict get $plan l] [dict get $plan gates] \
        [dict get $plan columns] [lindex [dict get $plan nets] 2] [dict get $plan body] M]
}
