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

cleanupTests
