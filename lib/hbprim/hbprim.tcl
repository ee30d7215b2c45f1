# hbprim: parameterised layout primitives for huebridge-cells on sky130A.
#
# Each primitive checks its arguments first, in plain Tcl, and only then paints into the
# current edit cell at the place given by -at. Coordinates are microns on the 5 nm grid.
# A primitive returns a dict with the outline of everything it painted and its pins, each
# pin a list of {layer x0 y0 x1 y1} boxes, so that a block script can route to them.

package provide hbprim 0.1

namespace eval hbprim {
    variable here [file dirname [file normalize [info script]]]

    # Layout rules (um). A primitive merges these with its device's entries and its options,
    # as the kit's own device generators merge their defaults.
    variable rules {}

    # grid, contacts, vias and their surrounds
    lappend rules grid 0.005 contact_size 0.17 diff_surround 0.06 poly_surround 0.08 \
        li_overhang 0.02 column_m1 0.23 mcon_end_surround 0.06 via1_size 0.26 via1_surround 0.03

    # fingers: source and drain width, gate contact and poly beyond the diffusion
    lappend rules sd_width 0.29 gate_pad 0.485 gate_contact_low 0.235 gate_contact_high 0.405 \
        endcap 0.13

    # rails and jumper tracks
    lappend rules rail_height 0.32 rail_pitch 0.6 rail_gap 0.2 track_pitch 0.6

    # gap where a row breaks its diffusion, the MV diffusion spacing of diff/tap.15a
    lappend rules break_gap 0.3

    # Routes: metals from the lowest, the via between each and the next with its drawn size,
    # and the square landing pad on each metal, large enough for the vias on both sides of it
    # and for the metal's least area (met3.6 and met4.4a at 0.5 um).
    lappend rules route_metals {m1 m2 m3 m4} route_vias {{via1 0.26} {via2 0.28} {via3 0.32}} \
        route_pad {m1 0.32 m2 0.37 m3 0.5 m4 0.5}

    # Guard rings. Contacts stop short of each inner corner, and the nwell surround of the
    # MV n tap is diff/tap.19.
    lappend rules ring_margin 0.45 ring_width 0.29 ring_width_min 0.29 ring_box_min 1 \
        ring_corner_gap 0.15 tap_well_surround 0.33

    # MIM unit minimum (capm.1), metal3 beyond each mimcap, column gap for two lanes and a
    # shield, row gap for a band
    lappend rules mim_min 1.0 mim_plate_margin 0.2 mim_gap_x 4.9 mim_gap_y 2.0

    # MIM top-plate bar and its contact, lanes, shields and spines, and the free end of a
    # lane short of the far spine
    lappend rules mim_bar_width 0.5 mim_bar_inset 0.2 mim_cc_width 0.34 mim_cc_inset 0.1 \
        mim_lane_width 0.4 mim_lane_offset 1.0 mim_shield_width 0.5 mim_spine_width 0.5 \
        mim_spine_gap 1.0 mim_lane_end 1.5 mim_via3_size 0.32 mim_via3_m4_surround 0.065

    # MIM dummy tie: a contact patch at the foot of the unit and a via3 in the band below
    lappend rules mim_tie_width 0.9 mim_tie_via 0.72 mim_tie_cc_low 0.1 mim_tie_cc_high 0.6 \
        mim_tie_m4_high 0.7

    # Poly resistor heads hold the 2 um contact slots (licon.1c) with their li surround, and
    # the margin keeps the resistor off the ring's tap (poly.9).
    lappend rules res_head 2.16 res_spacing 0.48 res_margin 0.48

    # Thick-oxide devices and the Magic layers that draw them. The well surround is the
    # kit's nwell enclosure of MV p diffusion (diff/tap.17).
    variable mos {
        nfet_g5v0d10v5 {
            polarity n lmin 0.5 wmin 0.42 diff_type mvndiff diff_contact_type mvndc
            tap_type mvpsd tap_contact_type mvpsc ring_type p well_type {} well_surround 0
        }
        pfet_g5v0d10v5 {
            polarity p lmin 0.5 wmin 0.42 diff_type mvpdiff diff_contact_type mvpdc
            tap_type mvnsd tap_contact_type mvnsc ring_type n well_type nwell well_surround 0.33
        }
    }

    # Poly resistors and the Magic layers that draw them. Extraction reports the model's L as
    # the body length plus 0.16 um, so the body is drawn that much shorter. The least L keeps
    # the body 0.35 um long, the uhrpoly width rule, which is why it is not the kit's 0.5 um.
    variable resistors {
        res_xhigh_po {
            model sky130_fd_pr__res_xhigh_po widths {0.35 0.69 1.41 2.85 5.73} lmin 0.51
            body_type uhrpoly contact_type xpc length_delta 0.16
        }
    }

    # one outline in grid units for every drawing under way
    variable outlines {}
}

proc hbprim::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# geometry helpers

proc hbprim::units {value} {
    set grid [rule grid]
    set count [expr {round($value / $grid)}]
    if {abs($count * $grid - $value) > 1e-9} {
        error "hbprim: $value um is off the [expr {round($grid * 1000)}] nm grid"
    }
    return $count
}

# Whole nanometres divided by 1000 give the double nearest the decimal, so 0.03 prints as 0.03.
proc hbprim::microns {count} {
    return [expr {$count * round([rule grid] * 1000) / 1000.0}]
}

proc hbprim::snap {value} {
    return [microns [expr {round($value / [rule grid])}]]
}

proc hbprim::rect {layer x0 y0 x1 y1} {
    variable outlines
    set box [lmap v [list $x0 $y0 $x1 $y1] {units $v}]
    ::magic::box values {*}[lmap count $box {string cat $count i}]
    ::magic::paint $layer
    set outlines [lmap outline $outlines {outline_grow $outline $box}]
}

proc hbprim::outline_grow {outline box} {
    if {$outline eq ""} {
        return $box
    }
    lassign $outline a0 b0 a1 b1
    lassign $box x0 y0 x1 y1
    return [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
}

# Runs a drawing script in the caller and returns the outline of all it painted, in microns.
proc hbprim::outline {script} {
    variable outlines
    lappend outlines {}
    set depth [llength $outlines]
    try {
        uplevel 1 $script
    } finally {
        set box [lindex $outlines $depth-1]
        set outlines [lrange $outlines 0 $depth-2]
    }
    if {$box eq ""} {
        error "hbprim: the drawing painted nothing"
    }
    return [lmap count $box {microns $count}]
}

# Outline of a list of {layer x0 y0 x1 y1} shapes, in microns.
proc hbprim::shapes_outline {shapes} {
    set box {}
    foreach shape $shapes {
        set box [outline_grow $box [lmap v [lrange $shape 1 4] {units $v}]]
    }
    return [lmap count $box {microns $count}]
}

# Labels a box as a port of the edit cell. Ports are numbered in the order given.
proc hbprim::port_label {name layer x0 y0 x1 y1} {
    ::magic::box values {*}[lmap v [list $x0 $y0 $x1 $y1] {string cat [units $v] i}]
    ::magic::label $name c $layer
    ::magic::port make
}

# argument checks

proc hbprim::flag_list {name value} {
    if {![string is list $value] || [llength $value] == 0} {
        error "hbprim: $name must be a non-empty list, not '$value'"
    }
}

proc hbprim::positive {name value} {
    # NaN and Inf pass 'string is double'
    if {![string is double -strict $value] || $value != $value || $value <= 0 || $value > 1e6} {
        error "hbprim: $name must be a positive number, not '$value'"
    }
}

proc hbprim::count {name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "hbprim: $name must be a whole number of at least $least, not '$value'"
    }
}

proc hbprim::net_check {net} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "hbprim: '$net' is not a usable net name"
    }
}

proc hbprim::at_check {at} {
    if {![string is list $at] || [llength $at] != 2 || ![string is double -strict [lindex $at 0]] || ![string is double -strict [lindex $at 1]]} {
        error "hbprim: -at must be {x y}, not '$at'"
    }
    units [lindex $at 0]
    units [lindex $at 1]
}

# Parses -option value pairs against a dict of defaults, refusing unknown options.
proc hbprim::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "hbprim: options come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {![dict exists $defaults $name] || [string index $key 0] ne "-"} {
            error "hbprim: unknown option $key, expected one of [lmap k [dict keys $defaults] {string cat - $k}]"
        }
        dict set result $name $value
    }
    return $result
}

proc hbprim::device {name} {
    variable mos
    if {![dict exists $mos $name]} {
        error "hbprim: unknown device '$name', expected one of [dict keys $mos]"
    }
    return [dict get $mos $name]
}

proc hbprim::check_size {name width length} {
    set device [device $name]
    positive "W" $width
    positive "L" $length
    if {$length < [dict get $device lmin] - 1e-9} {
        error "hbprim: L of $length um is under the $name minimum of [dict get $device lmin] um"
    }
    if {$width < [dict get $device wmin] - 1e-9} {
        error "hbprim: W of $width um is under the $name minimum of [dict get $device wmin] um"
    }
    units $width
    units $length
}

# Options of a MOS primitive with the checks they all share, merged over the rules and the
# device's entries. The defaults hold body, ring and at among their own options. The plan's
# rail is the supply of the device's type (VSS or VDD), which the body defaults to.
proc hbprim::mos_options {device defaults arguments} {
    variable rules
    set info [device $device]
    set options [options $defaults $arguments]
    set plan [dict merge $rules $info $options]
    dict set plan device $device

    check_size $device [dict get $plan w] [dict get $plan l]
    if {[dict get $plan ring] ni {0 1}} {
        error "hbprim: ring must be 0 or 1, not '[dict get $plan ring]'"
    }
    dict set plan rail [expr {[dict get $info polarity] eq "n" ? "VSS" : "VDD"}]
    if {[dict get $plan body] eq ""} {
        dict set plan body [dict get $plan rail]
    }
    at_check [dict get $plan at]
    return $plan
}

# pin dicts

proc hbprim::pin_add {pinsVar name layer x0 y0 x1 y1} {
    upvar $pinsVar pins
    foreach value [list $x0 $y0 $x1 $y1] {
        units $value
    }
    dict lappend pins $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {snap $v}]]
}

proc hbprim::merge_pins {args} {
    set result {}
    foreach pins $args {
        dict for {name boxes} $pins {
            foreach item $boxes {
                dict lappend result $name $item
            }
        }
    }
    return $result
}

foreach part {mos guardring mirror diffpair transistor mimarray resistor route place} {
    set file [file join $hbprim::here $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset -nocomplain part file
