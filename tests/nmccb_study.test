package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set studies [file join $root studies]
set scratch [file join $root build tests nmccb]
file mkdir $scratch

# Runs an awk script and returns its exit status and output.
proc run_awk {script arguments {input ""}} {
    set status 0
    if {[catch {exec awk {*}$arguments -f [file join $::studies $script] << $input 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc measure {mode text args} {
    set path [file join $::scratch measure.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status 0
    if {[catch {exec awk -v mode=$mode {*}$args -f [file join $::studies nmccb_measure.awk] $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# step samples: time and v(out), one pair a line
proc step_file {samples} {
    set text " time            v(out)          \n"
    foreach {time out} $samples { append text " $time $out \n" }
    return $text
}

set settled {0 0 1e-6 0 2e-6 0.0095 3e-6 0.01005 16e-6 0.01}

test nmccb-1.1 {a step inside the band from two microseconds after the edge} -body {
    measure step [step_file $settled]
} -result {0 {0.5 2 0.0095}}

test nmccb-1.2 {an end just past the 1 % band is not settled} -body {
    measure step [step_file {0 0 1e-6 0 2e-6 0.0095 16e-6 0.010101}]
} -result {0 {1.01 none 0.0095}}

test nmccb-1.3 {an end just inside the band is settled} -body {
    measure step [step_file {0 0 1e-6 0 2e-6 0.0095 3e-6 0.01 16e-6 0.010099}]
} -result {0 {0.99 2 0.0095}}

test nmccb-1.4 {a run that stopped early is not settled} -body {
    measure step [step_file {0 0 1e-6 0 2e-6 0.01 12e-6 0.01}]
} -result {0 {0 none 0.01}}

test nmccb-1.5 {overshoot of a 12.5 mV peak} -body {
    measure step [step_file {0 0 1e-6 0 2e-6 0.0125 3e-6 0.01 16e-6 0.01}]
} -result {0 {25 2 0.0125}}

test nmccb-1.12 {a step already inside the band at the edge} -body {
    measure step [step_file {0 0.01 1e-6 0.01 16e-6 0.01}]
} -result {0 {0 0 0}}

test nmccb-1.13 {the steepest slope, rising or falling, in both orders} -body {
    list [lindex [lindex [measure step [step_file {0 0 1e-6 0 2e-6 0.02 3e-6 -0.01 4e-6 0.01 16e-6 0.01}]] 1] 2] \
        [lindex [lindex [measure step [step_file {0 0 1e-6 0 2e-6 0.03 3e-6 0.01 16e-6 0.01}]] 1] 2]
} -result {0.03 0.03}

test nmccb-1.6 {a garbled sample fails} -body {
    lindex [measure step [step_file {0 0 1e-6 nan 16e-6 0.01}]] 0
} -result 1

test nmccb-1.7 {a file without the vector names fails} -body {
    measure step " 0 0 \n 16e-6 0.01 \n"
} -match glob -result {1 {*first line is not 'time v(out)'*}}

test nmccb-1.8 {a missing file fails} -body {
    set status 0
    if {[catch {exec awk -v mode=step -f [file join $studies nmccb_measure.awk] [file join $scratch absent.txt] 2>@1}]} {
        set status 1
    }
    set status
} -result 1

test nmccb-1.9 {names and no samples fail} -body {
    lindex [measure step [step_file {}]] 0
} -result 1

test nmccb-1.10 {time that runs backwards fails} -body {
    lindex [measure step [step_file {0 0 2e-6 0.01 1e-6 0.01 16e-6 0.01}]] 0
} -result 1

test nmccb-1.11 {a sample line with a third field fails} -body {
    lindex [measure step " time v(out) \n 0 0 0 \n"] 0
} -result 1

# loop gain: frequency, gain in dB, phase in degrees
proc loop_file {samples} {
    set text " frequency       gdb             ph              \n"
    foreach {frequency gain phase} $samples { append text " $frequency $gain $phase \n" }
    return $text
}

test nmccb-2.1 {one crossing, interpolated on a log scale} -body {
    # halfway from 10 Hz to 100 Hz in log frequency, phase -120, so 60 degrees
    measure loop [loop_file {1 40 -90 10 20 -100 100 -20 -140}]
} -result {0 {3.162e-05 60 1 40 -40}}

test nmccb-2.2 {two crossings give no margin} -body {
    measure loop [loop_file {1 40 -90 10 -1 -100 100 1 -140 1000 -20 -170}]
} -result {0 {none none 3 40 none}}

test nmccb-2.3 {a gain that never crosses gives no margin} -body {
    measure loop [loop_file {1 40 -90 10 20 -100}]
} -result {0 {none none 0 40 none}}

test nmccb-2.4 {a garbled phase fails} -body {
    lindex [measure loop [loop_file {1 40 -90 10 20 x}]] 0
} -result 1

test nmccb-2.5 {step names on a loop file fail} -body {
    lindex [measure loop [step_file $settled]] 0
} -result 1

test nmccb-2.6 {a zero frequency fails} -body {
    lindex [measure loop [loop_file {0 40 -90 10 20 -100}]] 0
} -result 1

# closed-loop gain of the follower
proc closed_file {samples} {
    set text " frequency       cl              \n"
    foreach {frequency gain} $samples { append text " $frequency $gain \n" }
    return $text
}

test nmccb-3.1 {peaking over the first gain and the -3 dB frequency} -body {
    measure closed [closed_file {1e3 -0.5 1e5 3 1e6 -3.5 1e7 -20}]
} -result {0 {3.5 1}}

test nmccb-3.2 {a gain that never falls 3 dB has no corner} -body {
    measure closed [closed_file {1e3 0 1e5 1 1e6 -2}]
} -result {0 {1 none}}

test nmccb-3.3 {a garbled gain fails} -body {
    lindex [measure closed [closed_file {1e3 0 1e5 inf}]] 0
} -result 1

# .pz logs
proc pole_log {poles} {
    set text "Circuit: * ideal\n\nNo. of Data Rows : 1\n"
    set k 0
    foreach {re im} $poles { append text "pole([incr k]) = $re,$im\n" }
    append text "zero(1) = -1.5e+07,0.000000e+00\n"
    return $text
}

test nmccb-4.1 {least damping with the light pair last} -body {
    # -1e6 +/- j1e7 has a damping ratio of 0.0995
    measure poles [pole_log {-1e7 5e6 -1e7 -5e6 -4e6 0 -1e6 1e7 -1e6 -1e7}]
} -result {0 {stable 5 0.0995 -0.1592 1.592}}

test nmccb-4.2 {least damping with the light pair first} -body {
    measure poles [pole_log {-1e6 1e7 -1e6 -1e7 -4e6 0 -1e7 5e6 -1e7 -5e6}]
} -result {0 {stable 5 0.0995 -0.1592 1.592}}

test nmccb-4.3 {a pole in the right half plane} -body {
    lindex [lindex [measure poles [pole_log {1e5 1e7 1e5 -1e7 -4e6 0 -1e7 0 -2e7 0}]] 1] 0
} -result unstable

test nmccb-4.4 {four of five poles fail} -body {
    lindex [measure poles [pole_log {-1e7 5e6 -1e7 -5e6 -4e6 0 -1e6 0}]] 0
} -result 1

test nmccb-4.5 {an iteration limit fails} -body {
    lindex [measure poles "[pole_log {-1e7 0 -2e7 0 -3e7 0 -4e7 0 -5e7 0}]Pole-zero iteration limit reached\n"] 0
} -result 1

test nmccb-4.6 {a garbled pole fails} -body {
    lindex [measure poles [pole_log {-1e7 0 -2e7 0 -3e7 0 -4e7 0 -5e7 nan}]] 0
} -result 1

test nmccb-4.7 {every pole real} -body {
    measure poles [pole_log {-1e7 0 -2e7 0 -3e7 0 -4e7 0 -5e7 0}]
} -result {0 {stable 5 none none none}}

# summary of result lines
set base {id 1 variant pushpull gm1 15.5 gmbu 46.5 gm2 22.5 gmcg 45 gm3 315 c1 2.4 c2 0.37 cx 0.06
    cy 0.82 clpar 0.08 cc1 3.3 cc2 2.8 ib 3.3 i2 2.2 i3 11 mim_nom 7.5 units 30 idd_ff 24.59 idd_coef 30.6 offset 1.0
    gbw 0.8 pm 70 crossings 1 gain 120 slope -20}
foreach load {1p 10p 25p 50p 100p} {
    lappend base overshoot_$load 5 settle_$load 2 slew_$load 0.02 peaking_$load 0.5 f3db_$load 0.8
}

proc result_line {args} {
    set fields [dict merge $::base $args]
    set line result
    dict for {name value} $fields { append line " $name=$value" }
    return $line
}

proc plan_field {output name} {
    regexp " $name=(\\S+)" $output -> value
    return $value
}

proc summary {lines args} {
    run_awk nmccb_summary.awk $args [join $lines \n]
}

proc passed {lines args} {
    lassign [summary $lines {*}$args] status output
    if {$status != 0} { return [list $status $output] }
    regexp {(\d+) pass every row, (\d+) of them} $output -> all budget
    return [list $all $budget]
}

test nmccb-5.1 {a point that meets every row} -body {
    passed [list [result_line]]
} -result {1 1}

test nmccb-5.2 {a point at every limit passes} -body {
    passed [list [result_line settle_10p 10 overshoot_50p 25 peaking_1p 3 pm 55 gbw 0.5 gain 90 offset 1.2]]
} -result {1 1}

foreach {case change} {
    3 {settle_25p 10.01}
    4 {overshoot_50p 25.01}
    5 {peaking_1p 3.01}
    6 {pm 54.99}
    7 {gbw 0.499}
    8 {gain 89.99}
    9 {settle_1p none}
    10 {crossings 2 gbw none pm none slope none}
    36 {slew_100p 0.1037}
    37 {ib 0.0659}
    38 {i2 0.0559}
} {
    test nmccb-5.$case "just past a row: $change" -body {
        passed [list [result_line {*}$change]]
    } -result {0 0}
}

test nmccb-5.39 {a step that draws just under each bias passes} -body {
    # 0.1035 V/us into 106.18 pF is 0.999 of 11 uA; 0.02 V/us into 3.3 pF is 0.999 of 0.0661 uA
    list [passed [list [result_line slew_100p 0.1035]]] [passed [list [result_line ib 0.0661]]] \
        [passed [list [result_line i2 0.0561]]]
} -result {{1 1} {1 1} {1 1}}

test nmccb-5.41 {a lower drive limit, just past and just inside} -body {
    # 0.05 V/us into 106.18 pF is 0.483 of 11 uA
    list [passed [list [result_line slew_100p 0.05]] -v drive_limit=0.48] \
        [passed [list [result_line slew_100p 0.05]] -v drive_limit=0.49]
} -result {{0 0} {1 1}}

test nmccb-5.42 {a garbled drive limit fails} -body {
    lindex [summary [list [result_line]] -v drive_limit=half] 0
} -result 1

test nmccb-5.40 {the worst drive over the loads, in both orders} -body {
    # 0.05 V/us at 1 pF draws 0.05 * 3.3 / 3.3 = 0.05 of the buffer, at 100 pF 0.05 * 106.18 / 11 = 0.483 of stage 3
    lmap change {{slew_1p 0.05 slew_100p 0.02} {slew_1p 0.02 slew_100p 0.05}} {
        regexp -line {^\| 1 \|.*$} [lindex [summary [list [result_line {*}$change]]] 1] row
        lindex [split $row |] 21
    }
} -result {{ 0.193 } { 0.483 }}

test nmccb-5.11 {a buffer just past its share passes the rows but not the budget} -body {
    passed [list [result_line offset 1.201]]
} -result {1 0}

test nmccb-5.12 {least current, less current last} -body {
    lindex [split [lindex [summary [list [result_line id 1 idd_ff 21] [result_line id 2 idd_ff 20]]] 1] \n] end-2
} -match glob -result {Least current: point 2,*}

test nmccb-5.13 {least current, less current first} -body {
    lindex [split [lindex [summary [list [result_line id 2 idd_ff 20] [result_line id 1 idd_ff 21]]] 1] \n] end-2
} -match glob -result {Least current: point 2,*}

test nmccb-5.14 {equal current, more margin wins in both orders} -body {
    list [lindex [split [lindex [summary [list [result_line id 1 pm 60] [result_line id 2 pm 70]]] 1] \n] end-2] \
        [lindex [split [lindex [summary [list [result_line id 2 pm 70] [result_line id 1 pm 60]]] 1] \n] end-2]
} -match glob -result {{Least current: point 2,*} {Least current: point 2,*}}

test nmccb-5.15 {the budget pick skips a cheaper point over its share, in both orders} -body {
    set cheap [result_line id 1 idd_ff 20 offset 2]
    set dear [result_line id 2 idd_ff 22 offset 1]
    list [lindex [split [lindex [summary [list $cheap $dear]] 1] \n] end-1] \
        [lindex [split [lindex [summary [list $dear $cheap]] 1] \n] end-1]
} -match glob -result {{*in budget: point 2,*} {*in budget: point 2,*}}

test nmccb-5.16 {the worst overshoot over the loads, in both orders} -body {
    list [regexp {overshoot 20 %} [lindex [summary [list [result_line overshoot_1p 20 overshoot_100p 3]]] 1]] \
        [regexp {overshoot 20 %} [lindex [summary [list [result_line overshoot_1p 3 overshoot_100p 20]]] 1]]
} -result {1 1}

test nmccb-5.17 {the table lists the least current first} -body {
    set lines [split [lindex [summary [list [result_line id 7 idd_ff 25] [result_line id 3 idd_ff 23] [result_line id 5 idd_ff 24]]] 1] \n]
    lmap row [lrange $lines 5 7] { lindex [split $row |] 1 }
} -result {{ 3 } { 5 } { 7 }}

foreach {case description lines pattern} [list \
    20 {a garbled figure} [list [result_line pm abc]] {*garbled*} \
    21 {a run without figures} [list [result_line settle_50p error]] {*no step figures*} \
    22 {a missing field} [list [string map {" gain=120" ""} [result_line]]] {*has no gain*} \
    23 {a missing load} [list [regsub { overshoot_25p=\S+} [result_line] {}]] {*no step at 25p*} \
    24 {a point twice} [list [result_line] [result_line]] {*appears twice*} \
    25 {a line that is not a result} [list "plan id=1"] {*not a result line*} \
    26 {a margin beside several crossings} [list [result_line crossings 2]] {*several crossings*} \
    27 {a field without a value} [list "[result_line] lonely"] {*not NAME=VALUE*} \
] {
    test nmccb-5.$case "$description fails" -body {
        summary $lines
    } -match glob -result [list 1 $pattern]
}

test nmccb-5.28 {no result lines fail} -body {
    lindex [summary {}] 0
} -result 1

test nmccb-5.29 {fewer results than points fail} -body {
    summary [list [result_line]] -v expected=2
} -match glob -result {1 {*1 results for 2 points*}}

test nmccb-5.30 {bases kept: the cheapest and the cheapest in budget, least current first} -body {
    set path [file join $scratch kept.txt]
    summary [list [result_line id 1 idd_ff 20 offset 2] [result_line id 2 idd_ff 22 offset 1] \
        [result_line id 3 idd_ff 21 offset 3] [result_line id 4 idd_ff 23 offset 1]] \
        -v keep=$path -v keep_count=1
    set channel [open $path]
    set ids [lmap line [split [string trim [read $channel]] \n] { plan_field $line id }]
    close $channel
    set ids
} -result {1 2}

test nmccb-5.31 {gm1/CC1 just under 0.5 MHz is not clean} -body {
    # 15.5 uS over 4.95 pF is 0.4984 MHz, over 4.93 pF 0.5004 MHz
    list [lindex [split [lindex [summary [list [result_line cc1 4.95]]] 1] \n] end] \
        [lindex [split [lindex [summary [list [result_line cc1 4.93]]] 1] \n] end]
} -match glob -result {{*clean crossing: no point passes.} {*clean crossing: point 1,*}}

test nmccb-5.32 {the last pick skips a cheaper point under 0.5 MHz, in both orders} -body {
    set cheap [result_line id 1 idd_ff 20 cc1 6]
    set dear [result_line id 2 idd_ff 22]
    list [lindex [split [lindex [summary [list $cheap $dear]] 1] \n] end] \
        [lindex [split [lindex [summary [list $dear $cheap]] 1] \n] end]
} -match glob -result {{*clean crossing: point 2,*} {*clean crossing: point 2,*}}

test nmccb-5.35 {an outer zero just under twice gm1/CC1 is not clean} -body {
    # 38.5 uS over 4.12 pF against 15.5 uS over 3.3 pF is 1.99, 38.8 uS gives 2.005
    list [lindex [split [lindex [summary [list [result_line gmbu 38.5]]] 1] \n] end] \
        [lindex [split [lindex [summary [list [result_line gmbu 38.8]]] 1] \n] end]
} -match glob -result {{*clean crossing: no point passes.} {*clean crossing: point 1,*}}

test nmccb-5.33 {least and greatest gm3 over the passing points, in both orders} -body {
    set high [result_line id 1 gm3 300]
    set low [result_line id 2 gm3 200]
    set failing [result_line id 3 gm3 100 pm 40]
    lmap order [list [list $high $low $failing] [list $failing $low $high]] {
        regexp -line {^\| gm3 \(uS\) \|.*$} [lindex [summary $order] 1] row
        set row
    }
} -result {{| gm3 (uS) | 100 | 300 | 200 | 300 |} {| gm3 (uS) | 100 | 300 | 200 | 300 |}}

test nmccb-5.34 {the nesting conditions worked by hand} -body {
    # wp3 = 22.5 * 3.3 / (2.4 * 2.8) = 11.05; outer zero 46.5 / 4.12 = 11.29;
    # inner crossing 315 * 2.8 / (100.08 * 0.37) = 23.8; common-gate pole 45 / 2.86 = 15.7, 70 / 2.86 = 24.5
    set output [lindex [summary [list [result_line] [result_line id 2 gmcg 70]]] 1]
    regexp {(\d+) of the 2 points meet the three nesting conditions} $output -> count
    set count
} -result 1

# sizing

set sizing "n1=2 nb=6 n2=4 n3=20 rho=2 cc1=3 cc2=2.5 c1add=2 ab=200"

test nmccb-6.1 {a push-pull sizing worked by hand} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=pushpull -v point=$sizing]] status output
    # gm1 2 * 0.554 * 14.0; gm3 20 * 0.554 * (14.2 + 14.2); 4 + 4 + 20 + 12 + 1 + 1 units;
    # 1.461 + 42 * 0.771 uA at ff_hot, 1.830 + 42 * 0.963 uA with the coefficient; 8.2 / sqrt(200) * 46.54 / 15.51 mV; CC1 1.115 * 3 pF
    list $status [plan_field $output gm1] [plan_field $output gm3] [plan_field $output units] \
        [plan_field $output idd_ff] [plan_field $output idd_coef] [plan_field $output offset] [plan_field $output cc1]
} -result {0 15.51 314.7 42 33.84 42.28 1.739 3.345}

test nmccb-6.2 {class-A drops the second output device and the level shift} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=classa -v point=$sizing]] status output
    list $status [plan_field $output gm3] [plan_field $output units]
} -result {0 157.3 41}

test nmccb-6.3 {a missing size fails} -body {
    run_awk nmccb_plan.awk [list -v variant=classa -v point=[string map {"ab=200" ""} $sizing]]
} -match glob -result {1 {*no ab in the sizing*}}

test nmccb-6.4 {a garbled size fails} -body {
    run_awk nmccb_plan.awk [list -v variant=classa -v point=[string map {"n3=20" "n3=twenty"} $sizing]]
} -match glob -result {1 {*cannot read 'n3=twenty'*}}

test nmccb-6.5 {an unknown stage 3 fails} -body {
    run_awk nmccb_plan.awk [list -v variant=nokit -v count=1 -v seed=1]
} -match glob -result {1 {*is not classa or pushpull*}}

test nmccb-6.6 {a count that is not a whole number fails} -body {
    lindex [run_awk nmccb_plan.awk [list -v variant=classa -v count=1.5 -v seed=1]] 0
} -result 1

test nmccb-6.7 {the same seed draws the same points, another seed others} -body {
    set first [run_awk nmccb_plan.awk [list -v variant=classa -v count=3 -v seed=4]]
    set again [run_awk nmccb_plan.awk [list -v variant=classa -v count=3 -v seed=4]]
    set other [run_awk nmccb_plan.awk [list -v variant=classa -v count=3 -v seed=5]]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test nmccb-6.9 {with the coefficient at ss_cold the same sizing has less gm} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=pushpull -v point=$sizing -v corner=ss_cold_coefficient]] status output
    # gm1 2 * 0.283 * 24.0; the capacitors and the offset keep their ss_hot figures
    list $status [plan_field $output gm1] [plan_field $output cc1] [plan_field $output units]
} -result {0 13.58 3.345 42}

test nmccb-6.10 {an unknown corner fails} -body {
    run_awk nmccb_plan.awk [list -v variant=pushpull -v point=$sizing -v corner=nokit]
} -match glob -result {1 {*is not ss_hot, ss_cold or ss_cold_coefficient*}}

test nmccb-6.13 {ss_cold takes its own unit} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=pushpull -v point=$sizing -v corner=ss_cold]] status output
    # gm1 2 * 0.331 * 24.0
    list $status [plan_field $output gm1] [plan_field $output i3]
} -result {0 15.89 6.62}

test nmccb-6.14 {the sinks, sources and load mirror take the drawn devices' figures} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=classa -v point=$sizing]] status output
    # r1 1 / (1.108 / 70 + 1.108 / 83.8 + 3.324 / 70 + 3.324 / 50.0), lb 2.45 um so the long buffer figure;
    # r3 1 / (11.08 / 22.8 + 11.08 / 50.0); cx 22.16 * (1.76 + 0.35) + 4 * 2.5 * 4 * 0.37 fF;
    # clpar 110.8 * 0.35 + 4 * 1 * 20 * 0.44 fF
    list $status [plan_field $output r1] [plan_field $output r3] [plan_field $output cx] [plan_field $output clpar]
} -result {0 6.992 1.413 0.06156 0.07398}

test nmccb-6.15 {at ss_cold the drawn devices keep their ss_hot widths} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=classa -v point=$sizing -v corner=ss_cold]] status output
    # r3 1 / (6.62 / 16.9 + 6.62 / 28.8); clpar 110.8 * 0.33 + 4 * 20 * 0.43 fF
    list $status [plan_field $output r3] [plan_field $output clpar]
} -result {0 1.609 0.07096}

test nmccb-6.11 {points drawn around bases are numbered from the first id} -body {
    set path [file join $scratch bases.txt]
    set channel [open $path w]
    puts $channel [exec awk -v variant=pushpull -v point=$sizing -f [file join $studies nmccb_plan.awk]]
    close $channel
    lassign [run_awk nmccb_plan.awk [list -v variant=pushpull -v count=2 -v seed=1 -v around=$path -v first=4001]] status output
    list $status [lmap line [split $output \n] { plan_field $line id }]
} -result {0 {4001 4002}}

test nmccb-6.12 {clean draws meet the hand figures} -body {
    lassign [run_awk nmccb_plan.awk [list -v variant=classa -v count=20 -v seed=3 -v clean=1]] status output
    set bad 0
    foreach line [split $output \n] {
        set miller [expr {[plan_field $line gm1] / [plan_field $line cc1] / (2 * 3.14159265)}]
        set zero [expr {[plan_field $line gmbu] / ([plan_field $line cc1] + [plan_field $line cy])}]
        set ratio [expr {$zero / ([plan_field $line gm1] / [plan_field $line cc1])}]
        if {$miller < 0.499 || $ratio < 1.99 || [plan_field $line offset] > 1.2} { incr bad }
    }
    list $status [llength [split $output \n]] $bad
} -result {0 20 0}

test nmccb-6.8 {a base file without the sizes fails} -body {
    set path [file join $scratch bases.txt]
    set channel [open $path w]
    puts $channel "result id=1 n1=2"
    close $channel
    run_awk nmccb_plan.awk [list -v variant=classa -v count=2 -v seed=1 -v around=$path]
} -match glob -result {1 {*no nb in*}}

# edited cores, studies/nmccb_edit.sh and studies/nmccb_edit.awk

proc edit_run {args} {
    set status 0
    if {[catch {exec bash [file join $::studies nmccb_edit.sh] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A report with the figures the table reads, and the follower's poles as {re im} in Hz
proc edit_report {name poles args} {
    set figures [dict merge {gm1_us 18.8 loop_adc_db 121.3 loop_gbw_mhz 0.58 loop_pm_deg 72.6 loop_crossings 1} $args]
    set text "load = 100 pF\n"
    dict for {key value} $figures { append text "$key = $value\n" }
    append text "open-loop poles, sorted by magnitude\n  -6.2e-01 +0.0e+00j Hz   |f| 6.2e-01 Hz   zeta +1.000\n"
    set k 0
    foreach {re im} $poles {
        incr k
        append text "pole${k}_re_hz = $re\npole${k}_im_hz = $im\n"
    }
    write_file [file join $::scratch edit $name.txt] $text
}

proc edit_table {lines} {
    run_awk nmccb_edit.awk [list -f [file join $::studies nmccb_figures.awk]] [join $lines \n]
}

proc model_row {output} {
    regexp -line {^\| tt \|.*$} $output row
    lmap cell [lrange [split $row |] 2 end-1] { string trim $cell }
}

test nmccb-7.1 {an unknown edit fails before any run} -body {
    edit_run HEAD tt Q1=3
} -match glob -result {2 {*unknown edit 'Q1=3'*}}

test nmccb-7.2 {a finger count that is not a whole number fails} -body {
    edit_run HEAD tt M6=2.5
} -match glob -result {2 {*'2.5' in 'M6=2.5' is not a whole number*}}

test nmccb-7.3 {an edit that matches no line fails} -body {
    edit_run HEAD tt M99=2
} -match glob -result {1 {*the edit of M99 matches 0 lines of hb_nmccb_core*}}

test nmccb-7.4 {edits reach the copy and the hand model runs on it} -body {
    lassign [edit_run HEAD tt tail=20 R1=28] status output
    list $status [regexp -line {^    XM5 .* m=20 mult=20$} $output] [regexp -line {^    XR1 .* L=28 } $output] \
        [llength [lsearch -all -regexp [model_row $output] {^[0-9.]+$}]]
} -result {0 1 1 8}

test nmccb-7.5 {a garbled bench figure fails} -body {
    set folder [file join $scratch edit supply]
    write_file [file join $folder run.log] "idd_ua = 1.7e-05x\n"
    lassign [edit_table [list "load 100" "corner tt" "model tt 0 [edit_report plain {-3e5 2e5 -3e5 -2e5}]" "run tt supply 0 $folder"]] status output
    list $status [regexp -line {^\| tt \| failed \|$} $output] [regexp {printed "1.7e-05x" for idd_ua} $output]
} -result {1 1 1}

test nmccb-7.6 {a garbled hand-model figure fails} -body {
    edit_table [list "load 100" "corner tt" "model tt 0 [edit_report garbled {-3e5 2e5 -3e5 -2e5} loop_pm_deg nan]"]
} -match glob -result {1 {*printed loop_pm_deg = nan*| tt | 18.80 | 121.30 | 0.620 | 0.580 | failed |*}}

test nmccb-7.7 {the least damped pair, in both orders} -body {
    # -1e5 +/- j1e6 Hz has a damping ratio of 0.0995 at 1.005 MHz; -1e6 +/- j1e6 Hz 0.707 at 1.414 MHz
    lmap poles {{-1e5 1e6 -1e5 -1e6 -1e6 1e6 -1e6 -1e6 -5e6 0} {-5e6 0 -1e6 1e6 -1e6 -1e6 -1e5 1e6 -1e5 -1e6}} {
        lassign [edit_table [list "load 100" "corner tt" "model tt 0 [edit_report pairs $poles]"]] status output
        list $status {*}[lrange [model_row $output] end-1 end]
    }
} -result {{0 0.100 1.005} {0 0.100 1.005}}

test nmccb-7.8 {the closed loop's peak, in both orders} -body {
    set runs {}
    foreach {name gains} {first {0 3 1 -20} second {0 1 3 -20}} {
        set folder [file join $scratch edit $name]
        set text " frequency       closed_db       closed_deg     \n"
        foreach frequency {1e3 1e5 1e6 1e7} gain $gains { append text " $frequency $gain 0 \n" }
        write_file [file join $folder closed_loop.txt] $text
        write_file [file join $folder run.log] [join {{gain_db = 121} {pole_hz = 0.62} {gbw_mhz = 0.58} {pm_deg = 72} {peaking_db = 3} {}} \n]
        write_file [file join $folder operating_point.raw] [join [list "Title: * stand-in" "No. Variables: 4" "No. Points: 1" \
            Variables: "\t0\tv(inp)\tvoltage" "\t1\tv(out)\tvoltage" "\t2\tv(x1.xcore.x)\tvoltage" "\t3\tv(x1.xcore.v2)\tvoltage" \
            Values: " 0\t1.5" "\t1.50024" "\t0.174" "\t0.711" ""] \n]
        lassign [edit_table [list "load 100" "corner tt" "model tt 0 [edit_report plain {-3e5 2e5 -3e5 -2e5}]" "run tt loop 0 $folder"]] status output
        regexp -line {^\| tt \| 121\.00 .*$} $output row
        lappend runs $status [lmap cell [lrange [split $row |] 6 10] { string trim $cell }]
    }
    set runs
} -result {0 {3.00 0.10 0.174 0.711 0.24} 0 {3.00 1.00 0.174 0.711 0.24}}

test nmccb-7.9 {a figure missing without the bench's reason fails} -body {
    set folder [file join $scratch edit silent]
    write_file [file join $folder run.log] "overshoot_pct = 4.1\n"
    edit_table [list "load 100" "corner tt" "model tt 0 [edit_report plain {-3e5 2e5 -3e5 -2e5}]" "run tt step 0 $folder"]
} -match glob -result {1 {*printed no settle_us and no line that says why*| tt | 4.1 | failed |*}}

# studies/nmccb_extracted_edit.sh on a made-up run folder, without running ngspice

proc extracted_edit {args} {
    set status [catch {exec bash [file join $::root studies nmccb_extracted_edit.sh] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}
set edit_run [file join $root tests cases extracted_edit_run]

test nmccb-8.1 {units and fingers are brought to the counts named, more and fewer} -body {
    list [extracted_edit -n $edit_run loop/tt_cload_100p none] \
        [extracted_edit -n $edit_run loop/tt_cload_100p C3=3 CC1=1 M10=1]
} -result {{0 {loop/tt_cload_100p C3=2 CC1=1 CC2=0 M10=2 M5=0}} {0 {loop/tt_cload_100p C3=3 CC1=1 CC2=0 M10=1 M5=0}}}

test nmccb-8.2 {an edit that matches no line fails} -body {
    extracted_edit -n $edit_run loop/tt_cload_100p CC2=2
} -result {1 {extracted_edit: the edit CC2 matches no line}}

test nmccb-8.3 {an unknown edit, a count that is not whole and a missing deck or run fail} -body {
    list [extracted_edit -n $edit_run loop/tt_cload_100p L9=2] \
        [extracted_edit -n $edit_run loop/tt_cload_100p C3=2.5] \
        [extracted_edit -n $edit_run step/tt_cload_100p none] \
        [lindex [extracted_edit -n [file join $edit_run absent] loop/tt_cload_100p none] 0]
} -match glob -result {{1 {extracted_edit: unknown edit 'L9=2'}} {1 {extracted_edit: C3 needs a whole count, not '2.5'}} {1 {extracted_edit: no deck step/tt_cload_100p in */spec}} 1}

cleanupTests
