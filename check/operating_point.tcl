#!/usr/bin/env tclsh
# Refuses an operating point that no real supply produces. The benches write their operating
# point (or every point of a DC sweep) as an ASCII raw file, and this check holds every node
# voltage within the rails and, when a cell is named, its bias current within a window around
# the reference's operating value. It prints one line for each fault, naming the worst node. A
# transient, such as a power-up, is held to the rails alone at every time point, with a wider
# margin, and gets one line for its worst point.
#
# Usage: tclsh check/operating_point.tcl RAWFILE [CELL]
# Exit status: 0 when the point is accepted, 1 when it is refused, 2 when it cannot be judged.

# A node may sit this far outside the rails, in volts, before the point is refused.
set margin 0.1

# A transient may carry a node this far outside the rails, in volts. A supply switched on hard
# kicks inner nodes of hb_nmccb for a few hundred nanoseconds, YC into its junction clamp 0.7 V
# below VSS and the floating YD up to 0.9 V above VDD, and a 10 us supply ramp carries YC 0.4 V
# below VSS at 125 C. A resistor that runs away on its voltage coefficient lands hundreds of
# volts out.
set transient_margin 2.0

# The bias current of each cell, in amperes, as the raw file names it. hb_nmccb's mirrors carry
# about 35 units of the reference's 0.5 uA (17.5 uA at tt, 28 uA at ff_hot and about 35 uA
# with the resistor's coefficient), so outside 6 uA to 50 uA its reference is dead or sits at
# another solution. hb_iref's IOUT is one 0.5 uA unit.
set windows {
    hb_nmccb {vector i(vsupply) sign -1 low 6e-6 high 50e-6 what "the supply current"}
    hb_iref {vector i(viout) sign 1 low 0.15e-6 high 1.5e-6 what "the IOUT current"}
}

proc fail {message} {
    puts "operating point: $message"
    exit 2
}

proc number {text} {
    if {![string is double -strict $text]} {
        fail "\"$text\" in the raw file is not a number"
    }
    return $text
}

# Opens an ASCII raw file and reads its header. Returns the channel, the variable names and
# types and the point count, and leaves the channel at the first value. The values are read
# one point at a time, because a power-up of an extracted netlist runs to some 300 MB.
proc open_raw {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }

    set header {}
    while {[gets $channel line] >= 0} {
        if {$line eq "Variables:"} {
            break
        }
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set header $key $value
        }
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            fail "$path has no \"$key\" line"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        fail "$path holds [dict get $header Flags] data, not the real data of an operating point"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $points] || $points < 1} {
        fail "$path gives $count variables and $points points"
    }

    set names {}
    set types {}
    for {set variable 0} {$variable < $count} {incr variable} {
        set line ""
        gets $channel line
        if {![regexp {^\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> number name type] || $number != $variable} {
            fail "variable $variable of $path is garbled: \"$line\""
        }
        lappend names [string tolower $name]
        lappend types $type
    }
    set line ""
    gets $channel line
    if {$line ne "Values:"} {
        fail "$path has no values after its variables"
    }
    return [list $channel $names $types $points]
}

# The next point's values, or fewer at the end of the file. A point is its number and then
# one value a line, all numbers, so a block of whole lines is read as a Tcl list. On the 87 MB
# power-up of a loop deck this took 9.0 s where a gets and a parse for every line took 13.6 s.
proc next_point {channel count point} {
    global words position carry
    set wanted [expr {$count + 1}]
    while {[llength $words] - $position < $wanted && !([eof $channel] && $carry eq "")} {
        set block "$carry[read $channel 4000000]"
        set carry ""
        if {![eof $channel]} {
            set cut [string last \n $block]
            set carry [string range $block [expr {$cut + 1}] end]
            set block [string range $block 0 $cut]
        }
        if {[catch {llength $block}]} {
            fail "the values of the raw file cannot be read as numbers"
        }
        set words [concat [lrange $words $position end] $block]
        set position 0
    }
    if {$position >= [llength $words]} {
        return {}
    }
    set number [lindex $words $position]
    if {$number ne $point} {
        fail "point $point of the raw file starts with \"$number\", not with its number"
    }
    set row [lrange $words [expr {$position + 1}] [expr {$position + $count}]]
    incr position [expr {[llength $row] + 1}]
    if {[catch {tcl::mathfunc::max 0 {*}$row}]} {
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "\"$value\" in the raw file is not a number"
            }
        }
    }
    return $row
}

# The check runs in a procedure, where Tcl compiles its loops.
proc main {argv} {
    global margin transient_margin windows

    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts "usage: operating_point.tcl RAWFILE \[CELL\]"
        exit 2
    }
    lassign $argv path cell
    if {$cell ne "" && ![dict exists $windows $cell]} {
        fail "no bias current window for the cell \"$cell\""
    }
    lassign [open_raw $path] channel names types points
    set ::words {}
    set ::position 0
    set ::carry ""
    set count [llength $names]
    set transient [expr {[lindex $names 0] eq "time" && [lindex $types 0] eq "time"}]
    if {$transient && $cell ne ""} {
        fail "$path holds a transient, which is held to the rails alone, not to the window of $cell"
    }
    set limit [expr {$transient ? $transient_margin : $margin}]

    set supply [lsearch -exact $names v(vdd)]
    if {$supply < 0} {
        fail "$path has no v(vdd), so the rails are not known"
    }
    if {$cell ne ""} {
        set window [dict get $windows $cell]
        set vector [dict get $window vector]
        set current [lsearch -exact $names $vector]
        if {$current < 0} {
            set current [lsearch -exact $names [regsub {^i\((.*)\)$} $vector {\1#branch}]]
        }
        if {$current < 0} {
            fail "$path has no $vector"
        }
    }

    # Messages wait until every value is read, so a file of the wrong length prints nothing else.
    set messages {}
    set refused 0
    set points_outside 0
    set transient_excess 0.0
    set values 0
    for {set point 0} {$point < $points} {incr point} {
        set row [next_point $channel $count $point]
        incr values [llength $row]
        if {[llength $row] < $count} {
            break
        }
        set rail [lindex $row $supply]
        set where [expr {$points > 1 ? [format " at point %d (%g V)" $point $rail] : ""}]

        # every node within the rails, looked at one by one only when some value of the point
        # lies outside them
        set worst ""
        set excess 0.0
        set outside 0
        set inside [expr {[tcl::mathfunc::max {*}$row] <= $rail + $limit && [tcl::mathfunc::min {*}$row] >= -$limit}]
        if {!$inside} {
            foreach name $names type $types value $row {
                if {$type ne "voltage"} {
                    continue
                }
                set beyond [expr {max(-$limit - $value, $value - $rail - $limit)}]
                if {$beyond > 0} {
                    incr outside
                    if {$beyond > $excess} {
                        set worst $name
                        set excess $beyond
                    }
                }
            }
        }
        if {$outside > 0 && $transient} {
            if {$points_outside == 0} {
                set first_time [lindex $row 0]
            }
            incr points_outside
            if {$excess > $transient_excess} {
                set transient_excess $excess
                set transient_worst [list $worst [lindex $row [lsearch -exact $names $worst]] [lindex $row 0]]
            }
            set refused 1
        } elseif {$outside > 0} {
            set value [lindex $row [lsearch -exact $names $worst]]
            lappend messages [format "operating point refused%s: %s is %.6g V, outside the rails by more than %g V (%d nodes outside)" \
                $where $worst $value $margin $outside]
            set refused 1
        }

        # bias current near the reference's operating value
        if {$cell ne ""} {
            set amperes [expr {[dict get $window sign] * [lindex $row $current]}]
            if {$amperes < [dict get $window low] || $amperes > [dict get $window high]} {
                lappend messages [format "operating point refused%s: %s is %.4g uA, outside %g uA to %g uA, so the reference is not at its operating point" \
                    $where [dict get $window what] [expr {$amperes * 1e6}] \
                    [expr {[dict get $window low] * 1e6}] [expr {[dict get $window high] * 1e6}]]
                set refused 1
            }
        }
    }
    if {[llength $::words] > $::position || [string trim "$::carry[read $channel]"] ne ""} {
        fail "$path holds more than $count variables at $points points"
    }
    close $channel
    if {$values != $count * $points} {
        fail "$path holds $values values, not $count variables at $points points"
    }

    foreach message $messages {
        puts $message
    }
    if {$points_outside > 0} {
        lassign $transient_worst worst value time
        puts [format "transient refused: %s is %.6g V at %.6g us, outside the rails by more than %g V (%d of %d points outside, the first at %.6g us)" \
            $worst $value [expr {$time * 1e6}] $transient_margin $points_outside $points [expr {$first_time * 1e6}]]
    }
    exit $refused
}

main $argv
