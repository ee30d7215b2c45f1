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
    set defaults {w 4 l 1 fingers 2 pattern ABBA/BAAB dummies 1 gates {INP INN}
        drains {DP DN} tail TAIL body {} ring 1 at {0 0}}
    set plan [mos_options $device $defaults $arguments]
    foreach key {fingers pattern dummies gates drains tail body} {
        set $key [dict get $plan $key]
    }

    count "fingers" $fingers 2
    if {$fingers % 2} {
        error "hbprim: a pair unit needs an even finger count (tail at both ends), not $fingers"
    }
    count "dummies" $dummies 0
    if {![string is list $gates] || ![string is list $drains] || [llength $gates] != 2 || [llength $drains] != 2} {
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
    if {$na != $nb} {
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

    dict set plan rows $row_plans
    return $plan
}

# hbprim::diffpair DEVICE ?-w W? ?-l L? ?-fingers F? ?-pattern ABBA/BAAB? ?-dummies D?
#     ?-gates {INP INN}? ?-drains {DP DN}? ?-tail TAIL? ?-body VDD? ?-ring 0|1? ?-at {x y}?
proc hbprim::diffpair {device args} {
    set plan [diffpair_plan $device $args]
    lassign [dict get $plan gates] gate_a gate_b
    lassign [dict get $plan drains] drain_a drain_b
    set tail [dict get $plan tail]

    # Rails from the bottom: the outer gate rails beyond the rows and the others between
    # them. Those that are pins reach the frame's edges for the block's routing.
    set middle [list $gate_a ${drain_a}_low ${drain_b}_low $tail ${drain_a}_high ${drain_b}_high $gate_b]
    set stack [list [list rail ${gate_b}_outer] {row 0}]
    foreach name $middle {
        lappend stack [list rail $name]
    }
    lappend stack {row 1} [list rail ${gate_a}_outer]
    set rail_nets [dict create $gate_a $gate_a $gate_b $gate_b $tail $tail \
        ${drain_a}_low $drain_a ${drain_b}_high $drain_b]

    # The lower row's drains run up to the _low rails and the upper row's down to the _high
    # rails. Each row's far gate reaches its outer rail.
    set low [dict create $gate_a $gate_a $gate_b ${gate_b}_outer $tail $tail \
        $drain_a ${drain_a}_low $drain_b ${drain_b}_low]
    set high [dict create $gate_a ${gate_a}_outer $gate_b $gate_b $tail $tail \
        $drain_a ${drain_a}_high $drain_b ${drain_b}_high]
    set bars [lmap map [list $low $high] {dict remove $map $tail}]

    # jumpers: A drain and A gate on the left, B drain and B gate on the right
    set jumpers [list \
        [list left 0 ${drain_a}_low ${drain_a}_high] [list left 1 $gate_a ${gate_a}_outer] \
        [list right 0 ${drain_b}_low ${drain_b}_high] [list right 1 $gate_b ${gate_b}_outer]]

    set layout [dict create stack $stack rows [dict get $plan rows] rail_nets $rail_nets \
        column_rails [list $low $high] bar_rails $bars tracks 2 jumpers $jumpers]
    set drawn [mos_cell $plan $layout]
    return [dict create bbox [dict get $drawn bbox] pins [dict get $drawn pins]]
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
