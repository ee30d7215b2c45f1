# Instances of cells built before, such as a signed-off block placed inside a larger one.
#
# A placed cell's ports are read from the port labels of its .mag file, so a block script can
# route to them as to a primitive's pins.

# Ports of a .mag file as a pin dict, each label box in microns.
proc hbprim::mag_ports {path} {
    if {![file readable $path]} {
        error "hbprim: no cell view $path to place, build it first"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    if {[lindex $lines 0] ne "magic"} {
        error "hbprim: $path is not a Magic cell view"
    }
    set scale {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        }
    }
    if {$scale eq "" || $scale != [rule grid]} {
        error "hbprim: $path has no magscale of the [expr {round([rule grid] * 1000)}] nm grid"
    }

    set layers {metal1 m1 metal2 m2 metal3 m3 metal4 m4}
    set pins {}
    set section {}
    set label {}
    foreach line $lines {
        if {[regexp {^<< (.*) >>$} $line -> section]} {
            set label {}
            continue
        }
        if {$section ne "labels"} {
            continue
        }
        if {[string match "rlabel *" $line]} {
            if {![regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
                error "hbprim: $path has a label line that cannot be read: '$line'"
            }
            set label [list $layer $x0 $y0 $x1 $y1 $name]
        } elseif {[string match "port *" $line]} {
            if {$label eq ""} {
                error "hbprim: $path has a port line with no label before it: '$line'"
            }
            lassign $label layer x0 y0 x1 y1 name
            if {![dict exists $layers $layer]} {
                error "hbprim: port $name of $path is on $layer, not on metal1 to metal4"
            }
            if {$x1 <= $x0 || $y1 <= $y0} {
                error "hbprim: port $name of $path is a point or a line, not a box"
            }
            dict lappend pins $name [list [dict get $layers $layer] \
                {*}[lmap v [list $x0 $y0 $x1 $y1] {microns $v}]]
            set label {}
        } elseif {[string match "flabel *" $line]} {
            error "hbprim: $path has a font label, which place cannot read: '$line'"
        }
    }
    if {[dict size $pins] == 0} {
        error "hbprim: $path has no ports"
    }
    return $pins
}

# hbprim::place CELL ?-at {x y}? ?-from FOLDER?
# Places the cell with its origin at -at. Returns its outline and its ports as pins.
proc hbprim::place {cell args} {
    set options [options {at {0 0} from .} $args]
    set at [dict get $options at]
    net_check $cell
    at_check $at
    lassign $at x y
    set pins [mag_ports [file join [dict get $options from] $cell.mag]]

    ::magic::box values 0i 0i 0i 0i
    ::magic::getcell $cell child 0 0 parent [units $x]i [units $y]i
    set box [::magic::box values]
    set bbox [lmap v $box {microns [string trimright $v i]}]

    set moved {}
    dict for {name boxes} $pins {
        foreach item $boxes {
            lassign $item layer x0 y0 x1 y1
            dict lappend moved $name [list $layer [snap [expr {$x0 + $x}]] [snap [expr {$y0 + $y}]] \
                [snap [expr {$x1 + $x}]] [snap [expr {$y1 + $y}]]]
        }
    }
    return [dict create bbox $bbox pins $moved]
}
