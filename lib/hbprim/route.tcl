# Straight wires between pin boxes, with via stacks down or up to each box's layer.
#
# A route runs on one metal from one pin box to another that faces it across x or across y.
# At each end it stops half a landing pad inside the box's near edge, or at the box's centre
# when the box is thinner than that, and stacks vias there from the box's layer to its own,
# with a square landing pad on every layer between. The wire is returned as a pin box, so a
# later route can start from it.

proc hbprim::route_layer {layer} {
    set metals [rule route_metals]
    if {$layer ni $metals} {
        error "hbprim: route layer must be one of $metals, not '$layer'"
    }
    return [lsearch -exact $metals $layer]
}

proc hbprim::pin_check {box} {
    set metals [rule route_metals]
    if {![string is list $box] || [llength $box] != 5 || [lindex $box 0] ni $metals} {
        error "hbprim: a pin box must be {layer x0 y0 x1 y1} on one of $metals, not '$box'"
    }
    foreach value [lrange $box 1 4] {
        if {![string is double -strict $value]} {
            error "hbprim: a pin box must be {layer x0 y0 x1 y1} on one of $metals, not '$box'"
        }
        units $value
    }
    lassign $box layer x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "hbprim: pin box '$box' is empty or inverted"
    }
}

# The plan of a route: direction, the place across it and the two end points along it.
proc hbprim::route_plan {layer from to arguments} {
    set index [route_layer $layer]
    set pad [dict get [rule route_pad] $layer]
    set options [options [dict create width $pad along {}] $arguments]
    set width [dict get $options width]
    set along [dict get $options along]
    pin_check $from
    pin_check $to
    positive "route width" $width
    units $width
    if {$width < $pad - 1e-9} {
        error "hbprim: a $layer route needs a width of at least $pad um to hold its vias, not $width"
    }

    # facing ranges in x (a vertical wire) or y (a horizontal wire)
    lassign [lrange $from 1 4] a0 b0 a1 b1
    lassign [lrange $to 1 4] c0 d0 c1 d1
    set x_low [expr {max($a0, $c0)}]
    set x_high [expr {min($a1, $c1)}]
    set y_low [expr {max($b0, $d0)}]
    set y_high [expr {min($b1, $d1)}]
    set x_faces [expr {$x_high > $x_low + 1e-9}]
    set y_faces [expr {$y_high > $y_low + 1e-9}]
    if {$x_faces && $y_faces} {
        error "hbprim: pin boxes '$from' and '$to' overlap, so there is no wire to draw"
    }
    if {!$x_faces && !$y_faces} {
        error "hbprim: pin boxes '$from' and '$to' face each other neither across x nor across y, so no straight wire joins them"
    }
    if {$x_faces} {
        set direction v
        lassign [list $x_low $x_high] low high
        set spans [list [list $b0 $b1] [list $d0 $d1]]
    } else {
        set direction h
        lassign [list $y_low $y_high] low high
        set spans [list [list $a0 $a1] [list $c0 $c1]]
    }
    if {$along eq ""} {
        set along [snap [expr {($low + $high) / 2.0}]]
    } elseif {![string is double -strict $along]} {
        error "hbprim: -along must be a number, not '$along'"
    } else {
        units $along
        if {$along < $low - 1e-9 || $along > $high + 1e-9} {
            error "hbprim: -along $along is outside $low to $high, where the pin boxes face each other"
        }
    }

    # end points, each half a pad inside the near edge of its box or at its centre
    lassign $spans first second
    set ends {}
    foreach span [list $first $second] other [list $second $first] box [list $from $to] {
        lassign $span s0 s1
        set inset [expr {[dict get [rule route_pad] [lindex $box 0]] / 2.0}]
        set centre [expr {($s0 + $s1) / 2.0}]
        if {[lindex $other 0] >= $s1} {
            lappend ends [snap [expr {max($s1 - $inset, $centre)}]]
        } else {
            lappend ends [snap [expr {min($s0 + $inset, $centre)}]]
        }
    }

    return [dict create layer $layer index $index width $width direction $direction \
        along $along ends $ends layers [list [lindex $from 0] [lindex $to 0]]]
}

# Vias and landing pads at x y from metal index a to metal index b, the wire's own layer left out.
proc hbprim::via_stack {x y from_index to_index wire_index} {
    set metals [rule route_metals]
    set vias [rule route_vias]
    set low [expr {min($from_index, $to_index)}]
    set high [expr {max($from_index, $to_index)}]
    for {set k $low} {$k <= $high} {incr k} {
        set metal [lindex $metals $k]
        if {$k != $wire_index} {
            set half [expr {[dict get [rule route_pad] $metal] / 2.0}]
            rect $metal [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
                [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
        }
        if {$k < $high} {
            lassign [lindex $vias $k] via size
            set half [expr {$size / 2.0}]
            rect $via [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
                [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
        }
    }
}

# hbprim::route LAYER FROM TO ?-width W? ?-along V?
proc hbprim::route {layer from to args} {
    set plan [route_plan $layer $from $to $args]
    foreach key {index width direction along ends layers} {
        set $key [dict get $plan $key]
    }
    lassign $ends first second
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set half [expr {$width / 2.0}]
    set across0 [snap [expr {$along - $half}]]
    set across1 [snap [expr {$across0 + $width}]]
    set length0 [snap [expr {$low - $half}]]
    set length1 [snap [expr {$high + $half}]]
    if {$direction eq "v"} {
        set wire [list $layer $across0 $length0 $across1 $length1]
    } else {
        set wire [list $layer $length0 $across0 $length1 $across1]
    }

    rect {*}$wire
    foreach end $ends box_layer $layers {
        set point [expr {$direction eq "v" ? [list $along $end] : [list $end $along]}]
        via_stack {*}$point [route_layer $box_layer] $index $index
    }
    return $wire
}

# hbprim::corner {X Y} LAYER LAYER
# Landing pads and the vias between two metals at a point, where a wire on one meets a wire
# on the other. Returns the pad on each metal as a pin box, so that a route can end on it.
proc hbprim::corner {point low high} {
    if {![string is list $point] || [llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
        error "hbprim: a corner needs a point {x y}, not '$point'"
    }
    lassign $point x y
    units $x
    units $y
    set from [route_layer $low]
    set to [route_layer $high]
    if {$from == $to} {
        error "hbprim: a corner joins two different metals, not $low and $high"
    }
    via_stack $x $y $from $to -1

    set pads {}
    foreach index [list $from $to] {
        set metal [lindex [rule route_metals] $index]
        set half [expr {[dict get [rule route_pad] $metal] / 2.0}]
        dict set pads $metal [list $metal [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
            [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
    }
    return $pads
}

# hbprim::pin PART NET LAYER ?INDEX?
# A part's pin box of one net on one layer, the first or the one numbered, to route from.
proc hbprim::pin {part net layer {index 0}} {
    if {![dict exists $part pins $net]} {
        error "hbprim: the part has no pin $net"
    }
    set boxes [lsearch -all -inline -index 0 -exact [dict get $part pins $net] $layer]
    if {![string is integer -strict $index] || $index < 0 || [llength $boxes] <= $index} {
        error "hbprim: the part has no $layer box $index of $net"
    }
    return [lindex $boxes $index]
}
