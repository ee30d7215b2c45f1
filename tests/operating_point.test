package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root check operating_point.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests operating_point]
file delete -force $work
file mkdir $work

# Runs the check and returns its exit status followed by its output lines.
proc judge {args} {
    set status 0
    if {[catch {exec tclsh $::check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status {*}[split $output \n]]
}

# Writes an ASCII raw file as ngspice's write command does, one point for each list of values.
proc raw {name variables args} {
    set lines [list "Title: * $name" "Date: none" "Plotname: Operating Point" "Flags: real" \
        "No. Variables: [expr {[llength $variables] / 2}]" "No. Points: [llength $args]" Variables:]
    set index 0
    foreach {variable type} $variables {
        lappend lines "\t$index\t$variable\t$type"
        incr index
    }
    lappend lines Values:
    set point 0
    foreach values $args {
        set first 1
        foreach value $values {
            lappend lines [expr {$first ? " $point\t$value" : "\t$value"}]
            set first 0
        }
        incr point
    }
    set path [file join $::work $name.raw]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A follower at 3.0 V: supply, input, output, one inner node, and the supply's current.
set follower {v(vdd) voltage v(inp) voltage v(out) voltage v(x1.n1) voltage i(vsupply) current}

proc follower {name inner {current -20e-6}} {
    raw $name $::follower [list 3.0 1.5 1.5 $inner $current]
}

# rails
test operating_point-1.1 {a node 99 mV above a 3.0 V supply is accepted} -body {
    judge [follower above_inside 3.099] hb_nmccb
} -result 0

test operating_point-1.2 {a node 101 mV above a 3.0 V supply is refused and named} -body {
    judge [follower above_past 3.101] hb_nmccb
} -result {1 {operating point refused: v(x1.n1) is 3.101 V, outside the rails by more than 0.1 V (1 nodes outside)}}

test operating_point-1.3 {a node 99 mV below VSS is accepted} -body {
    judge [follower below_inside -0.099] hb_nmccb
} -result 0

test operating_point-1.4 {a node 101 mV below VSS is refused and named} -body {
    judge [follower below_past -0.101] hb_nmccb
} -result {1 {operating point refused: v(x1.n1) is -0.101 V, outside the rails by more than 0.1 V (1 nodes outside)}}

# The rail follows the point's own supply, so 3.5 V passes at 3.6 V and fails at 3.3 V.
test operating_point-1.5 {the upper rail is the point's own v(vdd)} -body {
    list [lindex [judge [raw rail_high {v(vdd) voltage v(n1) voltage} {3.6 3.65}]] 0] \
        [lindex [judge [raw rail_low {v(vdd) voltage v(n1) voltage} {3.3 3.45}]] 0]
} -result {0 1}

test operating_point-1.6 {of two nodes outside, the farther is named, in both orders} -body {
    set first [raw two_first {v(vdd) voltage v(near) voltage v(far) voltage} {3.0 3.2 -0.5}]
    set second [raw two_second {v(vdd) voltage v(far) voltage v(near) voltage} {3.0 -0.5 3.2}]
    list [judge $first] [judge $second]
} -result {{1 {operating point refused: v(far) is -0.5 V, outside the rails by more than 0.1 V (2 nodes outside)}} {1 {operating point refused: v(far) is -0.5 V, outside the rails by more than 0.1 V (2 nodes outside)}}}

# The kilovolts on the reference's resistor string that source stepping once found.
test operating_point-1.7 {a node at 36 kV is refused} -body {
    lindex [judge [follower kilovolts 36058.7]] 1
} -result {operating point refused: v(x1.n1) is 36058.7 V, outside the rails by more than 0.1 V (1 nodes outside)}

test operating_point-1.8 {currents are not held to the rails} -body {
    judge [raw current_only {v(vdd) voltage i(vbig) current} {3.0 5.0}]
} -result 0

# hb_nmccb's supply current
test operating_point-2.1 {5.9 uA of supply current is refused and 6.1 uA accepted} -body {
    list [judge [follower low_past 1.0 -5.9e-6] hb_nmccb] [judge [follower low_inside 1.0 -6.1e-6] hb_nmccb]
} -result {{1 {operating point refused: the supply current is 5.9 uA, outside 6 uA to 50 uA, so the reference is not at its operating point}} 0}

test operating_point-2.2 {50.1 uA of supply current is refused and 49.9 uA accepted} -body {
    list [judge [follower high_past 1.0 -50.1e-6] hb_nmccb] [judge [follower high_inside 1.0 -49.9e-6] hb_nmccb]
} -result {{1 {operating point refused: the supply current is 50.1 uA, outside 6 uA to 50 uA, so the reference is not at its operating point}} 0}

test operating_point-2.3 {current drawn from the supply is negative in ngspice, so +20 uA is refused} -body {
    lindex [judge [follower wrong_sign 1.0 20e-6] hb_nmccb] 0
} -result 1

test operating_point-2.4 {the dead reference of the spurious solution, 4.1 nA, is refused with the node outside} -body {
    lrange [judge [follower dead 36058.7 -4.1342725e-9] hb_nmccb] 0 end
} -result {1 {operating point refused: v(x1.n1) is 36058.7 V, outside the rails by more than 0.1 V (1 nodes outside)} {operating point refused: the supply current is 0.004134 uA, outside 6 uA to 50 uA, so the reference is not at its operating point}}

test operating_point-2.5 {without a cell the current is not judged} -body {
    judge [follower no_cell 1.0 -1e-9]
} -result 0

test operating_point-2.6 {a branch named vsupply#branch stands for i(vsupply)} -body {
    judge [raw branch {v(vdd) voltage vsupply#branch current} {3.3 -20e-6}] hb_nmccb
} -result 0

# hb_iref's IOUT over a sweep
set sweep {v-sweep voltage v(vdd) voltage v(vbn) voltage i(viout) current}

test operating_point-3.1 {a sweep whose IOUT stays at 0.5 uA is accepted} -body {
    judge [raw sweep_good $::sweep {3.0 3.0 0.8 5e-7} {3.3 3.3 0.8 5.1e-7} {3.6 3.6 0.8 5.2e-7}] hb_iref
} -result 0

test operating_point-3.2 {IOUT of 0.149 uA at one point is refused with that point named} -body {
    judge [raw sweep_low $::sweep {3.0 3.0 0.8 5e-7} {3.3 3.3 0.8 1.49e-7} {3.6 3.6 0.8 5.2e-7}] hb_iref
} -result {1 {operating point refused at point 1 (3.3 V): the IOUT current is 0.149 uA, outside 0.15 uA to 1.5 uA, so the reference is not at its operating point}}

test operating_point-3.3 {IOUT of 0.151 uA and 1.49 uA is accepted, 1.51 uA refused} -body {
    list [lindex [judge [raw iout_low $::sweep {3.3 3.3 0.8 1.51e-7}] hb_iref] 0] \
        [lindex [judge [raw iout_high $::sweep {3.3 3.3 0.8 1.49e-6}] hb_iref] 0] \
        [lindex [judge [raw iout_past $::sweep {3.3 3.3 0.8 1.51e-6}] hb_iref] 0]
} -result {0 0 1}

test operating_point-3.4 {a node outside the rails at the 3.6 V point only is refused at that point} -body {
    judge [raw sweep_rail $::sweep {3.0 3.0 0.8 5e-7} {3.6 3.6 3.75 5e-7}] hb_iref
} -result {1 {operating point refused at point 1 (3.6 V): v(vbn) is 3.75 V, outside the rails by more than 0.1 V (1 nodes outside)}}

# transients
# A power-up: time, a supply that ramps, and one inner node, with the op's 0.1 V margin widened
# to 2 V for a transient.
set powerup {time time v(vdd) voltage v(x1.n1) voltage}

test operating_point-5.1 {a transient with a node 1.99 V below VSS and 1.99 V above its ramping supply is accepted} -body {
    judge [raw kick_inside $::powerup {0 0 0} {1e-6 1.0 -1.99} {2e-6 2.0 3.99} {3e-6 3.3 1.65}]
} -result 0

test operating_point-5.2 {a node 2.01 V below VSS at one time point is refused, with its time} -body {
    judge [raw kick_below $::powerup {0 0 0} {1e-6 1.0 -2.01} {2e-6 2.0 1.0}]
} -result {1 {transient refused: v(x1.n1) is -2.01 V at 1 us, outside the rails by more than 2 V (1 of 3 points outside, the first at 1 us)}}

# 3.5 V is inside the rails at the 3.3 V point and 2.5 V past them at the 1.0 V point.
test operating_point-5.3 {the upper rail of each time point is that point's own v(vdd)} -body {
    list [judge [raw ramp_inside $::powerup {1e-6 1.0 2.99} {2e-6 3.3 3.5}]] \
        [judge [raw ramp_past $::powerup {1e-6 1.0 3.01} {2e-6 3.3 3.5}]]
} -result {0 {1 {transient refused: v(x1.n1) is 3.01 V at 1 us, outside the rails by more than 2 V (1 of 2 points outside, the first at 1 us)}}}

test operating_point-5.4 {of two points outside, the farther is named and the earlier counted first, in both orders} -body {
    list [judge [raw runaway_late $::powerup {1e-6 3.3 -2.5} {2e-6 3.3 3.3} {3e-6 3.3 -456}]] \
        [judge [raw runaway_early $::powerup {1e-6 3.3 -456} {2e-6 3.3 3.3} {3e-6 3.3 -2.5}]]
} -result {{1 {transient refused: v(x1.n1) is -456 V at 3 us, outside the rails by more than 2 V (2 of 3 points outside, the first at 1 us)}} {1 {transient refused: v(x1.n1) is -456 V at 1 us, outside the rails by more than 2 V (2 of 3 points outside, the first at 1 us)}}}

test operating_point-5.5 {of two nodes outside at one time point, the farther is named, in both orders} -body {
    set variables {time time v(vdd) voltage v(near) voltage v(far) voltage}
    set swapped {time time v(vdd) voltage v(far) voltage v(near) voltage}
    list [lindex [judge [raw nodes_first $variables {1e-6 3.0 5.2 -5.0}]] 1] \
        [lindex [judge [raw nodes_second $swapped {1e-6 3.0 -5.0 5.2}]] 1]
} -result {{transient refused: v(far) is -5 V at 1 us, outside the rails by more than 2 V (1 of 1 points outside, the first at 1 us)} {transient refused: v(far) is -5 V at 1 us, outside the rails by more than 2 V (1 of 1 points outside, the first at 1 us)}}

test operating_point-5.6 {a transient is not held to a cell's current window} -body {
    judge [raw transient_cell {time time v(vdd) voltage i(vsupply) current} {1e-6 3.3 -20e-6}] hb_nmccb
} -match glob -result {2 {operating point: * holds a transient, which is held to the rails alone, not to the window of hb_nmccb}}

test operating_point-5.7 {a garbled time is not judged} -body {
    lindex [judge [raw transient_garbled $::powerup {1e-6 3.3 1.0} {2u 3.3 1.0}]] 0
} -result 2

# inputs that cannot be judged
test operating_point-4.1 {no arguments} -body {
    judge
} -result {2 {usage: operating_point.tcl RAWFILE [CELL]}}

test operating_point-4.2 {a missing file} -body {
    lindex [judge [file join $work none.raw]] 0
} -result 2

test operating_point-4.3 {a cell with no window} -body {
    judge [follower unknown_cell 1.0] hb_nothing
} -result {2 {operating point: no bias current window for the cell "hb_nothing"}}

test operating_point-4.4 {a raw file without v(vdd)} -body {
    lindex [judge [raw no_supply {v(inp) voltage v(out) voltage} {1.5 1.5}]] 0
} -result 2

test operating_point-4.5 {a cell whose current is not in the file} -body {
    lindex [judge [raw no_current {v(vdd) voltage v(out) voltage} {3.3 1.6}] hb_nmccb] 0
} -result 2

test operating_point-4.6 {a garbled value} -body {
    judge [file join $cases operating_point_garbled.txt]
} -result {2 {operating point: "1.5x" in the raw file is not a number}}

test operating_point-4.7 {a file cut short in its values} -body {
    lindex [judge [file join $cases operating_point_truncated.txt]] 0
} -result 2

test operating_point-4.8 {complex data, as an AC analysis writes} -body {
    lindex [judge [file join $cases operating_point_complex.txt]] 0
} -result 2

test operating_point-4.9 {a garbled variable line} -body {
    lindex [judge [file join $cases operating_point_variables.txt]] 0
} -result 2

test operating_point-4.10 {a file with no header} -body {
    set path [file join $work empty.raw]
    close [open $path w]
    judge $path
} -match glob -result {2 {operating point: * has no "Flags" line}}

test operating_point-4.11 {a point that does not start with its own number} -body {
    set path [raw renumbered $follower {3.0 1.5 1.5 1.5 -20e-6} {3.0 1.5 1.5 1.5 -20e-6}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list " 1\t3.0" " 7\t3.0"] $text]
    close $channel
    judge $path
} -match glob -result {2 {operating point: point 1 of the raw file starts with "7", not with its number}}

test operating_point-4.12 {a file with more values than its header counts} -body {
    set path [raw long $follower {3.0 1.5 1.5 1.5 -20e-6}]
    set channel [open $path a]
    puts $channel "\t1.5"
    close $channel
    judge $path
} -match glob -result {2 {operating point: * holds more than 5 variables at 1 points}}

test operating_point-4.13 {a value that is not a word of numbers} -body {
    judge [raw brace $follower {3.0 1.5 "\{1.5" 1.5 -20e-6}]
} -result {2 {operating point: the values of the raw file cannot be read as numbers}}

test operating_point-4.14 {a transient of several MB is read across its blocks, and its last point judged} -body {
    set variables {time time v(vdd) voltage}
    for {set k 0} {$k < 128} {incr k} {
        lappend variables v(n$k) voltage
    }
    set points {}
    for {set point 0} {$point < 8000} {incr point} {
        set values [list [expr {$point * 1e-9}] 3.3]
        for {set k 0} {$k < 128} {incr k} {
            lappend values 1.65
        }
        lappend points $values
    }
    lset points end 129 -2.5
    set path [raw blocks $variables {*}$points]
    list [expr {[file size $path] > 4000000}] [judge $path]
} -result {1 {1 {transient refused: v(n127) is -2.5 V at 7.999 us, outside the rails by more than 2 V (1 of 8000 points outside, the first at 7.999 us)}}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
