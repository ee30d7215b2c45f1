package require tcltest
namespace import tcltest::*

# hb_iref's start-up on the kit's models, judged by the limits of iref_startup and iref_started.
# Each case runs one run of studies/iref_startup.sh on the committed schematic netlist at one
# corner and with the loads that it names.

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs studies/iref_startup.sh for one run at one corner of startup_corners and one pair of loads
# on the committed schematic netlist, and returns the figures of its table row, settle_us and
# iout_ua ("none" where the bench printed none), then its counts of runs past 100 us and below
# 0.2 uA. A run is made once, so the two cases of one run share it. A study that fails, or a
# table without the row or the counts, is an error.
proc study_run {run corner loads} {
    set key [list $run $corner $loads]
    if {[info exists ::runs($key)]} {
        return $::runs($key)
    }
    set here [pwd]
    cd $::root
    set status [catch {exec bash studies/iref_startup.sh --corners $corner --loads $loads --runs $run \
        cells/hb_iref.spice 2>@1} output]
    cd $here
    if {$status} {
        error "studies/iref_startup.sh failed: $output"
    }
    set row [lsearch -all -inline -regexp [split $output \n] "^\\| $corner \\|"]
    if {[llength $row] != 1} {
        error "no single row for $corner in: $output"
    }
    set cells [lmap cell [split [string trim [lindex $row 0] |] |] {string trim $cell}]
    if {![regexp {Runs past 100 us (\d+), below 0.2 uA (\d+),} $output -> past below]} {
        error "no counts in: $output"
    }
    set ::runs($key) [list [lindex $cells 1] [lindex $cells 4] $past $below]
    return $::runs($key)
}

# "yes" when the run meets the limit of iref_startup, otherwise "no" with the figure
proc settles {run corner loads} {
    lassign [study_run $run $corner $loads] settle current past
    if {$settle eq "none"} {
        return "no, no settle_us printed, the current ends outside the band"
    }
    expr {$past == 0 ? "yes" : "no, settle_us = $settle us"}
}

# "yes" when the run meets the limit of iref_started, otherwise "no" with the figure
proc started {run corner loads} {
    lassign [study_run $run $corner $loads] settle current past below
    expr {$below == 0 ? "yes" : "no, iout_ua = $current uA"}
}

# uneven loads on the bias lines
test startup-1.1 {at ss_cold with 5 pF on VBN and 1 pF on VBP the reference settles within 100 us of the 1 ms ramp} -body {
    settles startup_1ms ss_cold 5p/1p
} -result yes

test startup-1.2 {at ss_cold with 5 pF on VBN and 1 pF on VBP the reference ends the 1 ms ramp at 0.2 uA or more} -body {
    started startup_1ms ss_cold 5p/1p
} -result yes

test startup-1.3 {at tt with 5 pF on VBN and none on VBP the reference settles within 100 us of the 10 us ramp} -body {
    settles startup_10us tt 5p/0
} -result yes

# released from the zero-current state with the supply up
set number 3
foreach corner {ss_cold tt ff_cold} {
    test startup-1.[incr number] "released at $corner with 5 pF on each line, the reference settles within 100 us" \
        -body [list settles restart $corner 5p/5p] -result yes

    test startup-1.[incr number] "released at $corner with 5 pF on each line, the reference ends at 0.2 uA or more" \
        -body [list started restart $corner 5p/5p] -result yes
}

# the hot corners
test startup-2.1 {released at ss_hot and at ff_hot with 5 pF on each line, the reference settles within 100 us and ends at 0.2 uA or more} -body {
    lmap corner {ss_hot ff_hot} {
        list [settles restart $corner 5p/5p] [started restart $corner 5p/5p]
    }
} -result {{yes yes} {yes yes}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
