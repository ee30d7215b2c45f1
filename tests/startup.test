package require tcltest
namespace import tcltest::*

# hb_iref's start-up on the kit's models, judged by the limits of iref_startup and iref_started.
# Each case runs the startup or restart bench on the committed schematic netlist at one corner
# and with the loads that it names.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests startup]
file delete -force $work
file mkdir $work

# Runs a bench deck built by bench_deck of studies/corners.sh at a corner of startup_corners,
# in a folder of its own with signoff's start-up file, and returns its log's lines. A run is
# made once, so the two cases of one run share it.
proc bench_run {bench corner parameters} {
    set key [list $bench $corner $parameters]
    if {[info exists ::runs($key)]} {
        return $::runs($key)
    }
    set deck [file join $::root build bench ${bench}_tb.spice]
    if {![file exists $deck] || [file size $deck] == 0} {
        error "no $deck, which `make benches` writes"
    }
    set folder [file join $::work $bench.$corner.[string map {{ } _ = _} $parameters]]
    file mkdir $folder
    set here [pwd]
    cd $::root
    set status [catch {exec bash -c {
        source studies/corners.sh
        row=$(echo "$startup_corners" | awk -v name="$1" '$1 == name')
        [ -n "$row" ] || { echo "no corner $1 in startup_corners" >&2; exit 1; }
        set -- "$@" $row
        bench_deck "hb_iref $2 bench at $1, $3" "$4" 1 ${@:6} "$3" cells/hb_iref.spice
    } bash $corner $bench $parameters $deck > [file join $folder run.sp]} message]
    cd $here
    if {$status} {
        error "bench_deck failed: $message"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $here
    set channel [open [file join $folder run.log]]
    set ::runs($key) [split [read $channel] \n]
    close $channel
    return $::runs($key)
}

# "yes" when the figure meets its limit, otherwise "no" with the figure, or with the line that
# the bench printed in its place. A figure printed twice or not a number is an error.
proc judged {lines name relation limit unit} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    if {[llength $values] == 0} {
        set said [lsearch -all -inline -regexp [lmap line $lines {string trim $line}] {^(no .* printed |\w+ = )}]
        return "no, no $name printed[expr {$said eq {} ? {} : " ([join $said {, }])"}]"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    if {$relation eq "at most" ? $value <= $limit : $value >= $limit} {
        return yes
    }
    return "no, $name = $value $unit"
}

proc settles {bench corner parameters} {
    judged [bench_run $bench $corner $parameters] settle_us "at most" 100 us
}

proc started {bench corner parameters} {
    judged [bench_run $bench $corner $parameters] iout_ua "at least" 0.2 uA
}

# uneven loads on the bias lines
test startup-1.1 {at ss_cold with 5 pF on VBN and 1 pF on VBP the reference settles within 100 us of the 1 ms ramp} -body {
    settles startup ss_cold {ramp_us=1000 vbn_load=5p vbp_load=1p}
} -result yes

test startup-1.2 {at ss_cold with 5 pF on VBN and 1 pF on VBP the reference ends the 1 ms ramp at 0.2 uA or more} -body {
    started startup ss_cold {ramp_us=1000 vbn_load=5p vbp_load=1p}
} -result yes

test startup-1.3 {at tt with 5 pF on VBN and none on VBP the reference settles within 100 us of the 10 us ramp} -body {
    settles startup tt {ramp_us=10 vbn_load=5p vbp_load=0}
} -result yes

# released from the zero-current state with the supply up
set number 3
foreach corner {ss_cold tt ff_cold} {
    test startup-1.[incr number] "released at $corner with 5 pF on each line, the reference settles within 100 us" \
        -body [list settles restart $corner {vbn_load=5p vbp_load=5p}] -result yes

    test startup-1.[incr number] "released at $corner with 5 pF on each line, the reference ends at 0.2 uA or more" \
        -body [list started restart $corner {vbn_load=5p vbp_load=5p}] -result yes
}

# the hot corners
test startup-2.1 {released at ss_hot and at ff_hot with 5 pF on each line, the reference settles within 100 us and ends at 0.2 uA or more} -body {
    lmap corner {ss_hot ff_hot} {
        list [settles restart $corner {vbn_load=5p vbp_load=5p}] [started restart $corner {vbn_load=5p vbp_load=5p}]
    }
} -result {{yes yes} {yes yes}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
