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
test guardring-3.1 {a 0.28 um gap in the nfet ring is reported} -body {
    check gap_028.gds
} -result {1 {gap_028.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {gap_028.gds: 2 gates, 1 unguarded}}

test guardring-3.2 {a gap of exactly the 0.27 um difftap.3 spacing is still a gap and is reported} -body {
    check gap_027.gds
} -result {1 {gap_027.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {gap_027.gds: 2 gates, 1 unguarded}}

test guardring-3.3 {a ring whose sides meet only at a corner point is open} -body {
    check corner.gds
} -result {1 {corner.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {corner.gds: 1 gate, 1 unguarded}}

test guardring-3.4 {a gap of one 5 nm grid step in the nfet ring is reported} -body {
    check gap_0005.gds
} -result {1 {gap_0005.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {gap_0005.gds: 2 gates, 1 unguarded}}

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

test guardring-4.7 {an nfet in substrate whose p-tap ring lies wholly in nwell is reported} -body {
    check ptap_in_nwell.gds
} -result {1 {ptap_in_nwell.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {ptap_in_nwell.gds: 1 gate, 1 unguarded}}

test guardring-4.8 {an nfet whose p-tap ring has one side in nwell is reported} -body {
    check ptap_side_in_nwell.gds
} -result {1 {ptap_side_in_nwell.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {ptap_side_in_nwell.gds: 1 gate, 1 unguarded}}

test guardring-4.9 {a pfet in an n-tap ring whose nwell is drawn as two abutting boxes is guarded} -body {
    check well_halves.gds
} -result {0 {well_halves.gds: 1 gate, 0 unguarded}}

test guardring-4.10 {a pfet with no ring across two abutting nwell boxes is reported} -body {
    check well_halves_bare.gds
} -result {1 {well_halves_bare.gds: unguarded pfet in pfet_a at (2.000, 2.000) um} {well_halves_bare.gds: 1 gate, 1 unguarded}}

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

test guardring-6.6 {a missing file ahead of an unguarded one fails with 2 and the unguarded gates are still reported} -body {
    check missing.gds no_ring.gds
} -result {2 {no_ring.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {no_ring.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {no_ring.gds: 2 gates, 2 unguarded} {stderr: guardring: missing.gds: no such file}}

test guardring-6.7 {an unguarded file ahead of a missing one fails with 2} -body {
    check no_ring.gds missing.gds
} -result {2 {no_ring.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {no_ring.gds: unguarded pfet in pfet_a at (8.000, 2.000) um} {no_ring.gds: 2 gates, 2 unguarded} {stderr: guardring: missing.gds: no such file}}

test guardring-6.8 {a file with deep nwell under a guarded nfet fails} -body {
    check dnw_under.gds
} -result {2 {stderr: guardring: dnw_under.gds: has deep nwell, which the check does not handle}}

test guardring-6.9 {a file with deep nwell away from its gates fails} -body {
    check dnw_apart.gds
} -result {2 {stderr: guardring: dnw_apart.gds: has deep nwell, which the check does not handle}}

test guardring-6.10 {a file with deep nwell and no MOS gate fails} -body {
    check dnw_no_mos.gds
} -result {2 {stderr: guardring: dnw_no_mos.gds: has deep nwell, which the check does not handle}}

# gates across an nwell edge
test guardring-7.1 {a gate across an nwell edge with no ring is reported as a well-edge gate} -body {
    check edge_bare.gds
} -result {1 {edge_bare.gds: unguarded well-edge gate in edge_a at (2.000, 2.000) um} {edge_bare.gds: 1 gate, 1 unguarded}}

test guardring-7.2 {a gate across an nwell edge inside a closed p-tap ring in substrate is reported} -body {
    check edge_p_ring.gds
} -result {1 {edge_p_ring.gds: unguarded well-edge gate in edge_a at (2.000, 2.000) um} {edge_p_ring.gds: 1 gate, 1 unguarded}}

test guardring-7.3 {a gate across the edge of a hole in nwell inside a closed n-tap ring in that nwell is reported} -body {
    check edge_n_ring.gds
} -result {1 {edge_n_ring.gds: unguarded well-edge gate in edge_a at (2.000, 2.000) um} {edge_n_ring.gds: 1 gate, 1 unguarded}}

test guardring-7.4 {an nfet in a p-tap ring with its gate edge on an nwell edge is guarded} -body {
    check edge_touch_out.gds
} -result {0 {edge_touch_out.gds: 1 gate, 0 unguarded}}

test guardring-7.5 {an nfet gate reaching one 5 nm step into nwell is a well-edge gate} -body {
    check edge_step_out.gds
} -result {1 {edge_step_out.gds: unguarded well-edge gate in edge_a at (2.000, 2.000) um} {edge_step_out.gds: 1 gate, 1 unguarded}}

test guardring-7.6 {a pfet in an n-tap ring with its gate edge on the edge of a hole in its nwell is guarded} -body {
    check edge_touch_in.gds
} -result {0 {edge_touch_in.gds: 1 gate, 0 unguarded}}

test guardring-7.7 {a pfet gate reaching one 5 nm step into a hole in its nwell is a well-edge gate} -body {
    check edge_step_in.gds
} -result {1 {edge_step_in.gds: unguarded well-edge gate in edge_a at (2.000, 2.000) um} {edge_step_in.gds: 1 gate, 1 unguarded}}

# cell named for a gate
test guardring-8.1 {a gate with most of its poly in the device cell is named for the device cell} -body {
    check split_in_device.gds
} -result {1 {split_in_device.gds: unguarded nfet in split_a at (2.000, 2.000) um} {split_in_device.gds: 1 gate, 1 unguarded}}

test guardring-8.2 {a gate with most of its poly in the top cell is named for the top cell} -body {
    check split_in_top.gds
} -result {1 {split_in_top.gds: unguarded nfet in split_in_top at (2.000, 2.000) um} {split_in_top.gds: 1 gate, 1 unguarded}}

test guardring-8.3 {the poly of a cell is summed over its shapes, two of 0.3 of the gate outweighing one of 0.4} -body {
    check split_pieces.gds
} -result {1 {split_pieces.gds: unguarded nfet in split_a at (2.000, 2.000) um} {split_pieces.gds: 1 gate, 1 unguarded}}

test guardring-8.4 {poly drawn twice in one cell counts once, 0.45 of the gate losing to 0.55} -body {
    check split_copies.gds
} -result {1 {split_copies.gds: unguarded nfet in split_copies at (2.000, 2.000) um} {split_copies.gds: 1 gate, 1 unguarded}}

test guardring-8.5 {a gate split evenly is named for the cell whose name sorts first} -body {
    check split_even.gds
} -result {1 {split_even.gds: unguarded nfet in split_a at (2.000, 2.000) um} {split_even.gds: 1 gate, 1 unguarded}}

test guardring-8.6 {only the poly over the gate is weighed, a long top-cell poly route holding less of it} -body {
    check split_long_route.gds
} -result {1 {split_long_route.gds: unguarded nfet in split_a at (2.000, 2.000) um} {split_long_route.gds: 1 gate, 1 unguarded}}

test guardring-8.7 {a text on the poly layer over an unguarded gate is passed over when its cell is named} -body {
    check poly_text.gds
} -result {1 {poly_text.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {poly_text.gds: 1 gate, 1 unguarded}}

# report order
test guardring-9.1 {gates are reported by x, a pfet at low x ahead of an nfet drawn first} -body {
    check order_x.gds
} -result {1 {order_x.gds: unguarded pfet in pfet_a at (2.000, 2.000) um} {order_x.gds: unguarded nfet in nfet_a at (8.000, 2.000) um} {order_x.gds: 2 gates, 2 unguarded}}

test guardring-9.2 {x is sorted ahead of y} -body {
    check order_x_before_y.gds
} -result {1 {order_x_before_y.gds: unguarded nfet in nfet_b at (2.000, 8.000) um} {order_x_before_y.gds: unguarded nfet in nfet_a at (6.000, 2.000) um} {order_x_before_y.gds: 2 gates, 2 unguarded}}

test guardring-9.3 {gates of equal x are reported by y, an nfet below a pfet drawn first} -body {
    check order_y_nfet_low.gds
} -result {1 {order_y_nfet_low.gds: unguarded nfet in nfet_a at (2.000, 2.000) um} {order_y_nfet_low.gds: unguarded pfet in pfet_a at (2.000, 8.000) um} {order_y_nfet_low.gds: 2 gates, 2 unguarded}}

test guardring-9.4 {gates of equal x are reported by y, a pfet below an nfet drawn first} -body {
    check order_y_pfet_low.gds
} -result {1 {order_y_pfet_low.gds: unguarded pfet in pfet_a at (2.000, 2.000) um} {order_y_pfet_low.gds: unguarded nfet in nfet_a at (2.000, 8.000) um} {order_y_pfet_low.gds: 2 gates, 2 unguarded}}

cleanupTests
