# hbprim: parameterised layout primitives for huebridge-cells on sky130A.
#
# Each primitive checks its arguments first, in plain Tcl, and only then paints into the
# current edit cell at the place given by -at. Coordinates are microns on the 5 nm grid.
# A primitive returns a dict with its bounding box and its pins, each pin a list of
# {layer x0 y0 x1 y1} boxes, so that a block script can route to them.

package provide hbprim 0.1

namespace eval hbprim {
    variable here [file dirname [file normalize [info script]]]

    # thick-oxide devices and the Magic layers that draw them
    variable mos {
        nfet_g5v0d10v5 {
            polarity n lmin 0.5 wmin 0.42 diff mvndiff contact mvndc
            tap mvpsd tapcontact mvpsc ring p
        }
        pfet_g5v0d10v5 {
            polarity p lmin 0.5 wmin 0.42 diff mvpdiff contact mvpdc
            tap mvnsd tapcontact mvnsc ring n
        }
    }
}

# geometry helpers

proc hbprim::units {value} {
    set count [expr {round($value / 0.005)}]
    if {abs($count * 0.005 - $value) > 1e-9} {
        error "hbprim: $value um is off the 5 nm grid"
    }
    return $count
}

proc hbprim::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc hbprim::rect {layer x0 y0 x1 y1} {
    ::magic::box values {*}[lmap v [list $x0 $y0 $x1 $y1] {string cat [units $v] i}]
    ::magic::paint $layer
}

# Labels a box as a port of the edit cell. Ports are numbered in the order given.
proc hbprim::port_label {name layer x0 y0 x1 y1} {
    ::magic::box values {*}[lmap v [list $x0 $y0 $x1 $y1] {string cat [units $v] i}]
    ::magic::label $name c $layer
    ::magic::port make
}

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

# pin dicts

proc hbprim::pin_add {pinsVar name layer x0 y0 x1 y1} {
    upvar $pinsVar pins
    dict lappend pins $name [list $layer $x0 $y0 $x1 $y1]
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

foreach part {mos guardring mirror diffpair transistor mimarray} {
    set file [file join $hbprim::here $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset -nocomplain part file
