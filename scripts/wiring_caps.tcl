#!/usr/bin/env tclsh
# Wiring capacitance on named nets of an extracted netlist, in fF.
# Usage: tclsh scripts/wiring_caps.tcl NETLIST NET ...
# Every capacitor line adds its value to both of its nets. Each net named prints as
# "NET TOTAL" and then its three largest parts as "  to OTHER VALUE". Net names are matched
# without regard to case, as SPICE matches them.

proc fail {message} {
    puts stderr "wiring_caps: $message"
    exit 1
}

# SPICE value with an optional scale suffix, in farads
proc farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return $number
    }
    set scale [string index $suffix 0]
    if {![dict exists $scales $scale] || [string range $suffix 1 end] ni {"" f}} {
        return ""
    }
    return [expr {$number * [dict get $scales $scale]}]
}

if {[llength $argv] < 2} {
    puts stderr "usage: wiring_caps.tcl NETLIST NET ..."
    exit 2
}
set nets [lmap net [lrange $argv 1 end] {string tolower $net}]
if {[catch {open [lindex $argv 0]} channel]} {
    fail "cannot read [lindex $argv 0]"
}
set lines [split [read $channel] \n]
close $channel

set parts {}
set count 0
foreach line $lines {
    if {![regexp -nocase {^c} $line]} {
        continue
    }
    if {[llength $line] != 4} {
        fail "cannot read the capacitor line '$line'"
    }
    lassign $line name a b text
    set value [farads $text]
    if {$value eq "" || $value < 0} {
        fail "cannot read the value of '$line'"
    }
    set a [string tolower $a]
    set b [string tolower $b]
    if {$a eq $b} {
        continue
    }
    dict lappend parts $a [list $b [expr {$value * 1e15}]]
    dict lappend parts $b [list $a [expr {$value * 1e15}]]
    incr count
}
if {$count == 0} {
    fail "no capacitor in [lindex $argv 0]"
}

foreach net $nets {
    if {![dict exists $parts $net]} {
        fail "no capacitor on net $net"
    }
    set sums {}
    foreach part [dict get $parts $net] {
        lassign $part other value
        if {![dict exists $sums $other]} {
            dict set sums $other 0.0
        }
        dict set sums $other [expr {[dict get $sums $other] + $value}]
    }
    set total [tcl::mathop::+ 0 {*}[dict values $sums]]
    puts [format "%s %.2f" $net $total]
    set ranked [lsort -real -decreasing -stride 2 -index 1 $sums]
    foreach {other value} [lrange $ranked 0 5] {
        puts [format "  to %s %.2f" $other $value]
    }
}
