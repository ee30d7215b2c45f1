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

# the model's closed-loop poles below 10 MHz that .pz does not show, or the reason it cannot
proc matched_poles {lines} {
    if {[value $lines pz_poles] ne "done"} {
        return "stopped at its iteration limit"
    }
    set simulated [roots $lines pz_pole]
    foreach root $simulated {
        if {[lindex $root 0] > 0 && hypot([lindex $root 0], [lindex $root 1]) < 1e9} {
            return "right-half-plane pole $root"
        }
    }
    set unmatched {}
    for {set index 1} {![catch {value $lines pole${index}_re_hz} real]} {incr index} {
        set imaginary [value $lines pole${index}_im_hz]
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
    # .pz pole within 15 % of their magnitude, and .pz may show no pole in the right half
    # plane. A run that stops at its iteration limit is a failed comparison.
    test pz-8.$name.poles "$name: each closed-loop pole of the model has its .pz pole" -body {
        matched_poles $lines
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
