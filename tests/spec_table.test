package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spec_table.py]
set cases [file join $root tests cases]
set work [file join $root build tests spec_table]
set limits [file join $cases spec_table.limits.toml]

# Runs the script on a run folder whose spec/table.md is the case given, and returns its exit
# status followed by its output lines, or by its stderr lines with the work folder left out.
proc table {case {limits ""} {cell amp}} {
    if {$limits eq ""} {
        set limits $::limits
    }
    set run [file join $::work run]
    file delete -force $run
    file mkdir [file join $run spec]
    if {$case ne ""} {
        file copy [file join $::cases $case] [file join $run spec table.md]
    }
    set status 0
    if {[catch {exec python3 $::script $limits $run $cell 2> [file join $::work run.err]} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
        set channel [open [file join $::work run.err]]
        set output [string trim [read $channel]]
        close $channel
    }
    list $status {*}[split [string map [list $::work/ "" $::cases/ ""] $output] \n]
}

file delete -force $work
file mkdir $work

test spec_table-1.1 {the rows of amp are printed in the limits file's order with their units, and the row of ref is left out} -body {
    table spec_table.md
} -result {0 {| Row | Limit | Worst | Where | Status |} |---|---|---|---|---| {| gain | at least 90 dB | 88.5 dB | ss_hot cload=100p | missed on the schematic |} {| offset | at least -6 mV, at most 6 mV | 4.7791 mV | tt cload=100p, 3sigma of 40 samples | met on the schematic |} {| area | at most 40000 um2 | none |  | not measured (stretch) |}}

test spec_table-1.2 {the row of ref alone is printed for ref} -body {
    lrange [table spec_table.md "" ref] 3 end
} -result {{| current | at least 0.2 uA | 0.33167 uA | ss_cold ramp_us=10 | met |}}

test spec_table-2.1 {a run without spec/table.md fails} -body {
    table ""
} -result {1 {spec_table: no file run/spec/table.md}}

test spec_table-2.2 {a row with two columns missing fails} -body {
    table spec_table_garbled.md
} -result {1 {spec_table: run/spec/table.md line 4: not a row of 8 columns}}

test spec_table-2.3 {a table without its Unit column fails on its header} -body {
    table spec_table_header.md
} -result {1 {spec_table: run/spec/table.md: the header is not '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'}}

test spec_table-2.4 {a row of the cell that the table does not hold fails} -body {
    table spec_table_missing_row.md
} -result {1 {spec_table: run/spec/table.md has no row 'open-loop gain' (gain)}}

test spec_table-2.5 {a row that the table holds twice fails} -body {
    table spec_table_twice.md
} -result {1 {spec_table: run/spec/table.md line 7: a second row 'open-loop gain'}}

test spec_table-2.6 {a missing limits file, or a cell with no row in it, fails} -body {
    list [table spec_table.md [file join $work nothing.toml]] [table spec_table.md "" nocell]
} -result {{1 {spec_table: no file nothing.toml}} {1 {spec_table: spec_table.limits.toml has no row of nocell}}}

test spec_table-2.7 {two arguments are a usage error} -body {
    set status [catch {exec python3 $script $limits amp 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {1 2 {usage: spec_table.py LIMITS RUN CELL}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
