package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root check guardring.py]
set cases [file join $root build tests guardring]
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}

# Runs a command in the cases folder and returns its exit status followed by
# its stdout lines and its stderr lines, the latter marked "stderr:".
proc run {args} {
    set out [file join $::cases run.out]
    set err [file join $::cases run.err]
    set status 0
    if {[catch {exec {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $message]
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach {file prefix} [list $out "" $err "stderr: "] {
        set channel [open $file]
        foreach line [split [string trimright [read $channel] \n] \n] {
            if {$line ne ""} {lappend result "$prefix$line"}
        }
        close $channel
    }
    return $result
}

proc check {args} {
    run $::python $::checker {*}$args
}

# cases
file delete -force $cases
file mkdir $cases
cd $cases
set generated [run $python [file join $root tests cases guardring_cases.py] $cases]

set channel [open garbled.gds wb]
expr {srand(130)}
for {set i 0} {$i < 512} {incr i} {
    puts -nonewline $channel [binary format c [expr {int(rand() * 256)}]]
}
close $channel

# setup
test guardring-1.1 {the Python has the klayout module} -body {
    run $python -c "import klayout.db"
} -result 0

test guardring-1.2 {the test layouts are written} -body {
    set generated
} -result 0

# closed rings
test guardring-2.1 {an nfet in a closed p-tap ring and a pfet in a closed n-tap ring in its nwell pass} -body {
    check clean.gds
} -result {0 {clean.gds: 2 gates, 0 unguarded}}

test guardring-2.2 {a ring of four abutting tap sides is closed} -body {
    check abutting.gds
} -result {0 {abutting.gds: 1 gate, 0 unguarded}}

# gaps
test guardring-3.1 {a 0.28 um gap in the nfet ring, just over the 0.27 um difftap.3 spacing, is reported} -body {
    check gap_028.gds
} -result {1 {gap_028.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {gap_028.gds: 2 gates, 1 unguarded}}

test guardring-3.2 {a gap of exactly the 0.27 um difftap.3 spacing is still a gap and is reported} -body {
    check gap_027.gds
} -result {1 {gap_027.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {gap_027.gds: 2 gates, 1 unguarded}}

test guardring-3.3 {a ring whose sides meet only at a corner point is open} -body {
    check corner.gds
} -result {1 {corner.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {corner.gds: 1 gate, 1 unguarded}}

# wrong or missing rings
test guardring-4.1 {an nfet in an n-tap ring in a ring-shaped nwell and a pfet in a p-tap ring around its nwell are both reported} -body {
    check wrong_type.gds
} -result {1 {wrong_type.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {wrong_type.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {wrong_type.gds: 2 gates, 2 unguarded}}

test guardring-4.2 {an nfet in an nsdm tap ring in substrate and a pfet in a psdm tap ring in its nwell are both reported} -body {
    check wrong_implant.gds
} -result {1 {wrong_implant.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {wrong_implant.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {wrong_implant.gds: 2 gates, 2 unguarded}}

test guardring-4.3 {an nfet and a pfet with no ring are both reported} -body {
    check no_ring.gds
} -result {1 {no_ring.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {no_ring.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {no_ring.gds: 2 gates, 2 unguarded}}

test guardring-4.4 {a pfet whose n-tap ring lies in another nwell is reported} -body {
    check other_well.gds
} -result {1 {other_well.gds: unguarded pfet in pfet_a at (2.000, 2.000) um} {other_well.gds: 1 gate, 1 unguarded}}

test guardring-4.5 {only the unguarded gate is reported when it is drawn first} -body {
    check two_bare_first.gds
} -result {1 {two_bare_first.gds: unguarded nfet in nfet_bare at (2.000, 2.000) um} {two_bare_first.gds: 2 gates, 1 unguarded}}

test guardring-4.6 {only the unguarded gate is reported when the guarded one is drawn first} -body {
    check two_ringed_first.gds
} -result {1 {two_ringed_first.gds: unguarded nfet in nfet_bare at (2.000, 2.000) um} {two_ringed_first.gds: 2 gates, 1 unguarded}}

# limits
test guardring-5.1 {a layout with no MOS gate is clean} -body {
    check no_mos.gds
} -result {0 {no_mos.gds: no MOS gates}}

test guardring-5.2 {two nfets in one shared p ring pass, because the check does not ask for a ring per MOS group} -body {
    check shared_ring.gds
} -result {0 {shared_ring.gds: 2 gates, 0 unguarded}}

test guardring-5.3 {several files are reported in order and any unguarded gate fails the run} -body {
    check clean.gds no_ring.gds no_mos.gds
} -result {1 {clean.gds: 2 gates, 0 unguarded} {no_ring.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {no_ring.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {no_ring.gds: 2 gates, 2 unguarded} {no_mos.gds: no MOS gates}}

# errors
test guardring-6.1 {no arguments fail} -body {
    check
} -result {2 {stderr: usage: guardring.py FILE.gds [FILE.gds ...]}}

test guardring-6.2 {a missing file fails and the other files are still checked} -body {
    check missing.gds clean.gds
} -result {2 {clean.gds: 2 gates, 0 unguarded} {stderr: guardring: missing.gds: no such file}}

test guardring-6.3 {a garbled file fails} -body {
    check garbled.gds
} -result {2 {stderr: guardring: garbled.gds: cannot be read: Stream has unknown format: garbled.gds}}

test guardring-6.4 {a file with two top cells fails} -body {
    check two_tops.gds
} -result {2 {stderr: guardring: two_tops.gds: has 2 top cells, expected exactly one}}

test guardring-6.5 {a file with no cell fails} -body {
    check no_cell.gds
} -result {2 {stderr: guardring: no_cell.gds: has 0 top cells, expected exactly one}}

cleanupTests
