#!/usr/bin/env tclsh
# Prints the hand model's figures for an op print of hb_nmccb at a load.
# Usage: tclsh model/report.tcl OPFILE LOAD_PF
#        tclsh model/report.tcl --parameters   (what the op print must hold, for model/op.sh)

source [file join [file dirname [file normalize [info script]]] nmccb.tcl]

if {$argv eq "--parameters"} {
    dict for {kind parameters} $nmccb::needs {
        puts "$kind $parameters"
    }
    exit 0
}

if {[llength $argv] != 2} {
    puts stderr "usage: report.tcl OPFILE LOAD_PF"
    exit 2
}
lassign $argv path load
if {![nmccb::is_number $load] || $load < 0} {
    puts stderr "report: load '$load' is not a capacitance in pF"
    exit 2
}

if {[catch {
    set devices [nmccb::read_op $path]
    concat [nmccb::report $devices [expr {$load * 1e-12}]] [nmccb::closed_loop_lines $devices]
} lines]} {
    puts stderr $lines
    exit 1
}
puts [join $lines \n]
