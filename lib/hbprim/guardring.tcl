# Guard ring: a closed frame of tap around a box, contacted along every side and strapped in li
# and met1. A p ring (p tap in the substrate) ties the substrate, an n ring (n tap in an nwell
# that covers the whole box) ties the well.

namespace eval hbprim {
    # nwell beyond the outer edge of an n ring
    variable ring_well_margin 0.33
    # contacts stop short of each inner corner
    variable ring_corner_gap 0.15
}

proc hbprim::guardring_check {type inner width} {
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
    if {$x1 - $x0 < 1.0 - 1e-9 || $y1 - $y0 < 1.0 - 1e-9} {
        error "hbprim: guard ring box '$inner' is smaller than 1 um a side"
    }
    positive "ring width" $width
    units $width
    if {$width < 0.29 - 1e-9} {
        error "hbprim: ring width of $width um is under 0.29 um, the least that holds a contact"
    }
}

# hbprim::guardring p|n {x0 y0 x1 y1} ?-width W?
proc hbprim::guardring {type inner args} {
    variable ring_well_margin
    variable ring_corner_gap

    set options [options {width 0.29} $args]
    set width [dict get $options width]
    guardring_check $type $inner $width
    lassign $inner x0 y0 x1 y1

    if {$type eq "p"} {
        set tap mvpsd
        set contact mvpsc
    } else {
        set tap mvnsd
        set contact mvnsc
    }
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]

    # well under an n ring and everything it holds
    if {$type eq "n"} {
        rect nwell [expr {$ox0 - $ring_well_margin}] [expr {$oy0 - $ring_well_margin}] \
            [expr {$ox1 + $ring_well_margin}] [expr {$oy1 + $ring_well_margin}]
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
    set pins {}
    foreach {name along} [list bottom $bottom top $top] {
        rect $contact [expr {$x0 + $ring_corner_gap}] [expr {$along - 0.085}] \
            [expr {$x1 - $ring_corner_gap}] [expr {$along + 0.085}]
        rect mcon [expr {$x0 + $ring_corner_gap}] [expr {$along - 0.085}] \
            [expr {$x1 - $ring_corner_gap}] [expr {$along + 0.085}]
    }
    foreach along [list $left $right] {
        rect $contact [expr {$along - 0.085}] [expr {$y0 + $ring_corner_gap}] \
            [expr {$along + 0.085}] [expr {$y1 - $ring_corner_gap}]
        rect mcon [expr {$along - 0.085}] [expr {$y0 + $ring_corner_gap}] \
            [expr {$along + 0.085}] [expr {$y1 - $ring_corner_gap}]
    }
    foreach {layer grow} {li 0.085 m1 0.115} {
        set a0 [expr {$left - $grow}]
        set a1 [expr {$right + $grow}]
        set b0 [expr {$bottom - $grow}]
        set b1 [expr {$top + $grow}]
        rect $layer $a0 [expr {$bottom - $grow}] $a1 [expr {$bottom + $grow}]
        rect $layer $a0 [expr {$top - $grow}] $a1 [expr {$top + $grow}]
        rect $layer [expr {$left - $grow}] $b0 [expr {$left + $grow}] $b1
        rect $layer [expr {$right - $grow}] $b0 [expr {$right + $grow}] $b1
        if {$layer eq "m1"} {
            pin_add pins RING m1 $a0 [expr {$bottom - $grow}] $a1 [expr {$bottom + $grow}]
            pin_add pins RING m1 $a0 [expr {$top - $grow}] $a1 [expr {$top + $grow}]
            pin_add pins RING m1 [expr {$left - $grow}] $b0 [expr {$left + $grow}] $b1
            pin_add pins RING m1 [expr {$right - $grow}] $b0 [expr {$right + $grow}] $b1
        }
    }

    return [dict create bbox [list $ox0 $oy0 $ox1 $oy1] pins $pins]
}
