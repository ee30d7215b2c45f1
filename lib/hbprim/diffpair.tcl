# Differential pair in two-dimensional common centroid: two rows of units on their own
# diffusion strips, with the rails of both rows between them, inside one guard ring.
#
# Units have an even number of fingers, the drain in the middle and the shared tail at both
# ends. In every row the A gates are contacted at the top and the B gates at the bottom. The
# lower row's drains run up to the rails DA_low and DB_low and the upper row's drains run down
# to DA_high and DB_high, so the two rows never share a met1 track. The whole cell maps onto
# itself when turned by 180 degrees with A and B exchanged, which keeps the wiring of the two
# halves alike.

proc hbprim::diffpair_plan {device arguments} {
    set info [device $device]
    set defaults {w 4 l 1 fingers 2 pattern ABBA/BAAB dummies 1 gates {INP INN}
        drains {DP DN} tail TAIL body {} ring 1 at {0 0}}
    set options [options $defaults $arguments]
    dict with options {}

    check_size $device $w $l
    count "fingers" $fingers 2
    if {$fingers % 2} {
        error "hbprim: a pair unit needs an even finger count (tail at both ends), not $fingers"
    }
    count "dummies" $dummies 0
    if {$ring ni {0 1}} {
        error "hbprim: ring must be 0 or 1, not '$ring'"
    }
    if {$body eq ""} {
        set body [expr {[dict get $info polarity] eq "n" ? "VSS" : "VDD"}]
    }
    if {[llength $gates] != 2 || [llength $drains] != 2} {
        error "hbprim: a pair needs two gate nets and two drain nets, not gates '$gates' and drains '$drains'"
    }
    set names [concat $gates $drains [list $tail $body]]
    foreach net $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $net]} {
            error "hbprim: '$net' is not a usable pair net name (letters and digits only)"
        }
    }
    if {[llength [lsort -unique $names]] != 6} {
        error "hbprim: pair nets '$names' must all differ"
    }
    if {[llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
        error "hbprim: -at must be {x y}, not '$at'"
    }
    units [lindex $at 0]
    units [lindex $at 1]

    # pattern: two rows of A and B units, common centroid in both directions
    set rows [split $pattern /]
    if {[llength $rows] != 2} {
        error "hbprim: pair pattern '$pattern' must have two rows, as in ABBA/BAAB"
    }
    if {[string length [lindex $rows 0]] != [string length [lindex $rows 1]] || [lindex $rows 0] eq ""} {
        error "hbprim: the rows of pair pattern '$pattern' must be of equal, non-zero length"
    }
    set sum {A {0 0 0} B {0 0 0}}
    set r 0
    foreach row $rows {
        set c 0
        foreach letter [split $row ""] {
            if {$letter ni {A B}} {
                error "hbprim: pair pattern '$pattern' may hold only A and B"
            }
            lassign [dict get $sum $letter] n sx sy
            dict set sum $letter [list [incr n] [expr {$sx + $c}] [expr {$sy + $r}]]
            incr c
        }
        incr r
    }
    lassign [dict get $sum A] na ax ay
    lassign [dict get $sum B] nb bx by
    if {$na != $nb || $na == 0} {
        error "hbprim: pair pattern '$pattern' must hold as many A units as B units"
    }
    if {$ax != $bx || $ay != $by} {
        error "hbprim: pair pattern '$pattern' is not common centroid"
    }

    # fingers and columns of each row; a dummy's gate is contacted on the side away from its
    # neighbour's gate bar and tied to the tail
    set row_plans {}
    foreach row $rows {
        set letters [split $row ""]
        set first_side [expr {[lindex $letters 0] eq "A" ? "b" : "t"}]
        set last_side [expr {[lindex $letters end] eq "A" ? "b" : "t"}]
        set row_gates {}
        set columns [list $tail]
        for {set k 0} {$k < $dummies} {incr k} {
            lappend row_gates [list $tail $first_side left]
            lappend columns $tail
        }
        foreach letter $letters {
            set index [expr {$letter eq "A" ? 0 : 1}]
            set side [expr {$letter eq "A" ? "t" : "b"}]
            for {set k 0} {$k < $fingers} {incr k} {
                lappend row_gates [list [lindex $gates $index] $side]
                lappend columns [expr {$k % 2 ? $tail : [lindex $drains $index]}]
            }
        }
        for {set k 0} {$k < $dummies} {incr k} {
            lappend row_gates [list $tail $last_side right]
            lappend columns $tail
        }
        row_check $row_gates
        lappend row_plans [list $row_gates $columns]
    }

    dict set options body $body
    dict set options rows $row_plans
    dict set options info $info
    return $options
}

# hbprim::diffpair DEVICE ?-w W? ?-l L? ?-fingers F? ?-pattern ABBA/BAAB? ?-dummies D?
#     ?-gates {INP INN}? ?-drains {DP DN}? ?-tail TAIL? ?-body VDD? ?-ring 0|1? ?-at {x y}?
proc hbprim::diffpair {device args} {
    variable ring_margin
    variable rail_height
    variable rail_pitch
    variable rail_gap
    variable ring_width
    variable gate_pad

    set plan [diffpair_plan $device $args]
    dict with plan {}
    lassign $gates gate_a gate_b
    lassign $drains drain_a drain_b
    set fingers_total [llength [lindex $rows 0 0]]
    set row [row_length $l $fingers_total]

    # rails between the rows, from the bottom
    set middle [list $gate_a ${drain_a}_low ${drain_b}_low $tail ${drain_a}_high ${drain_b}_high $gate_b]

    # horizontal plan: ring, two jumper tracks, row, two jumper tracks, ring
    lassign $at ax ay
    set inner_x0 [expr {$ax + $ring * $ring_width}]
    set inner_y0 [expr {$ay + $ring * $ring_width}]
    set left_far [expr {$inner_x0 + $ring_margin + 0.13}]
    set left_near [expr {$left_far + 0.6}]
    set row_x [expr {$left_near + 0.13 + $ring_margin}]
    set right_near [expr {$row_x + $row + $ring_margin + 0.13}]
    set right_far [expr {$right_near + 0.6}]
    set inner_x1 [expr {$right_far + 0.13 + $ring_margin}]
    set outer_x1 [expr {$inner_x1 + $ring * $ring_width}]

    # vertical plan
    set low_rail [expr {$inner_y0 + $ring_margin}]
    set row1_y [snap [expr {$low_rail + $rail_height + $rail_gap + $gate_pad}]]
    set middle_y [snap [expr {$row1_y + $w + $gate_pad + $rail_gap}]]
    set middle_top [snap [expr {$middle_y + ([llength $middle] - 1) * $rail_pitch + $rail_height}]]
    set row2_y [snap [expr {$middle_top + $rail_gap + $gate_pad}]]
    set high_rail [snap [expr {$row2_y + $w + $gate_pad + $rail_gap}]]
    set inner_y1 [snap [expr {$high_rail + $rail_height + $ring_margin}]]
    set outer_y1 [expr {$inner_y1 + $ring * $ring_width}]

    # rails; those that are pins reach the ring's outer edge for the block's routing
    set rails [dict create ${gate_b}_outer [list $low_rail [expr {$low_rail + $rail_height}]] \
        ${gate_a}_outer [list $high_rail [expr {$high_rail + $rail_height}]]]
    set k 0
    foreach net $middle {
        set y0 [snap [expr {$middle_y + $k * $rail_pitch}]]
        dict set rails $net [list $y0 [expr {$y0 + $rail_height}]]
        incr k
    }
    set pin_rails [dict create $gate_a $gate_a $gate_b $gate_b $tail $tail \
        ${drain_a}_low $drain_a ${drain_b}_high $drain_b]
    set pins {}
    dict for {name span} $rails {
        lassign $span y0 y1
        if {[dict exists $pin_rails $name]} {
            rect m2 $ax $y0 $outer_x1 $y1
            pin_add pins [dict get $pin_rails $name] m2 $ax $y0 $outer_x1 $y1
        } else {
            rect m2 [snap [expr {$left_far - 0.13}]] $y0 [snap [expr {$right_far + 0.13}]] $y1
        }
    }

    # the two rows and their wiring
    set rails_for [list \
        [dict create $gate_a $gate_a $gate_b ${gate_b}_outer $tail $tail $drain_a ${drain_a}_low $drain_b ${drain_b}_low] \
        [dict create $gate_a ${gate_a}_outer $gate_b $gate_b $tail $tail $drain_a ${drain_a}_high $drain_b ${drain_b}_high]]
    set row_ys [list $row1_y $row2_y]
    foreach row_plan $rows row_y $row_ys map $rails_for toward {up down} {
        lassign $row_plan row_gates columns
        set drawn [mos_row $device $row_x $row_y $w $l $row_gates $columns]
        set edge [expr {$toward eq "up" ? $row_y + $w : $row_y}]
        foreach column [dict get $drawn columns] {
            lassign $column cx net
            column_to_rail $cx $edge {*}[dict get $rails [dict get $map $net]]
        }
        foreach bar [dict get $drawn bars] {
            set net [lindex $bar 0]
            if {$net eq $tail} {
                continue
            }
            bar_to_rail $row_x $l $bar {*}[dict get $rails [dict get $map $net]]
        }
    }

    # jumpers: A drain and A gate on the left, B drain and B gate on the right
    jumper $left_near [dict get $rails ${drain_a}_low] [dict get $rails ${drain_a}_high]
    jumper $left_far [dict get $rails $gate_a] [dict get $rails ${gate_a}_outer]
    jumper $right_near [dict get $rails ${drain_b}_low] [dict get $rails ${drain_b}_high]
    jumper $right_far [dict get $rails $gate_b] [dict get $rails ${gate_b}_outer]

    if {$ring} {
        set guard [guardring [dict get $info ring] [list $inner_x0 $inner_y0 $inner_x1 $inner_y1] -width $ring_width]
        set pins [merge_pins $pins [dict create $body [dict get $guard pins RING]]]
    }

    return [dict create bbox [list $ax $ay $outer_x1 $outer_y1] pins $pins]
}

# SPICE lines of a pair, one per finger of each row, dummies included.
proc hbprim::diffpair_devices {device args} {
    set plan [diffpair_plan $device $args]
    set lines {}
    set prefix 1
    foreach row_plan [dict get $plan rows] {
        lassign $row_plan row_gates columns
        lappend lines {*}[row_devices $device [dict get $plan w] [dict get $plan l] \
            $row_gates $columns [dict get $plan tail] [dict get $plan body] R${prefix}_]
        incr prefix
    }
    return $lines
}
