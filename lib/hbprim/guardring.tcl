# Guard ring: a closed frame of tap around a box, contacted along every side and strapped in li
# and met1. A p ring (p tap in the substrate) ties the substrate, an n ring (n tap in an nwell
# that covers the whole box) ties the well. The tap layers are those of the device table.

proc hbprim::guardring_check {type inner width} {
    use_rules ring_box_min ring_width_min
    if {$type ni {p n}} {
        error "hbprim: guard ring type must be p (p tap in substrate) or n (n tap in nwell), not '$type'"
    }
    if {![string is list $inner] || [llength $inner] != 4} {
        error "hbprim: guard ring box must be {x0 y0 x1 y1}, not '$inner'"
    }
    foreach value $inner {
        if {![string is double -strict $value]} {
            error "hbprim: guard ring box must be numbers, not '$inner'"
        }
        units $value
    }
    lassign $inner x0 y0 x1 y1
    if {$x1 - $x0 < $ring_box_min - 1e-9 || $y1 - $y0 < $ring_box_min - 1e-9} {
        error "hbprim: guard ring box '$inner' is smaller than $ring_box_min um a side"
    }
    positive "ring width" $width
    units $width
    if {$width < $ring_width_min - 1e-9} {
        error "hbprim: ring width of $width um is under $ring_width_min um, the least that holds a contact"
    }
}

# Tap and tap contact layers of a ring type, from the device whose ring it is.
proc hbprim::ring_layers {type} {
    variable mos
    dict for {name info} $mos {
        if {[dict get $info ring_type] eq $type} {
            return [list [dict get $info tap_type] [dict get $info tap_contact_type]]
        }
    }
    error "hbprim: no device in the table has a ring of type '$type'"
}

# hbprim::guardring p|n {x0 y0 x1 y1} ?-width W?
proc hbprim::guardring {type inner args} {
    set options [options [dict create width [rule ring_width]] $args]
    set width [dict get $options width]
    guardring_check $type $inner $width
    set bbox [outline {
        set pins [guardring_draw $type $inner $width]
    }]
    return [dict create bbox $bbox pins $pins]
}

# Paints a checked ring and returns its pins.
proc hbprim::guardring_draw {type inner width} {
    use_rules tap_well_surround ring_corner_gap contact_size column_m1
    lassign [ring_layers $type] tap contact
    lassign $inner x0 y0 x1 y1
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]

    # well under an n ring and everything it holds
    if {$type eq "n"} {
        rect nwell [expr {$ox0 - $tap_well_surround}] [expr {$oy0 - $tap_well_surround}] \
            [expr {$ox1 + $tap_well_surround}] [expr {$oy1 + $tap_well_surround}]
    }

    # tap frame
    rect $tap $ox0 $oy0 $ox1 $y0
    rect $tap $ox0 $y1 $ox1 $oy1
    rect $tap $ox0 $y0 $x0 $y1
    rect $tap $x1 $y0 $ox1 $y1

    # contacts, li and met1 on the frame's centre line
    set half [expr {$width / 2.0}]
    set bottom [snap [expr {$y0 - $half}]]
    set top [snap [expr {$y1 + $half}]]
    set left [snap [expr {$x0 - $half}]]
    set right [snap [expr {$x1 + $half}]]
    set cut [expr {$contact_size / 2.0}]
    foreach along [list $bottom $top] {
        foreach layer [list $contact mcon] {
            rect $layer [expr {$x0 + $ring_corner_gap}] [expr {$along - $cut}] \
                [expr {$x1 - $ring_corner_gap}] [expr {$along + $cut}]
        }
    }
    foreach along [list $left $right] {
        foreach layer [list $contact mcon] {
            rect $layer [expr {$along - $cut}] [expr {$y0 + $ring_corner_gap}] \
                [expr {$along + $cut}] [expr {$y1 - $ring_corner_gap}]
        }
    }
    set pins {}
    foreach {layer grow} [list li $cut m1 [expr {$column_m1 / 2.0}]] {
        set a0 [expr {$left - $grow}]
        set a1 [expr {$right + $grow}]
        set b0 [expr {$bottom - $grow}]
        set b1 [expr {$top + $grow}]
        set sides [list \
            $a0 [expr {$bottom - $grow}] $a1 [expr {$bottom + $grow}] \
            $a0 [expr {$top - $grow}] $a1 [expr {$top + $grow}] \
            [expr {$left - $grow}] $b0 [expr {$left + $grow}] $b1 \
            [expr {$right - $grow}] $b0 [expr {$right + $grow}] $b1]
        foreach {s0 t0 s1 t1} $sides {
            rect $layer $s0 $t0 $s1 $t1
            if {$layer eq "m1"} {
                pin_add pins RING m1 $s0 $t0 $s1 $t1
            }
        }
    }
    return $pins
}
