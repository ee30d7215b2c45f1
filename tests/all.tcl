#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own tclsh and sums the counts that tcltest prints.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach testfile [lsort [glob -directory $here *.test]] {
    set name [file tail $testfile]
    # a test file that exits non-zero still counts what it printed
    catch {exec [info nameofexecutable] $testfile 2>@1} output
    puts $output

    # a file that crashed before its summary counts as one failure
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as a failure"
        incr failed
        continue
    }

    # a skipped test is never a pass
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
