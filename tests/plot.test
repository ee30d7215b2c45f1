package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plot_nmccb.py]
set cases [file join $root tests cases]
set work [file join $root build tests plot]
set run [file join $work run]
set plots [file join $work plots]
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set loads {1p 10p 25p 50p 100p}
set names {hb_nmccb_loop_corners.svg hb_nmccb_loop_loads.svg hb_nmccb_step_corners.svg hb_nmccb_step_loads.svg}
set caption "signoff run signoff/hb_nmccb.toml on commit 0123abc"

# Runs a command and returns its exit status followed by its stderr lines that start with
# "plot_nmccb:", with the work folder left out.
proc run {args} {
    set err [file join $::work run.err]
    set status 0
    if {[catch {exec {*}$args > [file join $::work run.out] 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $message]
        }
        set status [lindex $code 2]
    }
    set channel [open $err]
    set lines [split [read $channel] \n]
    close $channel
    set result [list $status]
    foreach line $lines {
        if {[string match "plot_nmccb:*" $line]} {
            lappend result [string map [list $::work/ ""] $line]
        }
    }
    return $result
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc folder {bench corner load} {
    file join $::run spec $bench ${corner}_cload_$load
}

# A run folder with the same loop and step tables at every corner and load that the plots read
proc fresh_run {} {
    file delete -force $::run $::plots
    foreach {corner load} [concat [join [lmap corner $::corners {list $corner 100p}]] \
            [join [lmap load $::loads {list tt $load}]]] {
        file mkdir [folder loop $corner $load] [folder step $corner $load]
        file copy -force [file join $::cases plot_loop_gain.txt] [file join [folder loop $corner $load] loop_gain.txt]
        file copy -force [file join $::cases plot_step.txt] [file join [folder step $corner $load] step.txt]
    }
}

proc place {case bench corner load} {
    set name [expr {$bench eq "loop" ? "loop_gain.txt" : "step.txt"}]
    file copy -force [file join $::cases $case] [file join [folder $bench $corner $load] $name]
}

proc plot {args} {
    run python3 $::script {*}$args $::run $::plots
}

proc written {} {
    lmap name $::names {file exists [file join $::plots $name]}
}

# Earlier plots in the target folder, which a failed run must remove
proc stale {} {
    file mkdir $::plots
    foreach name $::names {
        set channel [open [file join $::plots $name] w]
        puts $channel "<svg/>"
        close $channel
    }
}

proc output {} {
    split [string trimright [read_file [file join $::work run.out]] \n] \n
}

file delete -force $work
file mkdir $work

# The test table crosses 0 dB between +20 dB at 100 kHz and -20 dB at 1 MHz, so halfway in log
# frequency at sqrt(1e5 * 1e6) = 316.23 kHz, where the phase is halfway from -90 to -130
# degrees and the margin is 70 degrees.
test plot-1.1 {a complete run writes the four plots and prints the crossing of every curve} -body {
    fresh_run
    list [plot --run $caption] [written] [lindex [output] 0] [llength [output]]
} -result {0 {1 1 1 1} {tt cload=100p: crossing 0.31623 MHz, margin 70 deg} 9}

test plot-1.2 {every plot carries the caption with the script and the run, and parses as SVG} -body {
    fresh_run
    plot --run $caption
    lmap name $names {
        set text [read_file [file join $plots $name]]
        list [string match "*>scripts/plot_nmccb.py, run: $caption</text>*" $text] \
            [exec python3 -c "import sys, xml.etree.ElementTree as tree; print(tree.parse(sys.argv\[1\]).getroot().tag)" \
                [file join $plots $name]]
    }
} -result {{1 {{http://www.w3.org/2000/svg}svg}} {1 {{http://www.w3.org/2000/svg}svg}} {1 {{http://www.w3.org/2000/svg}svg}} {1 {{http://www.w3.org/2000/svg}svg}}}

# On a 480 px axis from 10 mHz to 100 MHz, 316.23 kHz lies 7.5 of the 10 decades from x = 70.
test plot-1.3 {the crossing is marked at 316.23 kHz and named in the legend with its margin} -body {
    fresh_run
    plot --run $caption
    set text [read_file [file join $plots hb_nmccb_loop_corners.svg]]
    list [llength [regexp -all -inline {<circle clip-path="url\(#\w+\)" cx="430.0"} $text]] \
        [regexp {>tt: 0.316 MHz, 70.0 deg</text>} $text] [regexp {>ff_hot: 0.316 MHz, 70.0 deg</text>} $text]
} -result {10 1 1}

test plot-1.4 {a loop gain that crosses 0 dB three times is marked at its first crossing} -body {
    fresh_run
    place plot_loop_gain_twice.txt loop ss_cold 100p
    list [plot --run $caption] [lsearch -inline [output] ss_cold*]
} -result {0 {ss_cold cload=100p: crossing 0.31623 MHz, margin 70 deg}}

test plot-1.5 {a loop gain below 0 dB at the lowest frequency is drawn and named as having no crossing} -body {
    fresh_run
    place plot_loop_gain_below.txt loop tt 1p
    set status [plot --run $caption]
    list $status [lsearch -all -inline [output] {*no 0 dB crossing}] \
        [regexp {>1 pF: no 0 dB crossing</text>} [read_file [file join $plots hb_nmccb_loop_loads.svg]]]
} -result {0 {{tt cload=1p: no 0 dB crossing}} 1}

test plot-1.6 {the caption is written as text, so markup in it is escaped} -body {
    fresh_run
    plot --run "a <b> & c"
    regexp {>scripts/plot_nmccb.py, run: a &lt;b&gt; &amp; c</text>} [read_file [file join $plots hb_nmccb_step_loads.svg]]
} -result 1

# missing and garbled tables
test plot-2.1 {a missing loop table fails, names it, and leaves no plot} -body {
    fresh_run
    stale
    file delete [file join [folder loop ss_cold 100p] loop_gain.txt]
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: no file run/spec/loop/ss_cold_cload_100p/loop_gain.txt}} {0 0 0 0}}

test plot-2.2 {a missing step table fails and leaves no plot} -body {
    fresh_run
    stale
    file delete [file join [folder step tt 25p] step.txt]
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: no file run/spec/step/tt_cload_25p/step.txt}} {0 0 0 0}}

test plot-2.3 {a letter in a number fails with its line} -body {
    fresh_run
    place plot_loop_gain_letter.txt loop ff_hot 100p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/ff_hot_cload_100p/loop_gain.txt line 4: not a number in '1e+00 8O -45'}} {0 0 0 0}}

test plot-2.4 {a row with a field missing fails} -body {
    fresh_run
    place plot_loop_gain_short_row.txt loop tt 50p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/tt_cload_50p/loop_gain.txt line 5: 2 fields, expected 3}} {0 0 0 0}}

test plot-2.5 {a table with its gain and phase columns swapped fails on its header} -body {
    fresh_run
    place plot_loop_gain_swapped.txt loop tt 100p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/tt_cload_100p/loop_gain.txt: the header reads 'frequency phase loop_db', expected 'frequency loop_db phase'}} {0 0 0 0}}

test plot-2.6 {a nan fails} -body {
    fresh_run
    place plot_loop_gain_nan.txt loop ss_hot 100p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/ss_hot_cload_100p/loop_gain.txt line 5: not a finite number in '1e+05 nan -90'}} {0 0 0 0}}

test plot-2.7 {frequencies out of order fail} -body {
    fresh_run
    place plot_loop_gain_order.txt loop ff_cold 100p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/ff_cold_cload_100p/loop_gain.txt line 5: frequency 1 does not follow 100000}} {0 0 0 0}}

test plot-2.8 {a table with a header and no rows fails} -body {
    fresh_run
    place plot_loop_gain_empty.txt loop tt 10p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/tt_cload_10p/loop_gain.txt holds fewer than two rows}} {0 0 0 0}}

test plot-2.9 {a loop table that stops at 99 MHz fails, since the plot runs to 100 MHz} -body {
    fresh_run
    place plot_loop_gain_truncated.txt loop tt 1p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/loop/tt_cload_1p/loop_gain.txt runs from 0.001 to 9.9e+07 Hz, short of the plotted 0.01 to 1e+08 Hz}} {0 0 0 0}}

# plot_step.txt itself ends at exactly 11 us.
test plot-2.10 {a step table that stops at 10.99 us fails, since the plot runs to 11 us} -body {
    fresh_run
    place plot_step_truncated.txt step ss_cold 100p
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/step/ss_cold_cload_100p/step.txt runs from 0 to 10.99 us, short of the plotted 0 to 11 us}} {0 0 0 0}}

test plot-2.11 {an empty step table fails on its header} -body {
    fresh_run
    close [open [file join [folder step ff_hot 100p] step.txt] w]
    list [plot --run $caption] [written]
} -result {{1 {plot_nmccb: run/spec/step/ff_hot_cload_100p/step.txt: the header reads 'nothing', expected 'time input output'}} {0 0 0 0}}

test plot-2.12 {a missing limits file fails} -body {
    fresh_run
    list [plot --run $caption --limits [file join $work nothing.toml]] [written]
} -result {{1 {plot_nmccb: no file nothing.toml}} {0 0 0 0}}

test plot-2.13 {a run without --run, or with an empty one, is a usage error} -body {
    fresh_run
    list [lindex [plot] 0] [lindex [plot --run " "] 0] [written]
} -result {2 2 {0 0 0 0}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
