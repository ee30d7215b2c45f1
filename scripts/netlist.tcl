#!/usr/bin/env tclsh
# Types out the SPICE netlist of a test cell from the arguments in cells/CELL.tcl.
# Usage: tclsh scripts/netlist.tcl CELL OUTPUT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require hbprim

lassign $argv cell output
if {$cell eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/netlist.tcl CELL OUTPUT"
    exit 2
}
source [file join $root cells $cell.tcl]

set lines [list \
    "* $cell, written by scripts/netlist.tcl from cells/$cell.tcl" \
    ".subckt $cell $ports"]
lappend lines {*}[devices]
lappend lines ".ends $cell"

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
