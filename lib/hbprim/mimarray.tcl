# Array of cap_mim_m3_1 units drawn with plain layers, one unit per site of a map of group names.
#
# The bottom plates sit on one metal3 sheet of unit plates and bands between the rows, and every
# top plate is contacted along a metal4 bar that runs on to a vertical lane in the column gap
# beside it. The first group's lanes rise to a spine above the array and the second group's drop
# to a spine below, so the two never cross. Lanes are all of one length with a bottom-plate shield
# on their far side, units are dealt so that every group has the same number of lanes per unit,
# and the shorter spine is lengthened to the same length per unit, which gives every group the
# same wiring per unit.

proc hbprim::mimarray_plan {arguments} {
    set defaults {w 10 l 10 map {} nets {} bottom BOT dummy {} at {0 0}}
    set options [options $defaults $arguments]
    dict with options {}
    set mim_min [rule mim_min]

    # unit size
    foreach {name value} [list W $w L $l] {
        positive $name $value
        if {$value < $mim_min - 1e-9} {
            error "hbprim: MIM unit $name of $value um is under the cap_mim_m3_1 minimum of $mim_min um (capm.1)"
        }
        units $value
    }

    # map
    if {![string is list $map] || [llength $map] == 0} {
        error "hbprim: -map must be a list of rows of group names, not '$map'"
    }
    set rows [llength $map]
    set r 0
    foreach row $map {
        if {![string is list $row]} {
            error "hbprim: map row $r is not a list of group names, not '$row'"
        }
        incr r
    }
    set columns [llength [lindex $map 0]]
    if {$columns == 0} {
        error "hbprim: the first row of the map is empty"
    }
    set r 0
    foreach row $map {
        if {[llength $row] != $columns} {
            error "hbprim: map row $r holds [llength $row] units where row 0 holds $columns, so the map is ragged"
        }
        foreach name $row {
            if {![regexp {^[A-Za-z0-9_]+$} $name]} {
                error "hbprim: map row $r holds '$name', which is not a group name"
            }
        }
        incr r
    }

    # nets and groups
    if {![string is list $nets] || [llength $nets] % 2 || [llength $nets] == 0} {
        error "hbprim: -nets must be a dict of group name to top-plate net, not '$nets'"
    }
    net_check $bottom
    set groups [dict keys $nets]
    if {[llength $groups] != [llength $nets] / 2} {
        error "hbprim: -nets names a group twice in '$nets'"
    }
    if {[llength $groups] > 2} {
        error "hbprim: a MIM array routes at most two groups in metal4, not [llength $groups] ($groups)"
    }
    dict for {group net} $nets {
        net_check $net
        if {$net eq $bottom} {
            error "hbprim: group $group has the bottom-plate net $bottom as its top plate"
        }
    }
    if {[llength [lsort -unique [dict values $nets]]] != [llength $groups]} {
        error "hbprim: the groups in '$nets' must have nets of their own"
    }
    if {$dummy ne ""} {
        if {![regexp {^[A-Za-z0-9_]+$} $dummy]} {
            error "hbprim: -dummy must be one group name, not '$dummy'"
        }
        if {[dict exists $nets $dummy]} {
            error "hbprim: dummy group $dummy must not have a net in -nets, because its top plates go to $bottom"
        }
    }
    set count [dict create]
    foreach group $groups {
        dict set count $group 0
    }
    set r 0
    foreach row $map {
        foreach name $row {
            if {$name eq $dummy} {
                continue
            }
            if {![dict exists $nets $name]} {
                error "hbprim: map group $name in row $r has no net in -nets"
            }
            dict incr count $name
        }
        incr r
    }
    dict for {group n} $count {
        if {$n == 0} {
            error "hbprim: group $group in -nets has no unit in the map"
        }
    }

    # dummy ring
    if {$dummy ne ""} {
        if {$rows < 3 || $columns < 3} {
            error "hbprim: a dummy ring needs a map of at least 3 by 3, not $rows by $columns"
        }
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                set edge [expr {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1}]
                set name [lindex $map $r $c]
                if {$edge != ($name eq $dummy)} {
                    error "hbprim: dummy units $dummy must form exactly the outer ring of the map, and row $r column $c holds $name"
                }
            }
        }
    }

    # common centroid, compared as doubled sums to stay in integers
    foreach group $groups {
        set sum_r 0
        set sum_c 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $map $r $c] eq $group} {
                    incr sum_r $r
                    incr sum_c $c
                }
            }
        }
        set n [dict get $count $group]
        if {2 * $sum_r != $n * ($rows - 1) || 2 * $sum_c != $n * ($columns - 1)} {
            error [format "hbprim: group %s is not common centroid, its centroid is at row %.3g column %.3g and the array centre at row %.3g column %.3g" \
                $group [expr {double($sum_r) / $n}] [expr {double($sum_c) / $n}] \
                [expr {($rows - 1) / 2.0}] [expr {($columns - 1) / 2.0}]]
        }
    }

    at_check $at

    # Lane slots. Gap k lies left of column k, and its side 0 serves column k - 1, side 1 column k.
    # A column of one group deals its units to both sides in turn. In a column of two groups the
    # smaller group takes the side towards the array's centre line.
    set side_of [dict create]
    set middle [expr {($columns - 1) / 2.0}]
    for {set c 0} {$c < $columns} {incr c} {
        set entries {}
        for {set r 0} {$r < $rows} {incr r} {
            set name [lindex $map $r $c]
            if {$name ne $dummy} {
                lappend entries $r $name
            }
        }
        set present [lsort -unique [dict values $entries]]
        if {[llength $present] == 1} {
            set k 0
            foreach {r name} $entries {
                dict set side_of $r,$c [expr {$k % 2 ? "right" : "left"}]
                incr k
            }
        } elseif {[llength $present] == 2} {
            set small [lindex [lsort -command [list hbprim::mim_group_order $count $groups] $present] 0]
            set inward [expr {$c < $middle ? "right" : "left"}]
            set outward [expr {$inward eq "right" ? "left" : "right"}]
            foreach {r name} $entries {
                dict set side_of $r,$c [expr {$name eq $small ? $inward : $outward}]
            }
        }
    }
    set lanes [dict create]
    dict for {site side} $side_of {
        lassign [split $site ,] r c
        set gap [expr {$side eq "left" ? $c : $c + 1}]
        set slot [expr {$side eq "left" ? 1 : 0}]
        dict lappend lanes [list $gap $slot [lindex $map $r $c]] $r
    }
    # Every lane has the same length and every unit the same stub, so the wiring per unit is
    # equal only where the lanes per unit are. The fractions are compared cross-multiplied.
    set lane_count [dict create]
    set balance [dict create]
    foreach group $groups {
        set n 0
        dict for {key served} $lanes {
            if {[lindex $key 2] eq $group} {
                incr n
            }
        }
        dict set lane_count $group $n
        dict set balance $group [expr {double($n) / [dict get $count $group]}]
    }
    set first [lindex $groups 0]
    foreach group [lrange $groups 1 end] {
        set a [dict get $lane_count $first]
        set b [dict get $lane_count $group]
        if {$a * [dict get $count $group] != $b * [dict get $count $first]} {
            error "hbprim: groups $first and $group get unequal wiring, $a [lane_word $a] for [dict get $count $first] [unit_word [dict get $count $first]] against $b [lane_word $b] for [dict get $count $group] [unit_word [dict get $count $group]]; deal the units so that both groups have the same lanes per unit"
        }
    }

    dict set options rows $rows
    dict set options columns $columns
    dict set options groups $groups
    dict set options count $count
    dict set options side $side_of
    dict set options lanes $lanes
    dict set options balance $balance
    return $options
}

proc hbprim::lane_word {n} {
    return [expr {$n == 1 ? "lane" : "lanes"}]
}

proc hbprim::unit_word {n} {
    return [expr {$n == 1 ? "unit" : "units"}]
}

# Smaller group first, ties in the order of -nets.
proc hbprim::mim_group_order {count groups a b} {
    set difference [expr {[dict get $count $a] - [dict get $count $b]}]
    if {$difference != 0} {
        return $difference
    }
    return [expr {[lsearch $groups $a] - [lsearch $groups $b]}]
}

# Shapes of a planned array as {layer x0 y0 x1 y1}, with its pins and bounding box. Pure Tcl.
proc hbprim::mimarray_shapes {plan} {
    foreach name {plate_margin gap_x gap_y bar_width bar_inset cc_width cc_inset lane_width
        lane_offset shield_width spine_width spine_gap lane_end via3_size via3_m4_surround
        tie_width tie_via tie_cc_low tie_cc_high tie_m4_high} {
        set $name [rule mim_$name]
    }
    set via3_half [expr {$via3_size / 2.0}]
    set cc_half [expr {$cc_width / 2.0}]

    dict with plan {}
    lassign $at ax ay
    set pitch_x [expr {$w + $gap_x}]
    set pitch_y [expr {$l + $gap_y}]

    # An outer gap is kept only where a lane runs in it.
    set used_gaps [lsort -integer -unique [lmap key [dict keys $lanes] {lindex $key 0}]]
    set outer_left [expr {0 in $used_gaps ? $gap_x : $plate_margin}]
    set outer_right [expr {$columns in $used_gaps ? $gap_x : $plate_margin}]
    set x0 [expr {$ax + $outer_left}]
    set sheet_x0 $ax
    set sheet_x1 [snap [expr {$x0 + $columns * $pitch_x - $gap_x + $outer_right}]]
    set spine_low_y0 $ay
    set spine_low_y1 [expr {$ay + $spine_width}]
    set sheet_y0 [snap [expr {$spine_low_y1 + $spine_gap}]]
    set sheet_y1 [snap [expr {$sheet_y0 + $rows * $pitch_y + $gap_y}]]
    set spine_high_y0 [snap [expr {$sheet_y1 + $spine_gap}]]
    set spine_high_y1 [expr {$spine_high_y0 + $spine_width}]

    set shapes {}
    set pins {}

    # bottom-plate bands, one below and one above every row
    set band_mids {}
    for {set k 0} {$k <= $rows} {incr k} {
        set y0 [snap [expr {$sheet_y0 + $k * $pitch_y}]]
        set y1 [snap [expr {$y0 + $gap_y}]]
        lappend shapes [list m3 $sheet_x0 $y0 $sheet_x1 $y1]
        pin_add pins $bottom m3 $sheet_x0 $y0 $sheet_x1 $y1
        lappend band_mids [snap [expr {($y0 + $y1) / 2.0}]]
    }

    # units, row 0 of the map at the top
    set sites {}
    for {set r 0} {$r < $rows} {incr r} {
        set cy0 [snap [expr {$sheet_y0 + ($rows - 1 - $r) * $pitch_y + $gap_y}]]
        set cy1 [snap [expr {$cy0 + $l}]]
        for {set c 0} {$c < $columns} {incr c} {
            set cx0 [snap [expr {$x0 + $c * $pitch_x}]]
            set cx1 [snap [expr {$cx0 + $w}]]
            dict set sites $r,$c [list $cx0 $cy0 $cx1 $cy1]
            lappend shapes [list m3 [expr {$cx0 - $plate_margin}] [expr {$cy0 - $plate_margin}] \
                [expr {$cx1 + $plate_margin}] [expr {$cy1 + $plate_margin}]]
            lappend shapes [list mimcap $cx0 $cy0 $cx1 $cy1]
            set mid_x [snap [expr {($cx0 + $cx1) / 2.0}]]
            set mid_y [snap [expr {($cy0 + $cy1) / 2.0}]]

            # A dummy's top plate is tied down to the band below through a via3, which must
            # stay 0.14 um clear of the mimcap.
            if {[lindex $map $r $c] eq $dummy} {
                set vx0 [snap [expr {$mid_x - $tie_via / 2.0}]]
                set vx1 [expr {$vx0 + $tie_via}]
                set band_mid [lindex $band_mids [expr {$rows - 1 - $r}]]
                set tx0 [snap [expr {$mid_x - $tie_width / 2.0}]]
                lappend shapes [list mimcc $vx0 [expr {$cy0 + $tie_cc_low}] $vx1 [expr {$cy0 + $tie_cc_high}]]
                lappend shapes [list via3 $vx0 [expr {$band_mid - $via3_half}] $vx1 [expr {$band_mid + $via3_half}]]
                lappend shapes [list m4 $tx0 [expr {$band_mid - $via3_half - $via3_m4_surround}] \
                    [expr {$tx0 + $tie_width}] [expr {$cy0 + $tie_m4_high}]]
                continue
            }

            # contact bar across the unit; its stub to the lane follows below
            lappend shapes [list mimcc [expr {$cx0 + $bar_inset + $cc_inset}] [expr {$mid_y - $cc_half}] \
                [expr {$cx1 - $bar_inset - $cc_inset}] [expr {$mid_y + $cc_half}]]
            lappend shapes [list m4 [expr {$cx0 + $bar_inset}] [expr {$mid_y - $bar_width / 2.0}] \
                [expr {$cx1 - $bar_inset}] [expr {$mid_y + $bar_width / 2.0}]]
        }
    }

    # shields, on the bottom plate through a via3 in every band
    foreach gap $used_gaps {
        set gx [snap [expr {$x0 + $gap * $pitch_x - $gap_x / 2.0}]]
        set hx0 [snap [expr {$gx - $shield_width / 2.0}]]
        lappend shapes [list m4 $hx0 $sheet_y0 [expr {$hx0 + $shield_width}] $sheet_y1]
        foreach band_mid $band_mids {
            lappend shapes [list via3 [expr {$gx - $via3_half}] [expr {$band_mid - $via3_half}] \
                [expr {$gx + $via3_half}] [expr {$band_mid + $via3_half}]]
        }
    }

    # lanes, all of one length; the first group rises to the upper spine
    set lane_x {}
    dict for {key served} $lanes {
        lassign $key gap slot group
        set gx0 [expr {$x0 + $gap * $pitch_x - $gap_x}]
        if {$slot == 0} {
            set lx0 [snap [expr {$gx0 + $lane_offset}]]
        } else {
            set lx0 [snap [expr {$gx0 + $gap_x - $lane_offset - $lane_width}]]
        }
        set lx1 [snap [expr {$lx0 + $lane_width}]]
        if {$group eq [lindex $groups 0]} {
            lappend shapes [list m4 $lx0 [expr {$spine_low_y1 + $lane_end}] $lx1 $spine_high_y1]
        } else {
            lappend shapes [list m4 $lx0 $spine_low_y0 $lx1 [expr {$spine_high_y0 - $lane_end}]]
        }
        dict lappend lane_x $group $lx0 $lx1

        foreach r $served {
            set c [expr {$slot == 0 ? $gap - 1 : $gap}]
            lassign [dict get $sites $r,$c] cx0 cy0 cx1 cy1
            set mid_y [snap [expr {($cy0 + $cy1) / 2.0}]]
            set sy0 [expr {$mid_y - $bar_width / 2.0}]
            set sy1 [expr {$mid_y + $bar_width / 2.0}]
            if {$slot == 0} {
                lappend shapes [list m4 [expr {$cx1 - $bar_inset}] $sy0 $lx1 $sy1]
            } else {
                lappend shapes [list m4 $lx0 $sy0 [expr {$cx0 + $bar_inset}] $sy1]
            }
        }
    }

    # Spines. Each spine covers its own lanes and is then lengthened about its middle until
    # every group has the same spine length per unit.
    set spans [dict create]
    set per_unit 0
    foreach group $groups {
        set xs [dict get $lane_x $group]
        set s0 [tcl::mathfunc::min {*}$xs]
        set s1 [tcl::mathfunc::max {*}$xs]
        dict set spans $group [list $s0 $s1]
        set per_unit [expr {max($per_unit, ($s1 - $s0) / [dict get $count $group])}]
    }
    set k 0
    foreach group $groups {
        lassign [dict get $spans $group] s0 s1
        set extra [expr {$per_unit * [dict get $count $group] - ($s1 - $s0)}]
        set s0 [snap [expr {$s0 - $extra / 2.0}]]
        set s1 [snap [expr {$s1 + $extra / 2.0}]]
        if {$k == 0} {
            set box [list $s0 $spine_high_y0 $s1 $spine_high_y1]
        } else {
            set box [list $s0 $spine_low_y0 $s1 $spine_low_y1]
        }
        lappend shapes [list m4 {*}$box]
        pin_add pins [dict get $nets $group] m4 {*}$box
        incr k
    }

    # every shape is checked against the grid before it is rounded for printing
    set shapes [lmap shape $shapes {
        foreach value [lrange $shape 1 end] {
            units $value
        }
        list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {snap $value}]
    }]
    return [dict create shapes $shapes pins $pins sites $sites bbox [shapes_outline $shapes]]
}

# hbprim::mimarray ?-w W? ?-l L? -map {{D D D} {D A D} {D D D}} -nets {A TOP} ?-bottom BOT?
#     ?-dummy D? ?-at {x y}?
proc hbprim::mimarray {args} {
    set plan [mimarray_plan $args]
    set drawn [mimarray_shapes $plan]
    foreach shape [dict get $drawn shapes] {
        rect {*}$shape
    }
    return [dict create bbox [dict get $drawn bbox] pins [dict get $drawn pins] \
        lanes [dict get $plan lanes] balance [dict get $plan balance]]
}

# SPICE lines of an array, top plate first, row 0 of the map first.
proc hbprim::mimarray_devices {args} {
    set plan [mimarray_plan $args]
    dict with plan {}
    set lines {}
    set k 0
    foreach row $map {
        foreach name $row {
            if {$name eq $dummy} {
                set top $bottom
            } else {
                set top [dict get $nets $name]
            }
            lappend lines [format "XC%d %s %s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" [incr k] $top $bottom $w $l]
        }
    }
    return $lines
}
