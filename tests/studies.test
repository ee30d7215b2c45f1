package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set summary [file join $root studies iref_summary.awk]
set corners [file join $root studies corners.sh]

# Runs the summary on rows given as text and returns its exit status and output.
proc summary {rows} {
    set status 0
    if {[catch {exec awk -f $::summary << $rows 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc summary_line {rows} {
    lassign [summary $rows] status output
    return [list $status [lindex [split $output \n] end]]
}

proc corners {script} {
    exec bash -c "source $::corners; $script"
}

# extremes in both orders
test studies-1.1 {lowest ratio before the highest} -body {
    summary_line "tt 0.5 18 1.0\nss_hot 0.25 14 1.0\nff_hot 1.0 13 1.0"
} -match glob -result {0 {Lowest ratio 0.500 (ss_hot), highest 2.000 (ff_hot). At ss_hot gm/ID 14.0 /V and gm 3.50 uS;*}}

test studies-1.2 {highest ratio before the lowest} -body {
    summary_line "tt 0.5 18 1.0\nff_hot 1.0 13 1.0\nss_hot 0.25 14 1.0"
} -match glob -result {0 {Lowest ratio 0.500 (ss_hot), highest 2.000 (ff_hot).*}}

test studies-1.3 {least gm and the highest current, worked by hand} -body {
    # gm: tt 9, ss_hot 3.5, ss_cold 0.3 * 24 = 7.2, ff_hot 13; highest current 1.0 uA
    summary_line "tt 0.5 18 1.0\nss_hot 0.25 14 1.0\nss_cold 0.3 24 1.0\nff_hot 1.0 13 1.0"
} -match glob -result {0 {* least gm 3.50 uS (ss_hot). gm at ss_hot per uA of the highest current: 3.50 uS/uA; least gm per uA of the highest current: 3.50 uS/uA.}}

test studies-1.4 {least gm away from ss_hot, in both orders} -body {
    list [summary_line "tt 0.5 18 1.0\nss_cold 0.1 24 1.0\nss_hot 0.25 14 1.0\nff_hot 0.8 13 1.0"] \
        [summary_line "tt 0.5 18 1.0\nss_hot 0.25 14 1.0\nff_hot 0.8 13 1.0\nss_cold 0.1 24 1.0"]
} -match glob -result {{0 {* least gm 2.40 uS (ss_cold). gm at ss_hot per uA of the highest current: 4.38 uS/uA; least gm per uA of the highest current: 3.00 uS/uA.}} {0 {* least gm 2.40 uS (ss_cold).*3.00 uS/uA.}}}

test studies-1.5 {the table's ratio column} -body {
    lindex [split [lindex [summary "tt 0.5 18 1.0\nss_hot 0.25 14 1.0"] 1] \n] 3
} -result {| ss_hot | 0.250 | 0.500 | 14.0 | 3.50 | 1.000 |}

# inputs it must refuse
test studies-2.1 {an empty table fails} -body {
    lindex [summary ""] 0
} -result 1

test studies-2.2 {a garbled current fails} -body {
    summary "tt 0.5 18 1.0\nss_hot nan 14 1.0"
} -match glob -result {1 {iref_summary: line 2 is not*}}

test studies-2.3 {a missing column fails} -body {
    lindex [summary "tt 0.5 18 1.0\nss_hot 0.25"] 0
} -result 1

test studies-2.7 {a garbled supply current fails} -body {
    lindex [summary "tt 0.5 18 1.0\nss_hot 0.25 14 x"] 0
} -result 1

test studies-2.4 {a dead reference at zero current fails} -body {
    lindex [summary "tt 0.5 18 1.0\nss_hot 0 14 1.0"] 0
} -result 1

test studies-2.5 {tt must come first} -body {
    summary "ss_hot 0.25 14 1.0\ntt 0.5 18 1.0"
} -match glob -result {1 {*first row must be tt*}}

test studies-2.6 {no ss_hot row fails} -body {
    summary "tt 0.5 18 1.0\nff_hot 1.0 13 1.0"
} -match glob -result {1 {*no ss_hot row*}}

# resistor coefficient, worked by hand
test studies-3.1 {factor at 125 C with high passives} -body {
    # 1 + (-1.47e-3 - 5e-7 * 2300) * 100 + 2.7e-6 * 100^2
    corners {tc_factor high 125}
} -result 0.76500

test studies-3.2 {factor at -40 C with low passives} -body {
    # 1 + (-1.47e-3 - 5e-7 * 1700) * -65 + 2.7e-6 * 65^2
    corners {tc_factor low -40}
} -result 1.16221

test studies-3.3 {no change at tnom} -body {
    corners {tc_factor typical 25}
} -result 1.00000

test studies-3.4 {the body length is scaled, not the whole length} -body {
    # (20 - 0.0592) * 0.5 + 0.0592
    corners {echo 'XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1' | scale_resistors 0.5}
} -result {XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=10.0296 mult=1 m=1}

test studies-3.5 {a length in microns keeps its suffix} -body {
    corners {echo 'X0 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=20u' | scale_resistors 2}
} -result {X0 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=39.9408u}

test studies-3.6 {other devices are left alone} -body {
    corners {echo 'XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5' | scale_resistors 0.5}
} -result {XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5}

test studies-3.7 {a garbled length fails} -body {
    catch {corners {echo 'XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=twenty' | scale_resistors 0.5}} message
    set message
} -match glob -result {*cannot read the length*}

test studies-3.8 {a resistor with no length fails} -body {
    catch {corners {echo 'XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 mult=1' | scale_resistors 0.5}} message
    set message
} -match glob -result {*no length in*}

test studies-3.9 {unknown passives fail} -body {
    catch {corners {tc_factor nominal 27}} message
    set message
} -match glob -result {*are not high, low or typical*}

test studies-3.10 {a garbled temperature fails} -body {
    catch {corners {tc_factor high hot}} message
    set message
} -match glob -result {*is not a number*}

test studies-3.11 {comment lines that name the resistor are left alone} -body {
    corners {echo '* res_xhigh_po segments of W 1.41' | scale_resistors 0.5}
} -result {* res_xhigh_po segments of W 1.41}

# bench figures read from a log
proc log_figure {text name} {
    set path [file join [file dirname $::corners] .. build tests studies.log]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    corners "bench_figure $path $name"
}

test studies-4.1 {one value, four digits} -body {
    log_figure "Doing analysis\nsettle_us = 5.519148e+00\niout_ua = 5.53e-01\n" settle_us
} -result 5.519

test studies-4.2 {a figure that was not printed} -body {
    log_figure "no settling time printed because the IOUT current ends outside the band\niout_ua = 1e-05\n" settle_us
} -result none

test studies-4.3 {a figure printed twice is not picked} -body {
    log_figure "dev_high_pct = 1.2\ndev_high_pct = 1.3\n" dev_high_pct
} -result several

test studies-4.4 {a garbled value} -body {
    log_figure "dev_low_pct = nan\n" dev_low_pct
} -result garbled

test studies-4.5 {a name that only starts the same is not read} -body {
    log_figure "settle_us_late = 3\n" settle_us
} -result none

# headroom print of one corner
set headroom [file join $root studies nmccb_headroom.awk]
proc headroom {text {count 2}} {
    set status 0
    if {[catch {exec awk -v name=tt -v vdd=3.3 -v count=$count -f $::headroom << $text 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test studies-9.1 {the least margin is found with the smaller one first or last} -body {
    list [lindex [headroom "device xm5 0.6 0.05\ndevice xm7 0.2 0.05\nout 1.65 1.65"] 1] \
        [lindex [headroom "device xm7 0.2 0.05\ndevice xm5 0.6 0.05\nout 1.65 1.65"] 1]
} -result {{tt             3.30     0.600     0.050     0.150 xm7} {tt             3.30     0.600     0.050     0.150 xm7}}

test studies-9.2 {a pfet's negative voltages read as magnitudes} -body {
    lindex [headroom "device xm5 0.6 0.05\ndevice xm4 -0.3 -0.25\nout 1.65 1.65"] 1
} -result {tt             3.30     0.600     0.050     0.050 xm4}

test studies-9.3 {a garbled value fails} -body {
    lindex [headroom "device xm5 0.6 nan\ndevice xm7 0.2 0.05\nout 1.65 1.65"] 0
} -result 1

test studies-9.4 {a device missing from the print fails} -body {
    lindex [headroom "device xm5 0.6 0.05\nout 1.65 1.65"] 0
} -result 1

test studies-9.5 {an output more than 10 mV from the input fails, just past and just inside} -body {
    list [lindex [headroom "device xm5 0.6 0.05\ndevice xm7 0.2 0.05\nout 1.661 1.65"] 0] \
        [lindex [headroom "device xm5 0.6 0.05\ndevice xm7 0.2 0.05\nout 1.659 1.65"] 0]
} -result {1 0}

test studies-9.6 {a print without the output voltage fails} -body {
    lindex [headroom "device xm5 0.6 0.05\ndevice xm7 0.2 0.05"] 0
} -result 1

# deck headers of a sign-off run
set cases [file join $root tests cases]

test studies-10.1 {passives and temperature of a deck that signoff wrote} -body {
    corners "deck_corner [file join $cases nmccb_tc_header.sp]"
} -result {high -40}

test studies-10.2 {every locked corner read back from its own header} -body {
    corners {echo "$locked_corners" | while read -r name process res cap temp vdd; do
        [ -n "$name" ] || continue
        corner_header $process $res $cap $temp $vdd | deck_corner /dev/stdin; done}
} -result "typical 27\nhigh 125\nhigh -40\nlow -40\nlow 125"

foreach {number name message} {
    3 no_temp {*0 .temp lines*}
    4 two_temps {*2 .temp lines*}
    5 garbled_temp {*the last reading "{temp}"*}
    6 no_rescap {*0 rescap includes*}
    7 garbled_rescap {*passives "nominal"*}
} {
    test studies-10.$number "a header with [string map {_ { }} $name] fails" -body {
        catch {corners "deck_corner [file join $cases nmccb_tc_header_$name.sp]"} message
        set message
    } -match glob -result $message
}

test studies-10.8 {a deck that is not there fails} -body {
    catch {corners "deck_corner [file join $cases nmccb_tc_header_absent.sp]"}
} -result 1

# tables with and without the coefficient
set tabulator [file join $root studies nmccb_tc.awk]
set scratch [file join $root build tests nmccb_tc]
file mkdir $scratch

# Runs the tabulation on lines given as text and returns its exit status, stdout and stderr.
proc tabulate {text} {
    set errors [file join $::scratch tabulate.err]
    set status 0
    if {[catch {exec awk -f $::tabulator << $text 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set messages [string trim [read $channel]]
    close $channel
    list $status $output $messages
}

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc reversed {text} {
    join [lreverse [split [string trim $text] \n]] \n
}

proc row_line {output name} {
    lsearch -inline [split $output \n] "| $name |*"
}

set worst [case_text nmccb_tc_worst.txt]
set offset [case_text nmccb_tc_offset.txt]

test studies-11.1 {worst of a min row, the worst without first and the worst with last} -body {
    lassign [tabulate $worst] status output
    list $status [row_line $output gbw]
} -result {0 {| gbw | at least 0.5 | MHz | 0.42 | ss_hot cload=100p | 0.48 | ff_hot cload=100p | no |}}

test studies-11.2 {worst of a min row in the other order} -body {
    lassign [tabulate [reversed $worst]] status output
    list $status [row_line $output gbw]
} -result {0 {| gbw | at least 0.5 | MHz | 0.42 | ss_hot cload=100p | 0.48 | ff_hot cload=100p | no |}}

test studies-11.3 {worst of a max row in both orders} -body {
    list [row_line [lindex [tabulate $worst] 1] settling] [row_line [lindex [tabulate [reversed $worst]] 1] settling]
} -result [lrepeat 2 {| settling | at most 10 | us | 2.7 | ss_hot cload=100p | 9.5 | ff_hot cload=100p | yes |}]

test studies-11.4 {3 sigma of the samples, worked by hand} -body {
    # without: -2 -4 -4 -4 -5 -5 -7 -9, mean -5, squares 9 1 1 1 0 0 4 16 = 32,
    # sigma sqrt(32 / 7) = 2.1381 over n - 1, so -5 - 6.4143 = -11.414 against 1.4143
    # (over n it would be -11). With: a tenth of those negated, mean 0.5, 1.1414 against -0.14143.
    lassign [tabulate $offset] status output
    list $status [row_line $output offset_3sigma]
} -result {0 {| offset_3sigma | at least -6, at most 6 | mV | -11.414 | tt cload=100p, 3 sigma of 8 samples | 1.1414 | tt cload=100p, 3 sigma of 8 samples | yes |}}

test studies-11.5 {the samples in the other order} -body {
    row_line [lindex [tabulate [reversed $offset]] 1] offset_3sigma
} -match glob -result {| offset_3sigma | *| -11.414 | * | 1.1414 | * | yes |}

test studies-11.6 {figures of every run beside each other} -body {
    lrange [split [lindex [tabulate $worst] 1] \n] 7 8
} -result {{| tt | loop | gbw_mhz | 0.58 | 0.59 |} {| tt | step | settle_us | 1.8 | 1.9 |}}

test studies-11.7 {sign-off's own worst figure agrees} -body {
    lindex [tabulate [string map {"cload=100p -\nspec settling" "cload=100p 0.42\nspec settling"} $worst]] 0
} -result 0

test studies-11.8 {sign-off's own worst figure disagrees} -body {
    lassign [tabulate [string map {"cload=100p -\nspec settling" "cload=100p 0.43\nspec settling"} $worst]] status output messages
    list $status $messages
} -result {1 {nmccb_tc: gbw reads 0.42 without the coefficient, against 0.43 in sign-off's table}}

# missing figures are never a pass
test studies-12.1 {a figure not printed with the coefficient} -body {
    tabulate [string map {"gbw_mhz 0.42 0.50" "gbw_mhz 0.42 -"} $worst]
} -match glob -result {1 {*| gbw | at least 0.5 | MHz | 0.42 | ss_hot cload=100p | none | ss_hot cload=100p | no |*| ss_hot | loop | gbw_mhz | 0.42 | none |*} {nmccb_tc: loop/ss_hot_cload_100p printed 0 gbw_mhz with the coefficient, not 1}}

test studies-12.2 {a garbled figure without the coefficient} -body {
    lassign [tabulate [string map {"settle_us 1.8 1.9" "settle_us nan 1.9"} $worst]] status output messages
    list $status [row_line $output settling] $messages
} -result {1 {| settling | at most 10 | us | none | tt cload=100p | 9.5 | ff_hot cload=100p | yes |} {nmccb_tc: step/tt_cload_100p printed settle_us = nan without the coefficient, which is not a number}}

test studies-12.3 {a corner with no run} -body {
    set text [join [lsearch -all -inline -not [split $worst \n] {* loop ff_hot_cload_100p*}] \n]
    lassign [tabulate $text] status output messages
    list $status [row_line $output gbw] $messages
} -result {1 {| gbw | at least 0.5 | MHz | none | ff_hot cload=100p | none | ff_hot cload=100p | no |} {nmccb_tc: no run of loop at ff_hot cload=100p}}

test studies-12.4 {a missing sample leaves no statistic} -body {
    set text [join [lsearch -all -inline -not [split $offset \n] {*_sample_8*}] \n]
    lassign [tabulate $text] status output messages
    list $status [row_line $output offset_3sigma] $messages
} -result {1 {| offset_3sigma | at least -6, at most 6 | mV | none | tt cload=100p | none | tt cload=100p | no |} {nmccb_tc: no run of offset at tt cload=100p sample 8}}

test studies-12.5 {a slew rate printed for one edge of two} -body {
    tabulate [case_text nmccb_tc_slew.txt]
} -match glob -result {1 {*| slew | at least 0.2 | V/us | 0.069 | tt cload=100p | none | tt cload=100p | no (stretch) |*| tt | step | slew_vus | 0.069, 0.51 | 0.51, none |*} {nmccb_tc: step/tt_cload_100p printed 1 slew_vus with the coefficient, not 2}}

test studies-12.6 {a row that no run feeds} -body {
    lassign [tabulate "corner tt\nspec noise_1k noise vn_1k_nv - 100 nV/rtHz - 0 stretch cload=100p -"] status output messages
    list $status [row_line $output noise_1k] $messages
} -result {1 {| noise_1k | at most 100 | nV/rtHz | none | tt cload=100p | none | tt cload=100p | no (stretch) |} {nmccb_tc: no run of noise at tt cload=100p}}

# The resistor coefficient worked by hand on one hb_iref segment, res_xhigh_po_1p41 of L 20:
#   weff = 1.41 - 0.056 = 1.354, body rs (20 - 0.0592) / 1.354, head 188.2 / (1.354 + 1.41)
#   = 68.090 times sw_poly_head_res (1.125 high, 0.875 low) at each end. ngspice applies the
#   head's own tc1 = -4.3e-4 and tc2 = -1.3e-5 about 25 C but nothing to the body.
# -40 C, high (rs 2300): body 33872.85, tc1 = -2.62e-3, body factor 1 + 0.1703 + 0.0114 =
#   1.18171, so 40027.81, heads 153.202 * 0.973025 = 149.07, total 40176.9 Ohm.
# 125 C, low (rs 1700): body 25036.46, tc1 = -2.32e-3, body factor 1 - 0.232 + 0.027 = 0.795,
#   so 19903.99, heads 119.157 * 0.827 = 98.543, total 20002.5 Ohm.
# -40 C, high, unscaled: 33872.85 + 149.07 = 34021.9 Ohm.
proc segment_ohms {process passives temp scaled} {
    set deck [file join $::scratch segment.sp]
    set factor [expr {$scaled ? [corners "tc_factor $passives $temp"] : 1}]
    corners "{ corner_header $process $passives $passives $temp 3.3; scale_resistors $factor < [file join $::cases nmccb_tc_segment.sp]; } > $deck"
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {resistance = (\S+)} $log -> ohms]} {
        return "no resistance printed"
    }
    return $ohms
}

proc near {value expected} {
    expr {abs($value / $expected - 1) < 1e-5 ? "near" : "$value against $expected"}
}

test studies-13.1 {a scaled segment at -40 C with high passives, against the hand figure} -body {
    near [segment_ohms ss high -40 1] 40176.9
} -result near

test studies-13.2 {a scaled segment at 125 C with low passives, against the hand figure} -body {
    near [segment_ohms ff low 125 1] 20002.5
} -result near

test studies-13.3 {an unscaled segment keeps its body flat over temperature} -body {
    near [segment_ohms ss high -40 0] 34021.9
} -result near


# bench figures at the crossings, judged against the rows
set judging [file join $root studies nmccb_crossings.awk]
set logs [file join $root build tests nmccb_crossings]
file mkdir $logs

# A case log with some of its lines changed, written to the scratch folder.
proc bench_log {name bench changes} {
    set path [file join $::logs $name.log]
    set channel [open $path w]
    puts -nonewline $channel [string map $changes [case_text nmccb_crossings_$bench.txt]]
    close $channel
    return $path
}

# Judges the rows named on runs given as {CROSSING BENCH WHERE STATUS LOG} and returns the
# exit status, stdout and stderr.
proc judge {rows runs {crossings ff_hot_3v0}} {
    set lines [lsearch -all -inline -regexp [split [case_text nmccb_crossings_rows.txt] \n] "^spec ([join $rows |]) "]
    foreach crossing $crossings {
        lappend lines "crossing $crossing"
    }
    foreach run $runs {
        lappend lines "run [join $run]"
    }
    set errors [file join $::logs judge.err]
    set status 0
    if {[catch {exec awk -f $::judging << [join $lines \n] 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set messages [string trim [read $channel]]
    close $channel
    list $status $output $messages
}

proc supply_run {log {status 0}} {
    list [list ff_hot_3v0 supply cload=100p $status $log]
}

proc misses {output} {
    lsearch -all -inline -regexp [split $output \n] {^(miss|stretch):}
}

set supply_line {idd_ua = 1.745914e+01}
set gbw_line {gbw_mhz = 5.844770e-01}
set peaking_line {peaking_db = 1.301248e-01}
set slew_lines "slew_vus = 6.898592e-02\nslew_vus = 5.066154e-01"

test studies-14.1 {a supply current just past a max row misses} -body {
    judge supply_current [supply_run [bench_log past supply [list $supply_line {idd_ua = 30.01}]]]
} -result {1 {| Corner | Load | supply.idd_ua (uA) |
|---|---|---|
| ff_hot_3v0 | cload=100p | 30.01 |

miss:crossing_ff_hot_3v0 30.01 supply_current} {}}

test studies-14.2 {a supply current just inside a max row passes} -body {
    judge supply_current [supply_run [bench_log inside supply [list $supply_line {idd_ua = 29.99}]]]
} -result {0 {| Corner | Load | supply.idd_ua (uA) |
|---|---|---|
| ff_hot_3v0 | cload=100p | 29.99 |} {}}

test studies-14.3 {a GBW just past and just inside a min row} -body {
    set past [bench_log past loop [list $gbw_line {gbw_mhz = 0.499}]]
    set inside [bench_log inside loop [list $gbw_line {gbw_mhz = 0.501}]]
    lassign [judge gbw [list [list ff_hot_3v0 loop cload=100p 0 $past]]] status output
    set first [list $status [misses $output]]
    lassign [judge gbw [list [list ff_hot_3v0 loop cload=100p 0 $inside]]] status output
    list $first [list $status [misses $output]]
} -result {{1 {{miss:crossing_ff_hot_3v0 0.499 gbw}}} {0 {}}}

test studies-14.4 {the worst peaking over two loads, in both orders} -body {
    set light [bench_log light loop [list $peaking_line {peaking_db = 2.5}]]
    set heavier [bench_log heavier loop [list $peaking_line {peaking_db = 3.2}]]
    set runs [list [list ff_hot_3v0 loop cload=10p 0 $light] [list ff_hot_3v0 loop cload=50p 0 $heavier]]
    lassign [judge peaking_light $runs] status output
    set first [list $status [misses $output]]
    lassign [judge peaking_light [lreverse $runs]] status output
    list $first [list $status [misses $output]]
} -result [lrepeat 2 {1 {{miss:crossing_ff_hot_3v0 3.2 peaking_light}}}]

test studies-14.5 {the slower slew edge of two, in both orders, listed apart as a stretch row} -body {
    set falling [bench_log falling step [list $slew_lines "slew_vus = 0.25\nslew_vus = 0.15"]]
    set rising [bench_log rising step [list $slew_lines "slew_vus = 0.15\nslew_vus = 0.25"]]
    lassign [judge slew [list [list ff_hot_3v0 step cload=100p 0 $falling]]] status output
    set first [list $status [misses $output]]
    lassign [judge slew [list [list ff_hot_3v0 step cload=100p 0 $rising]]] status output
    list $first [list $status [misses $output]]
} -result [lrepeat 2 {0 {{stretch:crossing_ff_hot_3v0 0.15 slew}}}]

test studies-14.6 {both edges shown in the table, and a bench that does not run at a load} -body {
    set log [bench_log both step {}]
    set loop_light [bench_log loop_light loop {}]
    set loop_heavier [bench_log loop_heavier loop {}]
    lassign [judge {slew|peaking_light} [list [list ff_hot_3v0 step cload=100p 0 $log] \
        [list ff_hot_3v0 loop cload=10p 0 $loop_light] [list ff_hot_3v0 loop cload=50p 0 $loop_heavier]]] status output
    lrange [split $output \n] 0 4
} -result {{| Corner | Load | loop.peaking_db (dB) | step.slew_vus (V/us) |} |---|---|---|---| {| ff_hot_3v0 | cload=100p | - | 0.068986, 0.50662 |} {| ff_hot_3v0 | cload=10p | 0.13012 | - |} {| ff_hot_3v0 | cload=50p | 0.13012 | - |}}

test studies-14.7 {the worst of two crossings is kept to each} -body {
    set low [bench_log low supply [list $supply_line {idd_ua = 12}]]
    set high [bench_log high supply [list $supply_line {idd_ua = 31}]]
    lassign [judge supply_current [list [list sf_cold supply cload=100p 0 $low] [list ff_hot_3v0 supply cload=100p 0 $high]] {sf_cold ff_hot_3v0}] status output
    list $status [misses $output]
} -result {1 {{miss:crossing_ff_hot_3v0 31 supply_current}}}

# a figure that is not there is a miss, and a log that cannot be read fails
test studies-15.1 {a refused operating point is a miss} -body {
    judge supply_current [supply_run [bench_log refused supply [list $supply_line {no supply current printed because the operating point is refused}]]]
} -result {1 {| Corner | Load | supply.idd_ua (uA) |
|---|---|---|
| ff_hot_3v0 | cload=100p | none |

miss:crossing_ff_hot_3v0 none supply_current} {}}

test studies-15.2 {one slew edge of two not printed is a miss} -body {
    set log [bench_log one_edge step [list $slew_lines "slew_vus = 0.5\nno slew rate printed for an edge that the output ends more than 10 mV from its input"]]
    lassign [judge slew [list [list ff_hot_3v0 step cload=100p 0 $log]]] status output messages
    list $status [misses $output] $messages
} -result {0 {{stretch:crossing_ff_hot_3v0 none slew}} {}}

test studies-15.3 {a missing log fails} -body {
    lassign [judge supply_current [supply_run [file join $logs absent.log]]] status output messages
    list $status [misses $output] $messages
} -match glob -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p: no log */absent.log}}

test studies-15.4 {an empty log fails} -body {
    lassign [judge supply_current [supply_run [bench_log empty supply [list [case_text nmccb_crossings_supply.txt] {}]]]] status output messages
    list $status [misses $output] $messages
} -match glob -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p: empty log */empty.log}}

test studies-15.5 {a garbled figure fails} -body {
    lassign [judge supply_current [supply_run [bench_log garbled supply [list $supply_line {idd_ua = nan}]]]] status output messages
    list $status [misses $output] $messages
} -match glob -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p printed "idd_ua = nan" in */garbled.log}}

test studies-15.6 {a log cut off before its figure fails} -body {
    lassign [judge supply_current [supply_run [bench_log cut supply [list $supply_line {}]]]] status output messages
    list $status [misses $output] $messages
} -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p printed no idd_ua and no line that says why}}

test studies-15.7 {a failed run fails, and its figure is not read} -body {
    lassign [judge supply_current [supply_run [bench_log failed supply {}] 1]] status output messages
    list $status [misses $output] $messages
} -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p: ngspice exit status 1}}

test studies-15.8 {a figure printed twice fails} -body {
    lassign [judge supply_current [supply_run [bench_log twice supply [list $supply_line "$supply_line\n$supply_line"]]]] status output messages
    list $status [misses $output] $messages
} -result {1 {{miss:crossing_ff_hot_3v0 none supply_current}} {nmccb_crossings: supply at ff_hot_3v0 cload=100p printed 2 idd_ua, not 1}}

test studies-15.9 {a load with no run fails} -body {
    lassign [judge peaking_light [list [list ff_hot_3v0 loop cload=10p 0 [bench_log one_load loop {}]]]] status output messages
    list $status [misses $output] $messages
} -result {1 {{miss:crossing_ff_hot_3v0 none peaking_light}} {nmccb_crossings: no run of loop at ff_hot_3v0 cload=50p}}

test studies-15.10 {a crossing with no run fails} -body {
    lassign [judge supply_current [supply_run [bench_log listed supply {}]] {ff_hot_3v0 fs_hot}] status output messages
    list $status [misses $output] $messages
} -result {1 {{miss:crossing_fs_hot none supply_current}} {nmccb_crossings: no run of supply at fs_hot cload=100p}}

test studies-15.11 {no rows fail} -body {
    lindex [judge nothing [supply_run [bench_log no_rows supply {}]]] 0
} -result 1

# runs that the rows ask for
proc plan {text} {
    exec awk -v plan=1 -f $::judging << $text
}

test studies-16.1 {every combination of two parameters, each once} -body {
    plan "spec powerup powerup settle_us - 150 us - 0 binding cload=100p;ramp_us=10,1000 -\nspec other powerup settle_us - 150 us - 0 binding cload=100p;ramp_us=10 -"
} -result "powerup cload=100p;ramp_us=10\npowerup cload=100p;ramp_us=1000"

test studies-16.2 {a row without parameters runs once} -body {
    plan "spec supply_current supply idd_ua - 30 uA - 0 binding - -"
} -result {supply -}


# common-gate width sweep, read and judged
set sweeper [file join $root studies nmccb_cg_sweep.awk]
set sweep [case_text nmccb_cg_sweep.txt]

# Runs the sweep's tables on lines given as text and returns its exit status, stdout and stderr.
proc sweep {text} {
    set errors [file join $::scratch sweep.err]
    set status 0
    if {[catch {exec awk -f $::sweeper << $text 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set messages [string trim [read $channel]]
    close $channel
    list $status $output $messages
}

# the case with one figure of one run replaced, the run named by factor, bench and load
proc sweep_case {factor bench load old new} {
    set blocks [run_blocks $::sweep]
    set index [lsearch [lindex $blocks 1] "run $factor * $bench tt_cload_$load *"]
    if {$index < 0} {
        error "no run $factor $bench $load in the case"
    }
    set block [lindex $blocks 1 $index]
    if {[string first "log $old" $block] < 0} {
        error "no \"$old\" in run $factor $bench $load"
    }
    lset blocks 1 $index [string map [list "log $old" "log $new"] $block]
    join [concat [list [lindex $blocks 0]] [lindex $blocks 1]] \n
}

# the text before the first run, and each run with its log
proc run_blocks {text} {
    set head {}
    set blocks {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match {run *} $line]} {
            lappend blocks $line
        } elseif {[llength $blocks] == 0} {
            lappend head $line
        } else {
            lset blocks end "[lindex $blocks end]\n$line"
        }
    }
    list [join $head \n] $blocks
}

proc runs_reversed {text} {
    lassign [run_blocks $text] head blocks
    join [concat [list $head] [lreverse $blocks]] \n
}

proc factor_line {output factor} {
    lsearch -inline [split $output \n] "| $factor | *"
}

proc failing {output factor} {
    string trim [lindex [split [factor_line $output $factor] |] end-1]
}

test studies-17.1 {the table of a sweep in which nothing fails} -body {
    lassign [sweep $sweep] status output messages
    list $status [lindex [split $output \n] 2] [factor_line $output 1] [factor_line $output tt] $messages
} -result {0 {| Factor | W (um) | gmCG at 100p (uS) | Phase margin at 100p (deg) | Worst peaking (dB) | Worst overshoot (%) | Worst settling (us) | Rows that fail |} {| 1 | 20 | 50.8 | 72.6 | 0.13 (100p) | 17.8 (100p) | 2.47 (100p) | - |} {| tt | none down to 0.25 | none down to 0.25 |} {}}

# a figure just past and just inside each limit, at factor 0.5
foreach {number row bench load old past inside} {
    1 phase_margin loop 100p {pm_deg = 6.84e+01} 54.99 55.01
    2 peaking loop 100p {peaking_db = 4.1e-01} 3.01 2.99
    3 peaking_light loop 1p {peaking_db = 2.1e-01} 3.01 2.99
    4 peaking_light loop 50p {peaking_db = 3.3e-01} 3.01 2.99
    5 overshoot step 100p {overshoot_pct = 1.92e+01} 25.01 24.99
    6 overshoot_light step 1p {overshoot_pct = 4.12e+00} 25.01 24.99
    7 overshoot_light step 50p {overshoot_pct = 5.04e+00} 25.01 24.99
    8 settling step 100p {settle_us = 3.05e+00} 10.01 9.99
    9 settling_light step 1p {settle_us = 1.52e+00} 10.01 9.99
    10 settling_light step 50p {settle_us = 1.61e+00} 10.01 9.99
} {
    set name [lindex $old 0]
    test studies-15.$number "$row just past and just inside its limit, $load" -body {
        set results {}
        foreach figure [list $past $inside] {
            lassign [sweep [sweep_case 0.5 $bench $load $old "$name = $figure"]] status output
            lappend results $status [failing $output 0.5]
        }
        set results
    } -result [list 0 $row 0 -]
}

test studies-19.1 {worst of the loads, the worst first and last} -body {
    set text [string map {"peaking_db = 2.1e-01" "peaking_db = 2.5" "settle_us = 1.61e+00" "settle_us = 9.6" "settle_us = 1.52e+00" "settle_us = 9.5"} $::sweep]
    list [factor_line [lindex [sweep $text] 1] 0.5] [factor_line [lindex [sweep [runs_reversed $text]] 1] 0.5]
} -result [lrepeat 2 {| 0.5 | 10 | 46.6 | 68.4 | 2.5 (1p) | 19.2 (100p) | 9.6 (50p) | - |}]

test studies-19.2 {worst of the loads, the other way round} -body {
    set text [string map {"peaking_db = 2.1e-01" "peaking_db = 1.5" "peaking_db = 3.3e-01" "peaking_db = 1.6" "overshoot_pct = 4.12e+00" "overshoot_pct = 20.5" "overshoot_pct = 5.04e+00" "overshoot_pct = 20.4"} $::sweep]
    list [factor_line [lindex [sweep $text] 1] 0.5] [factor_line [lindex [sweep [runs_reversed $text]] 1] 0.5]
} -result [lrepeat 2 {| 0.5 | 10 | 46.6 | 68.4 | 1.6 (50p) | 20.5 (1p) | 3.05 (100p) | - |}]

test studies-19.3 {the largest failing factor, in both orders of the runs} -body {
    set text [string map {"settle_us = 3.05e+00" "settle_us = 12" "settle_us = 4.44e+00" "settle_us = 14"} $::sweep]
    set text [string map {"pm_deg = 6.17e+01" "pm_deg = 50"} $text]
    list [factor_line [lindex [sweep $text] 1] tt] [factor_line [lindex [sweep [runs_reversed $text]] 1] tt]
} -result [lrepeat 2 {| tt | 0.25 | 0.5 |}]

test studies-19.4 {a factor that passes below the largest failing one is named} -body {
    set text [string map {"settle_us = 2.47e+00" "settle_us = 12" "settle_us = 4.44e+00" "settle_us = 14"} $::sweep]
    factor_line [lindex [sweep $text] 1] tt
} -result {| tt | none down to 0.25 | 1, passing again at 0.5 |}

# lines a bench prints in place of a figure
test studies-20.1 {no phase margin printed fails phase_margin} -body {
    lassign [sweep [sweep_case 0.25 loop 100p {pm_deg = 6.17e+01} {no phase margin printed because the loop gain crosses 0 dB more than once}]] status output
    list $status [factor_line $output 0.25] [factor_line $output tt]
} -result {0 {| 0.25 | 5 | 39.9 | none | 0.92 (100p) | 21.3 (100p) | 4.44 (100p) | phase_margin |} {| tt | 0.25 | none down to 0.25 |}}

test studies-20.2 {no crossing printed fails phase_margin} -body {
    set text [sweep_case 0.25 loop 100p {pm_deg = 6.17e+01} {no crossing printed because the loop gain stays above 0 dB to the end of the sweep}]
    set text [string map {"log gbw_mhz = 5.84e-01\nlog no crossing" "log no crossing"} $text]
    lassign [sweep $text] status output
    list $status [failing $output 0.25]
} -result {0 phase_margin}

test studies-20.3 {a refused operating point fails every row of the loop bench} -body {
    set text [sweep_case 0.25 loop 50p {gain_db = 1.21e+02} {no loop figure printed because the operating point is refused}]
    set text [string map {"operating point is refused\nlog gbw_mhz = 5.84e-01\nlog pm_deg = 6.66e+01\nlog peaking_db = 5.7e-01" "operating point is refused"} $text]
    lassign [sweep $text] status output messages
    list $status [factor_line $output 0.25] $messages
} -result {0 {| 0.25 | 5 | 39.9 | 61.7 | none (50p) | 21.3 (100p) | 4.44 (100p) | peaking_light |} {}}

test studies-20.4 {no settling time printed fails settling_light} -body {
    lassign [sweep [sweep_case 0.25 step 50p {settle_us = 1.84e+00} {no settling time printed because the output ends the 10 mV step outside its band}]] status output
    list $status [factor_line $output 0.25]
} -result {0 {| 0.25 | 5 | 39.9 | 61.7 | 0.92 (100p) | 21.3 (100p) | none (50p) | settling_light |}}

test studies-20.5 {no step figures printed fails overshoot and settling} -body {
    set text [sweep_case 0.25 step 100p {overshoot_pct = 2.13e+01} {no step figures printed because the DC step of the output is not within half of the 10 mV input step}]
    set text [string map {"input step\nlog settle_us = 4.44e+00\nlog slew_vus = 4.4e-01\nlog slew_vus = 6.3e-01" "input step"} $text]
    lassign [sweep $text] status output
    list $status [failing $output 0.25]
} -result {0 {overshoot, settling}}

test studies-20.6 {a slew rate not printed fails none of the judged rows} -body {
    lassign [sweep [sweep_case 0.25 step 100p {slew_vus = 4.4e-01} {no slew rate printed for an edge that the output ends more than 10 mV from its input}]] status output messages
    list $status [failing $output 0.25] $messages
} -result {0 - {}}

# runs that cannot be read
foreach {number title factor bench load old new message} {
    1 {a crashed run} 0.5 step 100p {Circuit: * run at tt, 3.3 v, 27 c} {Circuit: * run at tt, 3.3 v, 27 c} {*step/tt_cload_100p at factor 0.5 ended with ngspice exit status 139*}
    2 {a figure missing with no line that says why} 0.5 step 100p {settle_us = 3.05e+00} {} {*step/tt_cload_100p at factor 0.5 printed no settle_us and no line that says why*}
    3 {a garbled figure} 0.5 loop 100p {pm_deg = 6.84e+01} {pm_deg = nan} {*printed pm_deg = nan, which is not a number*}
    4 {a figure printed twice} 0.5 loop 1p {peaking_db = 2.1e-01} "peaking_db = 2.1e-01\nlog peaking_db = 2.2e-01" {*printed peaking_db 2 times*}
    5 {a line the sweep cannot read} 0.5 loop 1p {gain_db = 1.21e+02} {no margin printed because of something new} {*printed a line this sweep cannot read: no margin printed*}
    6 {an ngspice error} 0.5 loop 100p {gain_db = 1.21e+02} {Error: no such vector gm_cg} {*loop/tt_cload_100p at factor 0.5 stopped: Error: no such vector*}
    7 {a figure printed beside the line that says none} 0.5 loop 100p {gain_db = 1.21e+02} {no phase margin printed because the loop gain crosses 0 dB more than once} {*printed pm_deg and also that it printed none*}
    8 {no gm} 0.5 loop 100p {gm_cg = 4.66e-05} {} {*printed no gm_cg and no line that says why*}
    9 {a timestep too small} 0.5 step 50p {overshoot_pct = 5.04e+00} {doAnalyses: TRAN:  Timestep too small; time = 4.1e-05} {*stopped: doAnalyses: TRAN:  Timestep too small*}
} {
    test studies-18.$number "$title fails" -body {
        set text [sweep_case $factor $bench $load $old $new]
        if {$number == 1} {
            set text [string map {"run 0.5 10 step tt_cload_100p 0" "run 0.5 10 step tt_cload_100p 139"} $text]
        }
        lassign [sweep $text] status output messages
        list $status $messages
    } -match glob -result [list 1 $message]
}

test studies-21.10 {a run that is not there fails} -body {
    lassign [run_blocks $sweep] head blocks
    set blocks [lsearch -all -inline -not $blocks "run 0.5 10 step tt_cload_50p *"]
    lassign [sweep [join [concat [list $head] $blocks] \n]] status output messages
    list $status [failing $output 0.5] $messages
} -result {1 {overshoot_light (error), settling_light (error)} {nmccb_cg_sweep: no step run at tt, 50p, factor 0.5}}

test studies-21.11 {a run with no log fails} -body {
    set text [regsub {(run 0.5 10 loop tt_cload_1p 0)\n(log [^\n]*\n)+} $sweep "\\1\n"]
    lassign [sweep $text] status output messages
    list $status [string match {*loop/tt_cload_1p at factor 0.5 has no log*} $messages]
} -result {1 1}

test studies-21.12 {a row missing from the specification fails} -body {
    lassign [sweep [regsub {spec settling_light [^\n]*\n} $sweep {}]] status output messages
    list $status $messages
} -result {1 {nmccb_cg_sweep: no row settling_light in the specification}}

test studies-21.13 {an empty input fails} -body {
    lindex [sweep ""] 0
} -result 1

test studies-21.14 {a garbled line fails} -body {
    lassign [sweep "$sweep\nfigures follow"] status output messages
    list $status $messages
} -result {1 {nmccb_cg_sweep: cannot read the line: figures follow}}

# the width of one device scaled
proc scaled {factor {instance XM8} {file nmccb_cg_cells.spice}} {
    corners "scale_width hb_nmccb_core $instance $factor < [file join $::cases $file]"
}

test studies-22.1 {only the core's XM8 is scaled, its length and fingers kept} -body {
    set lines [split [scaled 0.05] \n]
    list [lsearch -inline $lines {XM8 V2 *}] [lsearch -inline $lines {XM8 KICK *}] [llength $lines]
} -result {{XM8 V2 VCG X VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 nf=1 m=2 mult=2} {XM8 KICK SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 nf=1 m=1 mult=1} 11}

test studies-22.2 {a width in microns keeps its suffix} -body {
    corners {printf '.subckt hb_nmccb_core a b\nXM8 a b a a sky130_fd_pr__nfet_g5v0d10v5 L=0.5u W=20u m=2\n.ends\n' | scale_width hb_nmccb_core XM8 0.35}
} -result ".subckt hb_nmccb_core a b\nXM8 a b a a sky130_fd_pr__nfet_g5v0d10v5 L=0.5u W=7u m=2\n.ends"

foreach {number title instance file message} {
    3 {an instance that is not there} XM19 nmccb_cg_cells.spice {*XM19 stands 0 times in hb_nmccb_core*}
    4 {an instance that stands twice} XM8 nmccb_cg_cells_twice.spice {*XM8 stands 2 times in hb_nmccb_core*}
    5 {a garbled width} XM8 nmccb_cg_cells_garbled.spice {*cannot read the width in: XM8 V2*}
    6 {no width} XM8 nmccb_cg_cells_no_width.spice {*0 widths in: XM8 V2*}
} {
    test studies-19.$number "$title fails" -body {
        list [catch {scaled 0.5 $instance $file} message] $message
    } -match glob -result [list 1 $message]
}

test studies-22.7 {a garbled factor fails} -body {
    list [catch {scaled half} message] $message
} -match glob -result {1 {*factor 'half' is not a number*}}

# gmCG as the sweep prints it, both fingers, against the slope of the drain current over
# 2 mV of gate voltage, at the tt op of the loop bench
test studies-22.8 {gm of the m=2 device against its slope} -body {
    set deck [file join $::scratch gm.sp]
    corners "{ corner_header tt typical typical 27 3.3; cat [file join $::cases nmccb_cg_gm.sp]; } > $deck"
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {gm_cg = (\S+)} $log -> gm] || ![regexp {slope = (\S+)} $log -> slope]} {
        return "no gm or slope printed"
    }
    expr {abs($gm / $slope - 1) < 0.01 ? "near" : "$gm against $slope"}
} -result near

# the node farthest outside the rails over a power-up
set rails [file join $root studies nmccb_rails.awk]
set raws [file join $root build tests nmccb_rails]
file delete -force $raws
file mkdir $raws

# Writes an ASCII raw file as ngspice's write command does, one list of values for each point.
proc transient {name variables args} {
    set lines [list "Title: * $name" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [expr {[llength $variables] / 2}]" "No. Points: [llength $args]" Variables:]
    set index 0
    foreach {variable type} $variables {
        lappend lines "\t$index\t$variable\t$type"
        incr index
    }
    lappend lines Values:
    set point 0
    foreach values $args {
        set first 1
        foreach value $values {
            lappend lines [expr {$first ? " $point\t$value" : "\t$value"}]
            set first 0
        }
        incr point
    }
    set path [file join $::raws $name.raw]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc rails {path} {
    set status 0
    if {[catch {exec awk -f $::rails $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

set powerup {time time v(vdd) voltage v(yc) voltage v(yd) voltage i(vsupply) current}

test studies-23.1 {a node 0.4 V below VSS is named with its voltage and time} -body {
    rails [transient below $powerup {0 0 0 0 0} {1e-6 3.3 -0.4 1.0 -1e-5} {2e-6 3.3 0.5 1.0 -2e-5}]
} -result {0 {v(yc) -0.4 0.4 1e-06}}

# 2.0 V is 0.4 V above a 1.6 V supply, and 3.2 V is inside a 3.3 V one.
test studies-23.2 {the upper rail is each point's own v(vdd)} -body {
    rails [transient ramp $powerup {1e-6 1.6 0.5 2.0 0} {2e-6 3.3 0.5 3.2 0}]
} -result {0 {v(yd) 2 0.4 1e-06}}

test studies-23.3 {of two nodes outside, the farther is named, in both orders of node and time} -body {
    list [rails [transient order_first $powerup {1e-6 3.3 -0.2 3.4 0} {2e-6 3.3 -267 3.3 0}]] \
        [rails [transient order_second $powerup {1e-6 3.3 -267 3.3 0} {2e-6 3.3 -0.2 3.9 0}]]
} -result {{0 {v(yc) -267 267 2e-06}} {0 {v(yc) -267 267 1e-06}}}

test studies-23.4 {above VDD beats below VSS when it is farther, and currents are not nodes} -body {
    rails [transient currents $powerup {1e-6 3.0 -0.3 3.5 -50}]
} -result {0 {v(yd) 3.5 0.5 1e-06}}

test studies-23.5 {a power-up inside the rails prints how close its nearest node comes, as a negative distance} -body {
    rails [transient inside $powerup {1e-6 3.3 0.1 3.0 0} {2e-6 3.3 0.2 3.25 0}]
} -result {0 {v(yd) 3.25 -0.05 2e-06}}

test studies-23.6 {a raw file that does not start with time fails} -body {
    rails [transient sweep {v-sweep voltage v(vdd) voltage v(yc) voltage} {3.0 3.0 1.0}]
} -match glob -result {1 {nmccb_rails: *sweep.raw: does not start with time, so it is no transient}}

test studies-23.7 {a raw file without v(vdd) fails} -body {
    rails [transient no_supply {time time v(yc) voltage} {1e-6 1.0}]
} -match glob -result {1 {nmccb_rails: *no_supply.raw: has no v(vdd), so the rails are not known}}

test studies-23.8 {a garbled value fails} -body {
    rails [transient garbled $powerup {1e-6 3.3 1x 1.0 0}]
} -match glob -result {1 {nmccb_rails: *garbled.raw: "1x" is not a number}}

test studies-23.9 {a file cut short in its values fails} -body {
    set path [transient short $powerup {1e-6 3.3 1.0 1.0 0} {2e-6 3.3 1.0 1.0 0}]
    set channel [open $path]
    set lines [lrange [split [string trimright [read $channel] \n] \n] 0 end-2]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    rails $path
} -match glob -result {1 {nmccb_rails: *short.raw: holds 8 values, not 5 variables at 2 points}}

test studies-23.10 {complex data and an empty file fail} -body {
    set complex [transient complex $powerup {1e-6 3.3 1.0 1.0 0}]
    set channel [open $complex]
    set text [string map {"Flags: real" "Flags: complex"} [read $channel]]
    close $channel
    set channel [open $complex w]
    puts -nonewline $channel $text
    close $channel
    set empty [file join $raws empty.raw]
    close [open $empty w]
    list [rails $complex] [lindex [rails $empty] 0]
} -match glob -result {{1 {nmccb_rails: *complex.raw: holds complex data, not a transient}} 1}

cleanupTests
