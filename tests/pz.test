package require tcltest
namespace import tcltest::*

# The hand model against ngspice at tt, on the schematic and on the pulled-apart case (CC2
# four times larger, CC1 halved). model/compare.sh runs the model, the loop bench and .pz of
# the closed follower; the cases below hold each figure to its ngspice value.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests pz]
file delete -force $work

# Runs the comparison on a netlist and returns its lines; a failed run is an error.
proc compare {name netlist} {
    if {[catch {exec bash [file join $::root model compare.sh] $netlist [file join $::work $name] 2>@1} output]} {
        error "compare.sh on $netlist failed: $output"
    }
    split $output \n
}

proc value {lines name} {
    set values [lsearch -all -inline -regexp $lines "^$name = "]
    if {[llength $values] != 1} {
        error "expected one $name, got [llength $values]"
    }
    lindex [lindex $values 0] 2
}

proc roots {lines label} {
    set roots {}
    foreach line [lsearch -all -inline -regexp $lines "^$label = "] {
        lappend roots [lrange $line 2 3]
    }
    return $roots
}

# the first open-loop pole of the model's nodal listing, in Hz
proc model_pole {lines} {
    set start [lsearch $lines {open-loop poles, sorted by magnitude}]
    if {$start < 0} {
        error "the model printed no open-loop poles"
    }
    regexp {^\s*(\S+)} [lindex $lines $start+1] -> real
    expr {-$real}
}

# the .pz zero in the left half plane nearest a frequency on a log scale, from a run that
# finished; zeros from a run that stopped at its iteration limit are never used
proc nearest_zero {lines hertz} {
    if {[value $lines pz_zeros] ne "done"} {
        error ".pz stopped at its iteration limit"
    }
    set best {}
    foreach root [roots $lines pz_zero] {
        lassign $root real imaginary
        if {$real >= 0 || $imaginary != 0} {
            continue
        }
        set distance [expr {abs(log(-$real / $hertz))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance [expr {-$real}]]
        }
    }
    if {$best eq ""} {
        error "no real zero in the left half plane"
    }
    lindex $best 1
}

# the model's closed-loop poles below 10 MHz that .pz does not show, or the reason it cannot;
# LABEL pz reads the transistor-level run and deck the linear deck's
proc matched_poles {lines {label pz}} {
    matched_roots $lines $label pole
}

# The model's roots of one kind (pole or zero) below 10 MHz that a .pz run does not show within
# 15 % of their magnitude. A run that did not finish is a failed comparison, and so is a pole in
# the right half plane below 1 GHz.
proc matched_roots {lines label kind} {
    set status [value $lines ${label}_${kind}s]
    if {$status eq "limit"} {
        return "stopped at its iteration limit"
    }
    if {$status ne "done"} {
        return "did not finish ($status)"
    }
    set simulated [roots $lines ${label}_$kind]
    if {$kind eq "pole"} {
        foreach root $simulated {
            if {[lindex $root 0] > 0 && hypot([lindex $root 0], [lindex $root 1]) < 1e9} {
                return "right-half-plane pole $root"
            }
        }
    }
    set unmatched {}
    for {set index 1} {![catch {value $lines ${kind}${index}_re_hz} real]} {incr index} {
        set imaginary [value $lines ${kind}${index}_im_hz]
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude > 1e7} {
            continue
        }
        set found 0
        foreach root $simulated {
            lassign $root a b
            if {hypot($a - $real, $b - $imaginary) <= 0.15 * $magnitude} {
                set found 1
            }
        }
        if {!$found} {
            lappend unmatched [list $real $imaginary]
        }
    }
    return $unmatched
}

# ratio of two figures, so that tolerances read the same in either direction
proc off {a b} {
    expr {max($a / $b, $b / $a)}
}

proc within {a b tolerance} {
    expr {[off $a $b] <= 1 + $tolerance}
}

set cases {nominal cells/hb_nmccb.spice pulled tests/cases/nmccb_pulled_apart.spice}
foreach {name netlist} $cases {
    set result($name) [compare $name [file join $root $netlist]]
}

# Tolerances. The nodal model stamps the same devices as ngspice, so its loop figures must
# agree closely. The closed form is the paper's, which leaves out the mirror pole, the
# damping branch and the inner loop, so it is held only tightly enough to catch a factor of
# 2 or a zero named for the wrong capacitor.
foreach {name netlist} $cases {
    set lines $result($name)

    test pz-1.$name.gain "$name: the model's DC gain against the loop bench" -body {
        list [expr {abs([value $lines loop_adc_db] - [value $lines bench_gain_db]) <= 0.5}] \
            [expr {abs([value $lines adc_db] - [value $lines bench_gain_db]) <= 1}]
    } -result {1 1}

    test pz-2.$name.pole "$name: the model's dominant pole against the loop bench" -body {
        list [within [model_pole $lines] [value $lines bench_pole_hz] 0.05] \
            [within [value $lines p1_hz] [value $lines bench_pole_hz] 0.2]
    } -result {1 1}

    test pz-3.$name.gbw "$name: the nodal model's GBW against the loop bench" -body {
        within [value $lines loop_gbw_mhz] [value $lines bench_gbw_mhz] 0.05
    } -result 1

    test pz-4.$name.gbw "$name: the closed form's GBW against the loop bench" -body {
        within [value $lines gbw_mhz] [value $lines bench_gbw_mhz] 0.4
    } -result 1

    test pz-5.$name.pm "$name: the model's phase margin against the loop bench" -body {
        list [expr {abs([value $lines loop_pm_deg] - [value $lines bench_pm_deg]) <= 3}] \
            [expr {abs([value $lines pm_deg] - [value $lines bench_pm_deg]) <= 10}]
    } -result {1 1}

    foreach zero {z_cg z_bu z_damping} {
        test pz-6.$name.$zero "$name: $zero has a .pz zero within 15 %" -body {
            set model [value $lines ${zero}_hz]
            within $model [nearest_zero $lines $model] 0.15
        } -result 1
    }

    test pz-7.$name.zeros "$name: .pz found its zeros" -body {
        value $lines pz_zeros
    } -result done

    # The follower's closed-loop poles, the model's roots of 1 + A(s), below 10 MHz each need a
    # pole of the linear deck's .pz within 15 % of their magnitude, and the deck may show no
    # pole in the right half plane. A run that does not finish is a failed comparison. The
    # transistor-level .pz stops at its iteration limit on these poles.
    test pz-8.$name.poles "$name: each closed-loop pole of the model has its pole in the deck's .pz" -body {
        matched_poles $lines deck
    } -result {}
}

# Each named zero must move with the capacitor the model says it depends on: the inner zero
# down about four times with CC2, the outer zero up with CC1 halved, the damping zero not at all.
foreach zero {z_cg z_bu z_damping} {
    test pz-9.$zero "$zero moves from the nominal to the pulled-apart case as the model says" -body {
        set nominal [value $result(nominal) ${zero}_hz]
        set pulled [value $result(pulled) ${zero}_hz]
        set measured [expr {[nearest_zero $result(pulled) $pulled] / [nearest_zero $result(nominal) $nominal]}]
        within [expr {$pulled / $nominal}] $measured 0.2
    } -result 1
}

test pz-9.swap {the inner and outer zeros move apart, not in step} -body {
    set cg [expr {[value $result(pulled) z_cg_hz] / [value $result(nominal) z_cg_hz]}]
    set bu [expr {[value $result(pulled) z_bu_hz] / [value $result(nominal) z_bu_hz]}]
    list [expr {$cg < 0.35}] [expr {$bu > 1.3}]
} -result {1 1}

# the comparison's own helpers
test pz-10.1 {the nearest zero is found on either side} -body {
    set lines {{pz_zeros = done} {pz_zero = -1e6 0} {pz_zero = -3e6 0} {pz_zero = 2e6 0} {pz_zero = -5e5 1e5}}
    list [nearest_zero $lines 1.2e6] [nearest_zero $lines 2.5e6]
} -result {1000000.0 3000000.0}

test pz-10.2 {a zero list with nothing in the left half plane fails} -body {
    nearest_zero {{pz_zeros = done} {pz_zero = 2e6 0}} 1e6
} -returnCodes error -result {no real zero in the left half plane}

test pz-10.3 {a figure printed twice or not at all fails} -body {
    list [catch {value {{a = 1} {a = 2}} a}] [catch {value {{b = 1}} a}]
} -result {1 1}

test pz-10.4 {tolerances read the same both ways, just inside and just past} -body {
    list [within 1.0 1.049 0.05] [within 1.049 1.0 0.05] [within 1.0 1.051 0.05] [within 1.051 1.0 0.05]
} -result {1 1 0 0}

test pz-10.5 {poles are matched within 15 %, and a right-half-plane or missing pole fails} -body {
    set model {{pole1_re_hz = -4e5} {pole1_im_hz = 2e5} {pole2_re_hz = -2e7} {pole2_im_hz = 0}}
    list [matched_poles [list {*}$model {pz_poles = done} {pz_pole = -4.2e5 2.1e5}]] \
        [matched_poles [list {*}$model {pz_poles = done} {pz_pole = -3e5 2e5}]] \
        [matched_poles [list {*}$model {pz_poles = done} {pz_pole = -4e5 2e5} {pz_pole = 3e6 1e6}]] \
        [matched_poles [list {*}$model {pz_poles = limit} {pz_pole = -4e5 2e5}]]
} -result {{} {{-4e5 2e5}} {right-half-plane pole 3e6 1e6} {stopped at its iteration limit}}

test pz-10.6 {zeros from a run that stopped at its limit are never used} -body {
    nearest_zero {{pz_zeros = limit} {pz_zero = -1e6 0}} 1e6
} -returnCodes error -result {.pz stopped at its iteration limit}

test pz-10.7 {a netlist that does not exist fails the comparison} -body {
    compare missing [file join $work absent.spice]
} -returnCodes error -match glob -result {*no netlist*}

test pz-10.8 {the pulled-apart case is what its generator gives} -body {
    set built [exec awk -f [file join $root model pull_apart.awk] [file join $root cells hb_nmccb.spice]]
    set channel [open [file join $root tests cases nmccb_pulled_apart.spice]]
    set committed [read $channel]
    close $channel
    expr {"$built\n" eq $committed}
} -result 1

# The linear deck of model/smallsignal.tcl, from the same op print as the model. Every zero of
# the model below 10 MHz needs a zero of the deck's .pz within 15 %, as the poles do in pz-8.
#
# The deck's loop gain is held to the bench's at 1 kHz, at the bench's crossing and at three
# times it. The deck leaves out the resistor's poly-to-substrate capacitance (about 3 fF at
# each end of R1, against 0.5 pF on V1 and 6.4 pF on V1R), the reference behind VBN and VBP,
# and the kit's body resistors and junction leakage. Above a few hundred kHz the bias lines
# are held by their gate capacitance more than by the reference's diodes, and the overlaps of
# M10 and M7 (16 fF each, against about 3 pF on VBP and 0.9 pF on VBN) let them carry below
# 2 % of OUT and X. Its op is op.sh's, which matches the bench's within ngspice's reltol of
# 0.1 %. At 1 kHz only the op acts, about 0.01 dB, so 0.05 dB and 0.5 degrees. Near the
# crossing each part left out moves a secondary term by at most 2 %, below 0.1 dB and 1 degree,
# so 0.2 dB and 2 degrees. At three times the crossing the loop's phase falls fast through the
# mirror pole and the 5 MHz pair, and the couplings left out grow with frequency, so 0.5 dB
# and 5 degrees.
set loop_tolerances {1khz {0.05 0.5} crossing {0.2 2} three_times {0.5 5}}

# Whether the deck's loop gain is within the tolerances of the bench's at one point, as
# {magnitude phase}, the phase difference taken within one turn
proc loop_check {lines name db_tolerance deg_tolerance} {
    set found [lsearch -all -inline -regexp $lines "^deck_loop_$name = "]
    if {[llength $found] != 1} {
        error "expected one deck_loop_$name, got [llength $found]"
    }
    set fields [lrange [lindex $found 0] 2 end]
    if {[llength $fields] != 5} {
        error "deck_loop_$name has [llength $fields] figures, not 5"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "deck_loop_$name has a figure that is not a number: $field"
        }
    }
    lassign $fields hertz bench_db deck_db bench_deg deck_deg
    set phase [expr {fmod(fmod($deck_deg - $bench_deg, 360.0) + 540.0, 360.0) - 180.0}]
    list [expr {abs($deck_db - $bench_db) <= $db_tolerance}] [expr {abs($phase) <= $deg_tolerance}]
}

foreach {name netlist} $cases {
    set lines $result($name)

    test pz-11.$name.zeros "$name: each zero of the model has its zero in the deck's .pz" -body {
        matched_roots $lines deck zero
    } -result {}

    dict for {point tolerance} $loop_tolerances {
        test pz-11.$name.loop_$point "$name: the deck's loop gain against the bench's at $point" -body {
            loop_check $lines $point {*}$tolerance
        } -result {1 1}
    }
}

# The hand-worked case (tests/cases/smallsignal_hand.op and .devices, CL = 40 pF): a
# five-transistor follower. Every parameter not listed is zero.
#
# | Device | Values |
# |---|---|
# | M1, M2 (pair, on TAIL) | gm 10 uS, M1 cgg 0.3 pF, M2 cgdo 0.5 pF |
# | M3 (diode on D1) | gm 10 uS |
# | M4 (mirror output on OUT) | gm 10 uS, gds 50 nS, cdg -1 pF |
# | M5 (tail source, gate on VBN) | gm 20 uS, which VBN at AC ground leaves out |
# | C1, R1 | 60 pF and 20 MOhm from OUT to AC ground |
#
# With no gds or gmbs in the pair, TAIL sits at the mean of the gates, so D1 = -vd/2, and M4's
# cdg puts -s 1 pF D1 into OUT beside gm4 D1. On OUT, (go + s CL) vout = (gm - s Cx/2) vd, with
# go = 50 n + 50 n = 100 nS, CL = 40 p + 60 p = 100 pF, Cx = 1 pF and vd = vin - vout. M2's
# gate capacitance to OUT is shorted by Vprobe in the closed follower.
#
# | Figure | Worked | Value |
# |---|---|---|
# | pole | -(gm + go) / (CL - Cx/2) = -10.1 u / 99.5 p | -1.015075e5 rad/s |
# | zero | 2 gm / Cx | +2e7 rad/s |
# | loop gain at DC | gm / go | 100, 40 dB |
set hand_op [file join $root tests cases smallsignal_hand.op]
set hand_devices [file join $root tests cases smallsignal_hand.devices]
file mkdir [file join $work hand]

# Runs the generator and returns its exit status and output
proc generate {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root model smallsignal.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# The hand-worked case with one file's text changed by a regsub, written to the work folder
proc edited_hand {which name pattern replacement} {
    set path [expr {$which eq "op" ? $::hand_op : $::hand_devices}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "edited_hand: $pattern is not in $path"
    }
    set edited [file join $::work hand $name.$which]
    set channel [open $edited w]
    puts -nonewline $channel $text
    close $channel
    return $edited
}

# Writes a deck of the hand-worked case, runs ngspice on it in the work folder and returns the
# log's text
proc hand_run {name analysis args} {
    lassign [generate $::hand_op $::hand_devices 40 $analysis {*}$args] status deck
    if {$status != 0} {
        error "smallsignal.tcl failed: $deck"
    }
    set folder [file join $::work hand $name]
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel $deck
    close $channel
    exec sh -c "cd '$folder' && ngspice -b deck.spice > deck.log 2>&1"
    file join $folder deck.log
}

proc hand_roots {log kind {speedup 1}} {
    exec awk -v label=root -v kind=$kind -v speedup=$speedup -f [file join $::root model pz_roots.awk] $log
}

test pz-11.1 {the hand-worked deck holds the elements worked above} -body {
    lassign [generate $hand_op $hand_devices 40 pol] status deck
    set elements {}
    foreach line [split $deck \n] {
        if {$line eq ".control"} break
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend elements $line
        }
    }
    list $status [join $elements \n]
} -result [list 0 [join {
    {Vin INP 0 dc 0 ac 1}
    {Vprobe INN OUT dc 0}
    {Iprobe 0 OUT dc 0 ac 0}
    {Cload OUT 0 4.0000000e-11}
    {GM1_gm D1 TAIL INP TAIL 1.0000000e-05}
    {CM1_g INP 0 3.0000000e-13}
    {GM2_gm OUT TAIL INN TAIL 1.0000000e-05}
    {CM2_dg OUT INN 5.0000000e-13}
    {GM3_gm D1 0 D1 0 1.0000000e-05}
    {GM4_gm OUT 0 D1 0 1.0000000e-05}
    {GM4_gds OUT 0 OUT 0 5.0000000e-08}
    {CM4_d_g copy_D1 sense_M4_d_g 1.0000000e-12}
    {VM4_d_g sense_M4_d_g 0 0}
    {FM4_d_g OUT 0 VM4_d_g -1}
    {C1 OUT 0 6.0000000e-11}
    {R1 OUT 0 2.0000000e+07}
    {Ecopy_D1 copy_D1 0 D1 0 1}
} \n]]

test pz-11.2 {the hand-worked deck's pole and zero, at the follower's speed and 1000 times faster} -body {
    set figures {}
    foreach {kind analysis speedup} {pole pol 1 zero zer 1 pole pol 1000 zero zer 1000} {
        set lines [split [hand_roots [hand_run $analysis$speedup $analysis $speedup] $kind $speedup] \n]
        lappend figures [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            lappend figures [format "%.6g %.6g" [expr {[lindex $line 2] * 2 * acos(-1)}] [lindex $line 3]]
        }
    }
    set figures
} -result {{roots = done} {-101508 0} {roots = done} {2e+07 0} {roots = done} {-101508 0} {roots = done} {2e+07 0}}

test pz-11.3 {the hand-worked deck's loop gain at DC, opened as the bench opens it} -body {
    set log [hand_run loop loop]
    set channel [open [file join [file dirname $log] loop_gain.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $rows 1] hertz db phase
    list $hertz [format %.4f $db] [expr {abs($phase) < 0.01}]
} -result {1.00000000e-03 40.0000 1}

test pz-11.4 {a missing op file fails} -body {
    generate [file join $work hand absent.op] $hand_devices 40 pol
} -match glob -result {1 {nmccb: cannot read the op file */absent.op}}

test pz-11.5 {a device missing from the op print fails} -body {
    generate [edited_hand op no_m5 {^@m\.x1\.xcore\.xm5\..*\n} {}] $hand_devices 40 pol
} -result {1 {smallsignal: the op print has no device M5}}

test pz-11.6 {a parameter missing from the op print fails} -body {
    generate [edited_hand op no_cgdo {^@m\.x1\.xcore\.xm2\.msky130_fd_pr__nfet_g5v0d10v5\[cgdo\].*\n} {}] $hand_devices 40 pol
} -result {1 {smallsignal: the op print has no cgdo for M2}}

test pz-11.7 {a garbled line of the op print fails} -body {
    generate [edited_hand op garbled {^(@m\.x1\.xcore\.xm4\.msky130_fd_pr__pfet_g5v0d10v5\[gds\] = ).*$} {\1nan}] $hand_devices 40 pol
} -match glob -result {1 {nmccb: line * of */garbled.op has no number for x1.xcore.xm4 gds: nan}}

test pz-11.8 {a garbled instance line fails} -body {
    list [generate $hand_op [edited_hand devices three_nets {^XM4 OUT D1 VDD } {XM4 OUT D1 }] 40 pol] \
        [generate $hand_op [edited_hand devices no_model {sky130_fd_pr__pfet_g5v0d10v5 (L=1 W=10 nf=1 m=1 mult=1)$} {\1}] 40 pol]
} -match glob -result {{1 {smallsignal: M4 has 3 nets where a mos has 4: XM4 OUT D1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1 mult=1}} {1 {smallsignal: line 3 of /*/no_model.devices is not an instance of a kit device: XM3 D1 D1 VDD VDD L=1 W=10 nf=1 m=1 mult=1}}}

test pz-11.9 {a missing or empty instance file fails, and so does one device twice} -body {
    list [generate $hand_op [file join $work hand absent.devices] 40 pol] \
        [generate $hand_op [edited_hand devices empty {^.*\n} {}] 40 pol] \
        [generate $hand_op [edited_hand devices twice {^(XC1 .*)$} "\\1\n\\1"] 40 pol]
} -match glob -result {{1 {smallsignal: cannot read the instance lines */absent.devices}} {1 {smallsignal: */empty.devices holds no instance lines}} {1 {smallsignal: C1 stands twice in */twice.devices (line 7)}}}

test pz-11.10 {an op print of other devices than the instance lines fails} -body {
    list [generate $hand_op [edited_hand devices no_r1 {^XR1 .*\n} {}] 40 pol] \
        [generate $hand_op [edited_hand devices pfet_m1 {^(XM1 \S+ \S+ \S+ \S+ sky130_fd_pr__)nfet} {\1pfet}] 40 pol]
} -result {{1 {smallsignal: the op print has R1, which the instance lines do not hold}} {1 {smallsignal: M1 is drawn as pfet_g5v0d10v5 and printed as nfet_g5v0d10v5}}}

test pz-11.11 {a body off the supplies, a swapped device or a port without a device fails} -body {
    list [generate $hand_op [edited_hand devices body {^(XM2 OUT INN TAIL) VSS} {\1 TAIL}] 40 pol] \
        [generate [edited_hand op swapped {^(@m\.x1\.xcore\.xm4\.msky130_fd_pr__pfet_g5v0d10v5\[vds\] = ).*$} {\1-1.0}] $hand_devices 40 pol] \
        [generate $hand_op [edited_hand devices no_inn {^(XM2 OUT) INN} {\1 OUT}] 40 pol]
} -result {{1 {smallsignal: M2 has its body on TAIL, which is not an AC ground}} {1 {smallsignal: M4 runs with its drain and source swapped (vds -1.0), which the stamps do not cover}} {1 {smallsignal: no device of the instance lines is on INN}}}

test pz-11.12 {a wrong analysis, load or speed-up is refused} -body {
    list [generate $hand_op $hand_devices 40 tran] [generate $hand_op $hand_devices 40p pol] \
        [generate $hand_op $hand_devices 40 pol 0] [generate $hand_op $hand_devices 40 loop 1000] \
        [lindex [generate $hand_op $hand_devices 40] 0]
} -result {{1 {smallsignal: analysis 'tran' is not pol, zer or loop}} {2 {smallsignal: load '40p' is not a capacitance in pF}} {1 {smallsignal: speed-up '0' is not a number above 0}} {1 {smallsignal: the loop deck runs at the follower's own speed, so it takes no speed-up}} 2}

# reading a .pz log
proc pz_log {name text} {
    set path [file join $::work hand $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status 0
    if {[catch {exec awk -v label=root -v kind=pole -f [file join $::root model pz_roots.awk] $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

test pz-11.13 {a .pz log gives its status and its roots in Hz} -body {
    list [pz_log done "pole(1) = -6.283185e+06,0.000000e+00\npole(2) = -1e+06,6.283185e+06\npole(3) = -1e+06,-6.283185e+06\n"] \
        [pz_log one "all = -6.283185e+03,0.000000e+00\n"]
} -result [list {0 {roots = done
root = -1.00000e+06 0.00000e+00
root = -1.59155e+05 1.00000e+06
root = -1.59155e+05 -1.00000e+06}} {0 {roots = done
root = -1.00000e+03 0.00000e+00}}]

test pz-11.14 {a .pz log that stopped, stalled or repeated a root is not done} -body {
    list [lindex [pz_log limit "Warning: Pole-zero iteration limit reached; giving up after 327 trials\npole(1) = -1e6,0\n"] 1 2] \
        [lindex [pz_log aberration "Warning: Pole-zero converging to numerical aberrations; giving up after 40 trials\npole(1) = -1e6,0\n"] 1 2] \
        [lindex [pz_log repeated "pole(1) = -2.64830e+06,1.000000e+08\npole(2) = -2.64830e+06,-1.00000e+08\npole(3) = -2.64830e+06,1.000000e+08\n"] 1 2]
} -result {limit aberration repeated}

test pz-11.15 {a .pz log without a root or with a garbled one fails} -body {
    list [pz_log none "Doing analysis at TEMP = 27.000000\n"] [pz_log garbled "pole(1) = nan,0\n"]
} -match glob -result {{1 {pz_roots: no pole in */none.log}} {1 {pz_roots: line 1 of */garbled.log is not a root: pole(1) = nan,0}}}

test pz-11.16 {the deck's zeros are matched within 15 %, and a run that did not finish fails} -body {
    set model {{zero1_re_hz = -4e5} {zero1_im_hz = 0} {zero2_re_hz = 1.2e7} {zero2_im_hz = 0}}
    list [matched_roots [list {*}$model {deck_zeros = done} {deck_zero = -4.5e5 0} {deck_zero = 1.4e7 5e6}] deck zero] \
        [matched_roots [list {*}$model {deck_zeros = done} {deck_zero = -4.7e5 0}] deck zero] \
        [matched_roots [list {*}$model {deck_zeros = repeated} {deck_zero = -4e5 0}] deck zero]
} -result {{} {{-4e5 0}} {did not finish (repeated)}}

test pz-11.17 {the loop check, just inside and just past each tolerance, in both directions} -body {
    set lines {
        {deck_loop_a = 1000 59.75 59.799 -90 -90.49}
        {deck_loop_b = 1000 59.799 59.75 -90.49 -90}
        {deck_loop_c = 1000 59.75 59.801 -90 -90.51}
        {deck_loop_d = 1000 59.801 59.75 -90.51 -90}
        {deck_loop_e = 1000 59.75 59.75 -179.8 180.1}
    }
    lmap name {a b c d e} {loop_check $lines $name 0.05 0.5}
} -result {{1 1} {1 1} {0 0} {0 0} {1 1}}

test pz-11.18 {a loop point printed twice, not at all or garbled fails} -body {
    list [catch {loop_check {{deck_loop_a = 1 2 3 4 5} {deck_loop_a = 1 2 3 4 5}} a 1 1}] \
        [catch {loop_check {} a 1 1}] [catch {loop_check {{deck_loop_a = 1 2 3 4 nan}} a 1 1}] \
        [catch {loop_check {{deck_loop_a = 1 2 3 4}} a 1 1}]
} -result {1 1 1 1}

# The hand-worked case with the loop open (M2's gate at AC ground). The pair then sees vd = vin,
# so TAIL = vin/2 and D1 = -vin/2. On OUT, gm2 vin/2 and gm4 vin/2 come in beside -s Cx vin/2
# from M4's cdg, which leaves the follower's zero at 2 gm / Cx = +2e7 rad/s.
test pz-11.19 {the hand-worked open-loop deck holds M2's gate at AC ground and has the follower's zero} -body {
    lassign [generate $hand_op $hand_devices 40 zer 1 open] status deck
    set sources [lsearch -all -inline -regexp [split $deck \n] {^[VI](in|probe) }]
    set figures [list $status $sources]
    foreach speedup {1 1000} {
        set lines [split [hand_roots [hand_run open$speedup zer $speedup open] zero $speedup] \n]
        lappend figures [lindex $lines 0]
        foreach line [lrange $lines 1 end] {
            lappend figures [format "%.6g %.6g" [expr {[lindex $line 2] * 2 * acos(-1)}] [lindex $line 3]]
        }
    }
    set figures
} -result {0 {{Vin INP 0 dc 0 ac 1} {Vprobe INN 0 dc 0} {Iprobe 0 OUT dc 0 ac 0}} {roots = done} {2e+07 0} {roots = done} {2e+07 0}}

test pz-11.20 {a garbled loop, or the open loop with pol or loop, is refused} -body {
    list [generate $hand_op $hand_devices 40 zer 1 opened] [generate $hand_op $hand_devices 40 zer 1 ""] \
        [generate $hand_op $hand_devices 40 pol 1 open] [generate $hand_op $hand_devices 40 loop 1 open] \
        [lindex [generate $hand_op $hand_devices 40 zer 1 open extra] 0]
} -result {{1 {smallsignal: loop 'opened' is not closed or open}} {1 {smallsignal: loop '' is not closed or open}} {1 {smallsignal: the open loop carries the follower's zeros only, so it takes zer, not pol}} {1 {smallsignal: the open loop carries the follower's zeros only, so it takes zer, not loop}} 2}

# Damping, the mirror pole and the offset budget against second simulations at tt:
# model/crosscheck.sh runs the loop bench at 1, 10 and 100 pF, D1 of the follower alone in an
# AC run, and the offset bench's Monte Carlo samples.

source [file join $root model nmccb.tcl]

set samples 40
set crosscheck [file join $work crosscheck]
set status [catch {exec bash [file join $root model crosscheck.sh] $crosscheck $samples 2>@1} output]
set checked [split $output \n]
if {$status} {
    set checked [list "crosscheck.sh failed: $output"]
}

# a figure that must be a number
proc number {lines name} {
    set figure [value $lines $name]
    if {![nmccb::is_number $figure]} {
        error "$name is not a number: $figure"
    }
    return $figure
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# One column of a wrdata file as {hertz value} points. A missing file or column, a line that
# is not all numbers and a file of fewer than two points fail.
proc read_curve {path column} {
    if {![file readable $path]} {
        error "no curve $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact $names $column]
    if {[lindex $names 0] ne "frequency" || $index < 0} {
        error "$path has no columns frequency and $column"
    }
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "line $number of $path has [llength $values] of [llength $names] values"
        }
        foreach item $values {
            if {![nmccb::is_number $item]} {
                error "line $number of $path is garbled: $line"
            }
        }
        lappend curve [list [lindex $values 0] [lindex $values $index]]
    }
    if {[llength $curve] < 2} {
        error "$path holds [llength $curve] points"
    }
    return $curve
}

# the model's closed loop in dB at the frequencies of a bench curve
proc model_curve {transfer curve} {
    lmap point $curve {
        list [lindex $point 0] [nmccb::closed_loop_db $transfer [lindex $point 0]]
    }
}

# The largest difference in dB between two curves on the same frequencies, up to a ceiling
# (Hz), as {difference hertz}
proc worst_difference {model bench ceiling} {
    if {[llength $model] != [llength $bench]} {
        error "the curves have [llength $model] and [llength $bench] points"
    }
    set worst {}
    foreach a $model b $bench {
        lassign $a hertz level
        if {$hertz != [lindex $b 0]} {
            error "the curves part at $hertz Hz and [lindex $b 0] Hz"
        }
        if {$hertz > $ceiling} continue
        set difference [expr {abs($level - [lindex $b 1])}]
        if {$worst eq "" || $difference > [lindex $worst 0]} {
            set worst [list $difference $hertz]
        }
    }
    if {$worst eq ""} {
        error "no point at or below $ceiling Hz"
    }
    return $worst
}

# Where a curve in dB first falls 3 dB below its first point, interpolated in dB against log
# frequency
proc corner_hz {curve} {
    set reference [lindex $curve 0 1]
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $point hertz level
        if {$level < $reference - 3} {
            lassign $previous low above
            set share [expr {($above - $reference + 3) / ($above - $level)}]
            return [expr {$low * ($hertz / $low) ** $share}]
        }
        set previous $point
    }
    error "the curve never falls 3 dB below its first point"
}

# The offset samples printed as "offset_sample = SEED VALUE"
proc offset_samples {lines} {
    lmap line [lsearch -all -inline -regexp $lines {^offset_sample = }] {
        lrange $line 2 end
    }
}

# Standard deviation (over n - 1) of samples {SEED VALUE}. Exactly the count asked must be
# there, each seed once and each value a number.
proc sample_sigma {samples count} {
    if {$count < 2 || [llength $samples] != $count} {
        error "[llength $samples] samples of the $count asked"
    }
    set seeds {}
    set values {}
    foreach sample $samples {
        lassign $sample seed figure
        if {[llength $sample] != 2 || ![nmccb::is_number $figure]} {
            error "sample $seed has no offset: [lrange $sample 1 end]"
        }
        if {$seed in $seeds} {
            error "seed $seed is sampled twice"
        }
        lappend seeds $seed
        lappend values $figure
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach figure $values {
        set sum [expr {$sum + ($figure - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

proc in_band {ratio band} {
    lassign $band low high
    expr {$ratio >= $low && $ratio <= $high}
}

# Tolerances. The main peak of the closed loop is set by the dominant pair, and near a peak of
# 0.2 dB a second-order pair's peak moves by about 0.1 dB for a change of 0.02 in its damping
# ratio. A resonance's height goes as 1 / (2 zeta), so a change of a quarter in zeta moves it by
# 1.9 to 2.5 dB, and the curves are held to 1.5 dB. They are compared up to 20 MHz, which holds
# the bench's resonance at every load. Above it the bench falls more slowly than the model and
# lies 3 to 6 dB above it by 100 MHz, through paths that the model leaves out.
set peaking_db 0.1
set curve_db 1.5
set ceiling_hz 20e6

# The model stamps the same capacitances at D1 as ngspice and leaves out only the pair's gds
# (below 1 % of the diode's conductance) and the tail's motion, so the pole must agree within
# the 5 % held for the nodal loop figures.
set pole_tolerance 0.05

# A sigma from 40 samples lies within 0.67 to 1.35 times the true sigma with a probability of
# 99.7 % (three standard deviations, chi distribution with 39 degrees of freedom), which still
# catches a budget off by a factor of 2 either way.
set sigma_band {0.67 1.35}

foreach pf {1 10 100} {
    test pz-12.1.${pf}pf "the model's closed-loop peaking against the loop bench's at $pf pF" -body {
        set model [number $checked closed_loop_peaking_db_${pf}pf]
        set bench [number $checked bench_peaking_db_${pf}pf]
        if {![near $model $bench $peaking_db]} {
            return "model $model dB, bench $bench dB"
        }
        return agreed
    } -result agreed

    test pz-12.2.${pf}pf "the model's closed-loop response against the loop bench's up to 20 MHz at $pf pF" -body {
        if {$status} {
            error [lindex $checked 0]
        }
        set transfer [nmccb::transfer [nmccb::network [nmccb::read_op [file join $crosscheck tt.op]] [expr {$pf * 1e-12}]]]
        set bench [read_curve [file join $crosscheck loop_${pf}pf closed_loop.txt] closed_db]
        lassign [worst_difference [model_curve $transfer $bench] $bench $ceiling_hz] difference hertz
        if {$difference > $curve_db} {
            return [format "%.2f dB apart at %.4g Hz" $difference $hertz]
        }
        return agreed
    } -result agreed
}

test pz-13.1 {the model's mirror pole against the AC run of D1 alone} -body {
    if {$status} {
        error [lindex $checked 0]
    }
    set model [number $checked mirror_pole_hz]
    set bench [corner_hz [read_curve [file join $crosscheck mirror d1.txt] d1_db]]
    if {![within $model $bench $pole_tolerance]} {
        return [format "model %.4g Hz, AC run %.4g Hz" $model $bench]
    }
    return agreed
} -result agreed

test pz-14.1 "the model's offset sigma against $samples Monte Carlo samples of the offset bench" -body {
    set model [number $checked vos_rss_mv]
    set sigma [sample_sigma [offset_samples $checked] $samples]
    if {![in_band [expr {$sigma / $model}] $sigma_band]} {
        return [format "model %.4g mV, samples %.4g mV" $model $sigma]
    }
    return agreed
} -result agreed

# the comparisons' own helpers

# A follower on 1/p, p = s / 1e6, closes to one pole at 1e6 rad/s. A loop gain of w^2 / (s (s + 2
# zeta w)) closes to a second-order pair whose peak is 1 / (2 zeta sqrt(1 - zeta^2)), 1.2494 dB
# for zeta = 0.5.
test pz-12.3 {the closed loop of hand-worked loop gains} -body {
    set pole [expr {1e6 / 2 / acos(-1)}]
    set pair [dict create numerator {1.0} denominator {0.0 1.0 1.0}]
    list [format %.4f [nmccb::closed_loop_db {numerator {1.0} denominator {0.0 1.0}} $pole]] \
        [format %.4f [nmccb::closed_loop_db $pair 1e-3]] \
        [format %.2f [nmccb::closed_loop_peaking $pair]] \
        [format %.4f [nmccb::closed_loop_peaking {numerator {1.0} denominator {0.0 1.0}}]]
} -result {-3.0103 0.0000 1.25 0.0000}

test pz-12.4 {the worst difference is found with either curve above, and the ceiling is kept} -body {
    set model {{1e5 0.0} {1e6 -3.0} {1e7 -20.0} {2e7 -30.0}}
    set above {{1e5 0.2} {1e6 -1.0} {1e7 -21.0} {2e7 -20.0}}
    set below {{1e5 -0.2} {1e6 -5.0} {1e7 -19.0} {2e7 -40.0}}
    list [worst_difference $model $above 1e7] [worst_difference $above $model 1e7] \
        [worst_difference $model $below 1e7] [worst_difference $model $below 2e7] \
        [worst_difference $model $below 1.99e7]
} -result {{2.0 1e6} {2.0 1e6} {2.0 1e6} {10.0 2e7} {2.0 1e6}}

test pz-12.5 {curves on other frequencies, or with nothing below the ceiling, fail} -body {
    list [catch {worst_difference {{1e5 0} {1e6 0}} {{1e5 0} {2e6 0}} 1e7} message] $message \
        [catch {worst_difference {{1e5 0}} {{1e5 0}} 1e4} message] $message \
        [catch {worst_difference {{1e5 0}} {{1e5 0} {1e6 0}} 1e7}]
} -result {1 {the curves part at 1e6 Hz and 2e6 Hz} 1 {no point at or below 1e4 Hz} 1}

test pz-12.6 {peaking is held to 0.1 dB both ways, just inside and just past} -body {
    list [near 0.2 0.299 $peaking_db] [near 0.299 0.2 $peaking_db] [near 0.2 0.301 $peaking_db] [near 0.301 0.2 $peaking_db]
} -result {1 1 0 0}

# the work folder's own files for the garbled cases
set garbled [file join $work garbled]
file mkdir $garbled
proc write_curve {name text} {
    set path [file join $::garbled $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pz-12.7 {a missing curve, a garbled line, a short line or a missing column fails} -body {
    set header " frequency       closed_db       closed_deg\n"
    lmap path [list [file join $garbled absent.txt] \
        [write_curve nan.txt "$header 1.0e-03 1.3e-04 -5.9e-08\n 1.02e-03 nan -6.0e-08\n"] \
        [write_curve short.txt "$header 1.0e-03 1.3e-04 -5.9e-08\n 1.02e-03 1.3e-04\n"] \
        [write_curve column.txt " frequency       open_db\n 1.0e-03 1.3e-04\n 1.02e-03 1.3e-04\n"] \
        [write_curve single.txt "$header 1.0e-03 1.3e-04 -5.9e-08\n"]] {
        catch {read_curve $path closed_db} message
        string map [list $garbled/ ""] $message
    }
} -result {{no curve absent.txt} {line 3 of nan.txt is garbled:  1.02e-03 nan -6.0e-08} {line 3 of short.txt has 2 of 3 values} {column.txt has no columns frequency and closed_db} {single.txt holds 1 points}}

test pz-12.8 {a bench peaking printed as none, or not printed, fails} -body {
    list [catch {number {{bench_peaking_db_1pf = none}} bench_peaking_db_1pf} message] $message \
        [catch {number {{bench_peaking_db_10pf = 0.2}} bench_peaking_db_1pf}]
} -result {1 {bench_peaking_db_1pf is not a number: none} 1}

# A single pole at 1 MHz sampled as the AC run samples it, from 1 Hz at 100 points a decade. The
# interpolation between points reads it 0.24 % low.
test pz-13.2 {the -3 dB point of a hand-worked single pole} -body {
    set curve {}
    for {set i 0} {$i <= 900} {incr i} {
        set hertz [expr {10 ** ($i / 100.0)}]
        lappend curve [list $hertz [expr {100 - 10 * log10(1 + ($hertz / 1e6) ** 2)}]]
    }
    within [corner_hz $curve] 1e6 0.003
} -result 1

test pz-13.3 {a curve that never falls 3 dB fails} -body {
    corner_hz {{1 100.0} {10 99.0} {100 97.01}}
} -returnCodes error -result {the curve never falls 3 dB below its first point}

test pz-13.4 {a garbled D1 curve fails} -body {
    set path [write_curve d1.txt " frequency       d1_db\n 1.0e+00 1.04e+02\n 1.02e+00 --\n"]
    catch {corner_hz [read_curve $path d1_db]} message
    string map [list $garbled/ ""] $message
} -result {line 3 of d1.txt is garbled:  1.02e+00 --}

test pz-13.5 {the pole is held to 5 % both ways, just inside and just past} -body {
    list [within 2.0 2.099 $pole_tolerance] [within 2.099 2.0 $pole_tolerance] \
        [within 2.0 2.101 $pole_tolerance] [within 2.101 2.0 $pole_tolerance]
} -result {1 1 0 0}

test pz-14.2 {the sigma of hand-worked samples} -body {
    format %.6f [sample_sigma {{1 1} {2 2} {3 3} {4 4} {5 5}} 5]
} -result 1.581139

test pz-14.3 {a missing, garbled or repeated sample, or fewer or more samples than asked, fails} -body {
    set good {{1 1.2} {2 -0.4} {3 0.7}}
    lmap samples [list {{1 1.2} {2 none} {3 0.7}} {{1 1.2} {2 garbled} {3 0.7}} {{1 1.2} {2 0.1.3} {3 0.7}} \
        {{1 1.2} {2} {3 0.7}} {{1 1.2} {1 1.2} {3 0.7}} [lrange $good 0 1] [concat $good {{4 0.3}}]] {
        catch {sample_sigma $samples 3} message
        set message
    }
} -result {{sample 2 has no offset: none} {sample 2 has no offset: garbled} {sample 2 has no offset: 0.1.3} {sample 2 has no offset: } {seed 1 is sampled twice} {2 samples of the 3 asked} {4 samples of the 3 asked}}

test pz-14.4 {the sigma band, just inside and just past each end, and a factor of 2 either way} -body {
    list [in_band 0.671 $sigma_band] [in_band 0.669 $sigma_band] [in_band 1.349 $sigma_band] \
        [in_band 1.351 $sigma_band] [in_band 0.5 $sigma_band] [in_band 2.0 $sigma_band]
} -result {1 0 1 0 0 0}

test pz-14.5 {the samples are read from the comparison's lines} -body {
    offset_samples {{vos_rss_mv = 1.2} {offset_sample = 1 0.5} {offset_sample = 2 none} {bench_peaking_db_1pf = 0.2}}
} -result {{1 0.5} {2 none}}

test pz-14.6 {a sample count that is not a whole number is refused} -body {
    list [catch {exec bash [file join $root model crosscheck.sh] [file join $work refused] 4x 2>@1} message] \
        [lindex [split $message \n] 0]
} -result {1 {crosscheck: sample count '4x' is not a whole number above 0}}

cleanupTests
