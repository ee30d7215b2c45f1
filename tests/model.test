# Tests of the NMCCB hand model (model/nmccb.tcl, model/report.tcl and model/op.sh), with one
# ngspice run.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests model]
source [file join $root model nmccb.tcl]

file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The hand-worked case with its text changed by a regsub, written to the work folder
proc edited_case {name pattern replacement} {
    set text [read_text [file join $::cases model_round.op]]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "edited_case: $pattern is not in model_round.op"
    }
    set path [file join $::work $name.op]
    write_text $path $text
    return $path
}

proc read_error {path} {
    if {[catch {nmccb::network [nmccb::read_op $path] 94e-12} message]} {
        return $message
    }
    return accepted
}

proc round_case {} {
    nmccb::read_op [file join $::cases model_round.op]
}

proc round_network {} {
    nmccb::network [round_case] 94e-12
}

proc round_quantities {} {
    nmccb::quantities [round_case] [round_network]
}

proc hz {w} {
    expr {$w / 2.0 / acos(-1)}
}

proc digits {value {count 6}} {
    format %.${count}g $value
}

# Runs report.tcl and returns its exit status and output
proc report {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root model report.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# The value of "name = value" in a report's output
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $values] != 2} {
        error "figure: $name is printed [expr {[llength $values] / 2}] times"
    }
    lindex $values 1
}

# The hand-worked case (tests/cases/model_round.op, CL = 94 pF so that OUT carries 100 pF
# with CC1 and CC2). Every conductance and capacitance not listed is zero.
#
# | Quantity | From | Value |
# |---|---|---|
# | gm1 | mean of M1, M2 | 10 uS |
# | R1 | 1 / (gds2 + gds4 + gds14), the cascode M18 adds no conductance | 1 / 100 nS = 10 MOhm |
# | gm2 | M6 | 20 uS |
# | R2 | 1 / (gds6 + gds8 gds7 / (gm8 + gmbs8 + gds8 + gds7)) = 1 / (40 n + 1 u 4 u / 50 u) | 1 / 120 nS = 8.3333 MOhm |
# | gm3, R3 | M9, 1 / (gds9 + gds10) | 400 uS, 250 kOhm |
# | gmCG, gmBU | gm8 + gmbs8, gm12 | 45 uS, 60 uS |
# | C1 | gate of M6 1 pF, C3 4 pF | 5 pF |
# | C2, Cx, Cy | 0.2 + 0.1 + 0.7 pF, 0.2 + 0.05 pF, 0.5 + 0.5 pF | 1 pF, 0.25 pF, 1 pF |
# | CC1, CC2, R1 of the damping | | 4 pF, 2 pF, 50 kOhm |
# | VCG | the diode M15 (gm 10 uS) and the source M16 (gds 0.1 uS); M8's gate carries no capacitance | 10.1 uS, no signal |
#
# | Figure | Worked | Value |
# |---|---|---|
# | A_DC | 10 u 10 M x 20 u 8.3333 M x 400 u 250 k = 100 x 166.67 x 100 | 1.6667e6, 124.437 dB |
# | dominant pole | 1 / (10 M 4 p x 166.67 x 100) = 1.5 rad/s | 0.238732 Hz |
# | z_CG | 45 u / (2 p + 0.25 p) = 2e7 rad/s | 3.18310 MHz |
# | z_BU | 60 u / (4 p + 1 p) = 1.2e7 rad/s | 1.90986 MHz |
# | GBW | 10 u / 4 p = 2.5e6 rad/s | 0.397887 MHz |
# | wp3 | 20 u 4 p / (5 p 2 p) = 8e6 rad/s | 1.27324 MHz |
# | PM | 90 + atan(2.5 / 12) - atan(2.5 / 8) = 90 + 11.7683 - 17.3540 | 84.4143 deg |
# | damping zero | 1 / (50 k 4 p) = 5e6 rad/s | 795.775 kHz |

# closed-form figures
test model-1.1 {the stage resistances of the hand-worked case, the cascoded sink folded into R2} -body {
    set q [round_quantities]
    list [digits [dict get $q r1]] [digits [dict get $q r2]] [digits [dict get $q r3]]
} -result {1e+07 8.33333e+06 250000}

test model-1.2 {the node capacitances of the hand-worked case} -body {
    set q [round_quantities]
    lmap name {c1 c2 cout cx cy cc1 cc2} {digits [expr {[dict get $q $name] * 1e12}]}
} -result {5 1 100 0.25 1 4 2}

test model-1.3 {DC gain} -body {
    digits [expr {20 * log10([dict get [nmccb::closed_form [round_quantities]] adc])}]
} -result 124.437

test model-1.4 {dominant pole} -body {
    digits [hz [dict get [nmccb::closed_form [round_quantities]] p1]]
} -result 0.238732

test model-1.5 {common-gate zero with the buffer's input capacitance} -body {
    digits [hz [dict get [nmccb::closed_form [round_quantities]] zcg]]
} -result 3.1831e+06

test model-1.6 {outer buffer zero with the mirror's gate capacitance} -body {
    digits [hz [dict get [nmccb::closed_form [round_quantities]] zbu]]
} -result 1.90986e+06

test model-1.7 {GBW} -body {
    digits [hz [dict get [nmccb::closed_form [round_quantities]] gbw]]
} -result 397887

test model-1.8 {third pole} -body {
    digits [hz [dict get [nmccb::closed_form [round_quantities]] p3]]
} -result 1.27324e+06

test model-1.9 {phase margin} -body {
    digits [dict get [nmccb::closed_form [round_quantities]] pm]
} -result 84.4143

test model-1.10 {the margin falls when the zero moves above the third pole} -body {
    # 90 + atan(2.5 / 16) - atan(2.5 / 8) = 90 + 8.88065 - 17.35403
    set q [dict replace [round_quantities] gmbu 80e-6]
    digits [dict get [nmccb::closed_form $q] pm]
} -result 81.5266

# nesting of the local loops
#
# Each loop is taken as a / (s (1 + s b)), which crosses unity where w^2 (1 + w^2 b^2) = a^2.
# At the limit 1/b the ratio r = w b therefore solves r^2 (1 + r^2) = (a b)^2, and r = 1
# at a b = sqrt(2). In the hand-worked case the V1 loop has a = 8e6 rad/s and
# b = 1 / 1.2e7 s, so r = 1 / sqrt(3) = 0.57735 and it crosses at 6.9282e6 rad/s. The inner
# loop has a = 400 u 2 p / (1 p 100 p) = 8e6 rad/s and b = 1 / 2e7 s, so it crosses at
# 2e7 sqrt((sqrt(1.64) - 1) / 2) = 7.4917e6 rad/s.
proc nest {args} {
    set nest [nmccb::nesting [dict replace [round_quantities] {*}$args]]
    set result {}
    foreach name {v1_bu v1_inner inner_cg} {
        set ratio [dict get $nest $name ratio]
        lappend result [format %.4f $ratio] [expr {$ratio < 1 ? "met" : "not met"}]
    }
    lappend result [format %.4f [dict get $nest v1_worst]] [dict get $nest met]
}

test model-2.1 {the hand-worked case meets every condition} -body {
    # 6.9282 / 12, 6.9282 / 7.4917, 7.4917 / 20
    nest
} -result {0.5774 met 0.9248 met 0.3746 met 0.9248 1}

test model-2.2 {the V1 loop just below the outer buffer's zero} -body {
    # a b = 8e6 x 5 p / 28.4 u = 1.40845, so r^2 = (sqrt(1 + 4 x 1.98373) - 1) / 2 and
    # r = 0.99728; the V1 loop crosses at 0.99728 x 5.68e6 rad/s, 0.7561 of 7.4917e6
    nest gmbu 28.4e-6
} -result {0.9973 met 0.7561 met 0.3746 met 0.9973 1}

test model-2.3 {the V1 loop just above the outer buffer's zero} -body {
    # a b = 8e6 x 5 p / 28.2 u = 1.41844, r = 1.00199; 1.00199 x 5.64e6 / 7.4917e6 = 0.7543
    nest gmbu 28.2e-6
} -result {1.0020 {not met} 0.7543 met 0.3746 met 1.0020 0}

test model-2.4 {the V1 loop just below the inner loop's crossover} -body {
    # With gmBU 600 u the V1 loop meets the inner crossover 7.4917e6 rad/s at
    # a = 7.4917e6 sqrt(1 + (7.4917e6 x 5 p / 600 u)^2) = 7.5062e6, that is gm2 = 18.766 u.
    # The outer zero is far off at 1.2e8 rad/s.
    nest gmbu 600e-6 gm2 18.7e-6
} -result {0.0622 met 0.9965 met 0.3746 met 0.9965 1}

test model-2.5 {the V1 loop just above the inner loop's crossover} -body {
    nest gmbu 600e-6 gm2 18.83e-6
} -result {0.0626 met 1.0034 {not met} 0.3746 met 1.0034 0}

test model-2.6 {the inner loop just below the common-gate pole} -body {
    # a b = 8e6 x 2.25 p / 12.8 u = 1.40625, r = 0.99624. gm2 5 u keeps the V1 loop low:
    # a b = 2e6 / 1.2e7, r = 0.16446, so it crosses at 1.9735e6 rad/s against an inner
    # crossover of 0.99624 x 5.6889e6 = 5.6675e6.
    nest gmcg 12.8e-6 gm2 5e-6
} -result {0.1645 met 0.3482 met 0.9962 met 0.3482 1}

test model-2.7 {the inner loop just above the common-gate pole} -body {
    # a b = 8e6 x 2.25 p / 12.65 u = 1.42292, r = 1.00410; 1.9735 / (1.00410 x 5.6222) = 0.3496
    nest gmcg 12.65e-6 gm2 5e-6
} -result {0.1645 met 0.3496 met 1.0041 {not met} 0.3496 0}

# nodal model
#
# With the hand-worked values every zero of N(s) can be worked: the damping branch gives
# -1 / (R1 C3) = -5e6 rad/s, the mirror gives -(gm3 + gm4) / C(D1) = -20 u / 2 p = -1e7 rad/s,
# the outer buffer -gm11 / (Cy + CC1) = -1.2e7 rad/s and the common-gate input
# -gm9 gx / (gm9 (Cx + CC2) - CC2 gds8) = -400 u 50 u / (900 f - 2 f) = -2.22717e7 rad/s,
# that is -3.54465 MHz.
test model-3.1 {zeros of the hand-worked case, sorted by magnitude} -body {
    set transfer [nmccb::transfer [round_network]]
    lmap zero [nmccb::roots_rad [dict get $transfer numerator]] {
        list [digits [hz [lindex $zero 0]]] [lindex $zero 1]
    }
} -result {{-795775 0.0} {-1.59155e+06 0.0} {-1.90986e+06 0.0} {-3.54465e+06 0.0}}

test model-3.2 {the nodal DC gain equals the closed form's} -body {
    set transfer [nmccb::transfer [round_network]]
    digits [expr {20 * log10([lindex [dict get $transfer numerator] 0] / [lindex [dict get $transfer denominator] 0])}]
} -result 124.437

test model-3.3 {one pole per node with a capacitance} -body {
    # YC and YD carry none in the hand-worked case
    set transfer [nmccb::transfer [round_network]]
    llength [nmccb::roots_rad [dict get $transfer denominator]]
} -result 7

test model-3.4 {a swapped CC1 and CC2 moves each zero with its own capacitor} -body {
    set devices [round_case]
    dict set devices C1 values capacitance 2e-12
    dict set devices C2 values capacitance 4e-12
    set q [nmccb::quantities $devices [nmccb::network $devices 94e-12]]
    set hand [nmccb::closed_form $q]
    # 60 u / (2 p + 1 p) and 45 u / (4 p + 0.25 p)
    list [digits [hz [dict get $hand zbu]]] [digits [hz [dict get $hand zcg]]]
} -result {3.1831e+06 1.68517e+06}

test model-3.5 {M8's gate line VCG is a node held by M15 and M16, driving M8 by gm8} -body {
    # VCG carries gm15 + gds15 + gds16 = 10 u + 0 + 0.1 u; M8's gm of 40 uS enters V2 and
    # leaves X
    set network [round_network]
    lmap {a b} {VCG VCG V2 VCG X VCG VCG X} {
        digits [expr {[nmccb::entry $network conductance $a $b] * 1e6}]
    }
} -result {10.1 40 -40 0}

# The last downward 0 dB crossing. A(p) with p = s / 1e6 rad/s.
proc crossing_of {numerator denominator} {
    set loop [nmccb::margin [dict create numerator $numerator denominator $denominator]]
    list [dict get $loop crossings] [dict get $loop gbw] [dict get $loop pm]
}

test model-4.1 {a resonance above the main crossing gives the last crossing} -body {
    # 10 / (1 + p) crosses near p = 10; the pair at p = 1000 with zeta 0.001 peaks at
    # 0.01 / 0.002 = 5, so the gain rises above 0 dB again and falls through it just above
    # p = 1000, where (1 - x^2)^2 + (0.002 x)^2 = (0.01 / x)^2 gives x = 1.00486.
    lassign [crossing_of {10.0} [nmccb::poly_multiply {1.0 1.0} {1.0 2e-6 1e-6}]] count gbw
    list $count [format %.5g [expr {$gbw / 1e9}]]
} -result {3 1.0049}

test model-4.2 {a notch below the main crossing leaves the last crossing at the main one} -body {
    # 100 / (1 + p) with a notch at p = 3 (zeta 0.001 over 0.5) that dips to about 0.07;
    # the gain then falls through 0 dB for the last time near p = 100. There the notch
    # passes 1110.1 / sqrt(1110.1^2 + 33.3^2) = 0.99955, so the crossing is at p = 99.95,
    # and the phase is -89.43 + 1.72 degrees.
    lassign [crossing_of [nmccb::poly_scale {1.0 6.6667e-4 0.11111} 100.0] \
        [nmccb::poly_multiply {1.0 1.0} {1.0 0.33333 0.11111}]] count gbw pm
    list $count [format %.4g [expr {$gbw / 1e8}]] [format %.1f $pm]
} -result {3 0.9995 92.3}

test model-4.3 {a single pole: the crossing and 90 degrees} -body {
    # 100 / (1 + p) crosses at sqrt(100^2 - 1) = 99.995
    lassign [crossing_of {100.0} {1.0 1.0}] count gbw pm
    list $count [format %.5g [expr {$gbw / 1e6}]] [format %.3f $pm]
} -result {1 99.995 90.573}

test model-4.4 {a gain below 0 dB at DC has no crossing} -body {
    catch {crossing_of {0.5} {1.0 1.0}} message
    set message
} -result {nmccb: A(s) never crosses 0 dB}

test model-4.5 {a gain that stays above 0 dB has no last crossing} -body {
    catch {crossing_of {2.0 2.0} {1.0 1.0}} message
    set message
} -match glob -result {nmccb: A(s) is still above 0 dB at *}

test model-4.6 {a pole at the origin has no DC gain} -body {
    catch {crossing_of {1.0} {0.0 1.0}} message
    set message
} -result {nmccb: A(s) has a pole at the origin, so there is no DC gain}

# A right-half-plane pole and an inverted loop. 100 / ((1 + p)(1 - p / 1000)) has its poles at
# -1 and +1000; it crosses where (1 + w^2)(1 + w^2 / 1e6) = 1e4, at w = 99.5036, with a phase
# of -atan(99.5036) + atan(0.0995036) = -83.7418 degrees. The follower's poles are the roots of
# (1 + p)(1 - p / 1000) + 100, p = -92.53 and p = +1091.5, so the 96.26 degrees are no
# stability figure there. -100 / (1 + p)^2 crosses at w = sqrt(99) = 9.94987 with a phase of
# 180 - 2 atan(9.94987) = 11.4783 degrees, which reads as 191.478; its follower has the roots of
# p^2 + 2 p - 99, p = 9 and p = -11.
test model-4.7 {a loop with a right-half-plane pole: its crossing, its margin and the count} -body {
    set transfer [dict create numerator {100.0} denominator [nmccb::poly_multiply {1.0 1.0} {1.0 -1e-3}]]
    set loop [nmccb::margin $transfer]
    list [format %.5g [expr {[dict get $loop gbw] / 1e6}]] [format %.4f [dict get $loop pm]] \
        [nmccb::right_half [dict get $loop poles]] \
        [lmap pole [nmccb::follower_poles $transfer] {format %.4g [expr {[lindex $pole 0] / 1e6}]}]
} -result {99.504 96.2582 1 {-92.53 1092}}

test model-4.8 {an inverted loop: its margin reads above 180 degrees and its follower has a pole at +9} -body {
    set transfer [dict create numerator {-100.0} denominator {1.0 2.0 1.0}]
    set loop [nmccb::margin $transfer]
    list [format %.5g [expr {[dict get $loop gbw] / 1e6}]] [format %.4f [dict get $loop pm]] \
        [nmccb::right_half [dict get $loop poles]] \
        [lmap pole [nmccb::follower_poles $transfer] {format %.4g [expr {[lindex $pole 0] / 1e6}]}]
} -result {9.9499 191.4783 0 {9 -11}}

test model-4.9 {right-half-plane poles are counted, left-half-plane and origin poles are not} -body {
    list [nmccb::right_half {{-1 0} {-10 0} {100 0}}] \
        [nmccb::right_half {{0.0 0.0} {2 3} {2 -3} {-1 0}}] \
        [nmccb::right_half {{-1 2} {-1 -2}}]
} -result {1 2 0}

# root finder
proc from_roots {roots} {
    set polynomial {1.0}
    foreach root $roots {
        set polynomial [nmccb::poly_multiply $polynomial [list [expr {-$root}] 1.0]]
    }
    return $polynomial
}

proc worst_relative {found expected} {
    set worst 0.0
    foreach a $found b $expected {
        set error [expr {[nmccb::c_abs [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]] / [nmccb::c_abs $b]}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
}

proc sorted_roots {coefficients} {
    lsort -command nmccb::by_magnitude [nmccb::poly_roots $coefficients]
}

test model-5.1 {three real roots} -body {
    worst_relative [sorted_roots {-6.0 11.0 -6.0 1.0}] {{1 0} {2 0} {3 0}}
} -result 1

test model-5.2 {a complex pair, positive imaginary part first} -body {
    set roots [sorted_roots {5.0 2.0 1.0}]
    list [worst_relative $roots {{-1 2} {-1 -2}}] [expr {[lindex $roots 0 0] == [lindex $roots 1 0]}]
} -result {1 1}

test model-5.3 {real roots nine decades apart} -body {
    worst_relative [sorted_roots [from_roots {1e6 -1e-3 1.0 -1e3}]] {{-1e-3 0} {1 0} {-1e3 0} {1e6 0}}
} -result 1

test model-5.4 {a complex pair five decades above a real root} -body {
    # (x + 0.01)(x^2 + 2000 x + 1e8): -1000 +/- j 9949.87
    set imaginary [expr {sqrt(1e8 - 1e6)}]
    worst_relative [sorted_roots [nmccb::poly_multiply {0.01 1.0} {1e8 2000.0 1.0}]] \
        [list {-0.01 0} [list -1000 $imaginary] [list -1000 -$imaginary]]
} -result 1

test model-5.5 {a root at zero beside two others} -body {
    worst_relative [lrange [sorted_roots {0.0 -1.0 0.0 1.0}] 1 end] {{1 0} {-1 0}}
} -result 1

test model-5.6 {a root at zero is returned exactly} -body {
    lindex [sorted_roots {0.0 -1.0 0.0 1.0}] 0
} -result {0.0 0.0}

test model-5.10 {roots of equal magnitude in a fixed order, whatever order they come in} -body {
    list [lsort -command nmccb::by_magnitude {{-1 0} {1 0} {0 -1} {0 1}}] \
        [lsort -command nmccb::by_magnitude {{0 1} {0 -1} {1 0} {-1 0}}]
} -result {{{0 1} {1 0} {-1 0} {0 -1}} {{0 1} {1 0} {-1 0} {0 -1}}}

test model-5.7 {a constant has no roots} -body {
    nmccb::poly_roots {3.0}
} -result {}

test model-5.8 {the zero polynomial fails} -body {
    catch {nmccb::poly_roots {0.0 0.0}} message
    set message
} -result {nmccb: the zero polynomial has no roots to give}

test model-5.9 {a root finder that runs out of passes fails} -body {
    catch {nmccb::poly_roots [from_roots {1.0 2.0 3.0 4.0 5.0}] 1} message
    set message
} -match glob -result {nmccb: the root finder did not settle in 1 passes*}

# closed-loop poles and the least damping ratio
test model-6.1 {follower poles of 4 / (1 + p)^2} -body {
    # D + N = p^2 + 2 p + 5, so s = (-1 +/- 2j) 1e6 rad/s, 355.881 kHz, zeta 1 / sqrt(5)
    lmap pole [nmccb::follower_poles {numerator {4.0} denominator {1.0 2.0 1.0}}] {
        lassign $pole re im magnitude zeta
        list [digits [hz $re]] [digits [hz $im]] [digits [hz $magnitude]] [digits $zeta]
    }
} -result {{-159155 318310 355881 0.447214} {-159155 -318310 355881 0.447214}}

test model-6.2 {least damping ratio, least one last} -body {
    nmccb::least_damping {{-1 0 1 1.0} {-1 2 2.2 0.45} {-1 5 5.1 0.2}}
} -result 0.2

test model-6.3 {least damping ratio, least one first} -body {
    nmccb::least_damping {{-1 5 5.1 0.2} {-1 2 2.2 0.45} {-1 0 1 1.0}}
} -result 0.2

test model-6.4 {a right-half-plane pair is the least damped} -body {
    nmccb::least_damping {{-1 2 2.2 0.45} {1 5 5.1 -0.2} {-1 0 1 1.0}}
} -result -0.2

test model-6.6 {a pole at the origin has no damping} -body {
    lindex [nmccb::annotate {{0.0 0.0} {-2.0 0.0}}] 0 3
} -result 0.0

test model-6.5 {no poles fail} -body {
    catch {nmccb::least_damping {}} message
    set message
} -result {nmccb: no poles to judge}

# offset budget
#
# Each device draws sigma VT = A / sqrt(w l m) of its own, so a pair of equal devices
# differs by A sqrt(2 / (w l m)).
#
# | Share | sigma of the difference (mV) | times | mV |
# |---|---|---|---|
# | pair M1 M2, 160 um2 each | 8.2 sqrt(2 / 160) = 0.916788 | 1 | 0.916788 |
# | load M3 M4, 128 um2 | 12 sqrt(2 / 128) = 1.5 | gm4 / gm1 = 1 | 1.5 |
# | buffer M11 M12, 80 um2 | 8.2 sqrt(2 / 80) = 1.296534 | gm12 / gm1 = 6 | 7.779203 |
# | sources M13 M14, 128 um2 | 1.5 | gm13 / gm1 = 0.5 | 0.75 |
# | stage 2, M6 256 um2 against M3 128 um2 | 12 sqrt(1/256 + 1/128) = 1.299038 | 1 / (gm1 R1) = 0.01 | 0.012990 |
# | root-sum-square | sqrt(0.840500 + 2.25 + 60.516 + 0.5625 + 0.000169) | | 8.010566 |
test model-7.1 {offset shares of the hand-worked case} -body {
    dict map {name share} [nmccb::offset [round_case] [round_quantities]] {digits $share}
} -result {pair 0.916788 load 1.5 buffer 7.7792 sources 0.75 stage2 0.0129904 rss 8.01057}

test model-7.2 {a pair of unequal devices in both orders} -body {
    set devices [round_case]
    list [digits [nmccb::pair_sigma $devices M6 M3]] [digits [nmccb::pair_sigma $devices M3 M6]]
} -result {1.29904 1.29904}

# Unequal devices. Each mirror's share carries the gm of its output device (M4, M12); the feed
# source M13 reaches V1 through the buffer's mirror, gain gm12 / gm11, and the return source M14
# directly. M13 is drawn with 2 fingers (64 um2, 12 / 8 = 1.5 mV) against M14's 4 (1.06066 mV).
#
# | Share | gm 8, 12, 40, 60, 4, 6 uS for M3, M4, M11, M12, M13, M14 | the gm of each pair swapped |
# |---|---|---|
# | load | 1.5 x 12 / 10 = 1.8 | 1.5 x 8 / 10 = 1.2 |
# | buffer | 1.296534 x 60 / 10 = 7.779203 | 1.296534 x 40 / 10 = 5.186135 |
# | sources | hypot(1.5 x 4 x 1.5, 6 x 1.06066) / 10 = sqrt(121.5) / 10 = 1.102270 | hypot(40 / 60 x 6 x 1.5, 4 x 1.06066) / 10 = sqrt(54) / 10 = 0.734847 |
# | root-sum-square, with the pair 0.916788 and stage 2 0.012990 | 8.112440 | 5.451304 |
proc unequal_offset {gm3 gm4 gm11 gm12 gm13 gm14} {
    set devices [round_case]
    foreach device {M3 M4 M11 M12 M13 M14} gm [list $gm3 $gm4 $gm11 $gm12 $gm13 $gm14] {
        dict set devices $device values gm [expr {$gm * 1e-6}]
    }
    dict set devices M13 values m 2.0
    set q [nmccb::quantities $devices [nmccb::network $devices 94e-12]]
    dict map {name share} [nmccb::offset $devices $q] {digits $share}
}

test model-7.4 {offset shares of unequal devices, each output device larger} -body {
    unequal_offset 8 12 40 60 4 6
} -result {pair 0.916788 load 1.8 buffer 7.7792 sources 1.10227 stage2 0.0129904 rss 8.11244}

test model-7.5 {offset shares of unequal devices, each output device smaller} -body {
    unequal_offset 12 8 60 40 6 4
} -result {pair 0.916788 load 1.2 buffer 5.18614 sources 0.734847 stage2 0.0129904 rss 5.4513}

test model-7.3 {a device with no mismatch coefficient fails} -body {
    set path [edited_case nokit {msky130_fd_pr__nfet_g5v0d10v5(\[)} {msky130_fd_pr__nokit\1}]
    set devices [nmccb::read_op $path]
    catch {nmccb::pair_sigma $devices M1 M2} message
    set message
} -result {nmccb: no mismatch coefficient for M1 (nokit)}

# The load mirror's pole. M3 carries gm 10 uS, gds 0.1 uS and cgg, cgd, cdg, cdd, capbd, cgso,
# cgdo of 100, 20, 30, 40, 50, 6, 7 fF; M4 cgg 200, cgso 8, cgdo 9 and a drain of cdd 400 fF;
# M1 cdd 70, capbd 11, cgdo 12 and a gate of cgg 500 fF. The diode's gate-drain overlap is
# shorted, so D1 carries (100 + 20 + 30 + 40 + 50 + 6) + (200 + 8 + 9) + (70 + 11 + 12) = 556 fF,
# and the pole is 10.1 u / 556 f = 1.81655e7 rad/s, 2.89112 MHz.
proc mirror_case {args} {
    set devices [round_case]
    foreach {device parameter value} {
        M3 gm 10e-6 M3 gds 0.1e-6 M3 cgg 100e-15 M3 cgd 20e-15 M3 cdg 30e-15 M3 cdd 40e-15
        M3 capbd 50e-15 M3 cgso 6e-15 M3 cgdo 7e-15
        M4 cgg 200e-15 M4 cgso 8e-15 M4 cgdo 9e-15 M4 cdd 400e-15
        M1 cdd 70e-15 M1 capbd 11e-15 M1 cgdo 12e-15 M1 cgg 500e-15
    } {
        dict set devices $device values $parameter $value
    }
    foreach {device parameter value} $args {
        dict set devices $device values $parameter $value
    }
    return $devices
}

test model-11.1 {the mirror pole of the hand-worked mirror} -body {
    digits [hz [nmccb::mirror_pole [mirror_case]]]
} -result 2.89112e+06

test model-11.2 {the mirror pole with no capacitance at D1 fails} -body {
    set devices [mirror_case]
    foreach {device parameters} {M3 {cgg cgd cdg cdd capbd cgso cgdo} M4 {cgg cgso cgdo} M1 {cdd capbd cgdo}} {
        foreach parameter $parameters {
            dict set devices $device values $parameter 0.0
        }
    }
    catch {nmccb::mirror_pole $devices} message
    set message
} -result {nmccb: the op print gives no capacitance at the mirror node of M3}

test model-11.3 {the mirror pole with a negative capacitance at D1 fails} -body {
    catch {nmccb::mirror_pole [mirror_case M1 cdd -600e-15]} message
    set message
} -result {nmccb: the op print gives no capacitance at the mirror node of M3}

test model-11.4 {the mirror pole just inside a positive capacitance} -body {
    # 556 f - 555 f leaves 1 fF, so 10.1 u / 1 f = 1.01e10 rad/s, 1.60746 GHz
    digits [hz [nmccb::mirror_pole [mirror_case M1 cdd -485e-15]]]
} -result 1.60746e+09

# reading the op print
test model-8.1 {the hand-worked case is read whole} -body {
    set devices [round_case]
    list [dict size $devices] [nmccb::value $devices M9 gm] [nmccb::value $devices R1 resistance] \
        [dict get $devices M9 path] [nmccb::device_type $devices M6]
} -result {21 0.0004 50000.0 x1.xcore.xm9 pfet_g5v0d10v5}

test model-8.2 {a missing op file fails} -body {
    read_error [file join $::cases model_absent.op]
} -match glob -result {nmccb: cannot read the op file */model_absent.op}

test model-8.3 {a file cut short in the middle of a line fails} -body {
    read_error [file join $::cases model_truncated.op]
} -match glob -result {nmccb: line 201 of */model_truncated.op is not a device parameter: @m.x1.xcore.xm12.msky130_fd_pr__nfet_g5v0d10v5\[cg}

test model-8.4 {a garbled value fails} -body {
    read_error [file join $::cases model_garbled.op]
} -match glob -result {nmccb: line 150 of */model_garbled.op has no number for x1.xcore.xm9 gds: nan}

test model-8.5 {a file cut short between lines fails on a missing device} -body {
    # it ends inside M11, before M12 to M18, the capacitors and the resistor
    set text [read_text [file join $::cases model_round.op]]
    set path [file join $::work cut.op]
    write_text $path [join [lrange [split $text \n] 0 199] \n]\n
    read_error $path
} -result {nmccb: the op print has no device C1}

test model-8.6 {a missing device fails} -body {
    read_error [edited_case no_m8 {^@m\.x1\.xcore\.xm8\..*\n} {}]
} -result {nmccb: the op print has no device M8}

test model-8.15 {a missing parameter fails} -body {
    read_error [edited_case no_gds9 {^@m\.x1\.xcore\.xm9\.msky130_fd_pr__nfet_g5v0d10v5\[gds\].*\n} {}]
} -result {nmccb: the op print has no gds for M9}

test model-8.7 {a missing resistor fails} -body {
    read_error [edited_case no_r1 {^@r\..*\n} {}]
} -result {nmccb: the op print has no device R1}

test model-8.8 {a duplicate entry fails} -body {
    read_error [edited_case twice {^(@m\.x1\.xcore\.xm9\.msky130_fd_pr__nfet_g5v0d10v5\[gm\] = .*)$} "\\1\n\\1"]
} -match glob -result {nmccb: M9 gm is printed twice in *twice.op (line 150)}

test model-8.9 {the same device name from two instances fails} -body {
    read_error [edited_case two_paths {^@m\.x1\.xcore\.xm9\.(msky130_fd_pr__nfet_g5v0d10v5\[gds\] = .*)$} {@m.x1.xref.xm9.\1}]
} -match glob -result {nmccb: M9 is printed both as x1.xcore.xm9.msky130_fd_pr__nfet_g5v0d10v5 and as x1.xref.xm9.msky130_fd_pr__nfet_g5v0d10v5 in *}

test model-8.10 {a line from elsewhere in the ngspice log fails} -body {
    read_error [edited_case banner {^(\* hand-worked.*)$} "\\1\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
} -match glob -result {nmccb: line 2 of * is not a device parameter: Doing analysis at TEMP*}

test model-8.11 {a number with trailing text fails} -body {
    read_error [edited_case trailing {^(@m\.x1\.xcore\.xm6\.msky130_fd_pr__pfet_g5v0d10v5\[gm\] = 2\.000000e-05)$} {\1x}]
} -match glob -result {nmccb: line * has no number for x1.xcore.xm6 gm: 2.000000e-05x}

test model-8.12 {a device with its drain and source swapped fails} -body {
    read_error [edited_case reversed {^(@m\.x1\.xcore\.xm8\.msky130_fd_pr__nfet_g5v0d10v5\[vds\] = ).*$} {\1-1.0}]
} -result {nmccb: M8 runs with its drain and source swapped (vds -1.0), which the stamps do not cover}

test model-8.13 {a capacitor printed as a MOS parameter fails} -body {
    read_error [edited_case cap_as_mos {^@c\.x1\.xcore\.xc2\.c1\[capacitance\]} {@m.x1.xcore.xc2.c1[capacitance]}]
} -result {nmccb: C2 is printed as a mos, not a cap}

test model-8.14 {a zero resistance fails} -body {
    read_error [edited_case zero_r {^(@r\..* = ).*$} {\10.0}]
} -result {nmccb: R1 has a resistance of 0.0}

# command line
test model-9.1 {the report prints each figure once, as name = value} -body {
    lassign [report [file join $::cases model_round.op] 94] status output
    list $status [figure $output gbw_mhz] [figure $output pm_deg] [figure $output z_cg_hz] \
        [figure $output adc_db] [figure $output loop_adc_db] [figure $output nesting_met] \
        [figure $output vos_rss_mv] [figure $output zero1_re_hz] [figure $output p1_hz] \
        [figure $output z_bu_hz] [figure $output p3_hz] [figure $output z_damping_hz]
} -result {0 0.39789 84.414 3.1831e+06 124.44 124.44 1 8.0106 -7.9577e+05 0.23873 1.9099e+06 1.2732e+06 7.9577e+05}

test model-9.2 {the report gives the least damping ratio at every load} -body {
    lassign [report [file join $::cases model_round.op] 94] status output
    lmap pf {0 1 10 25 50 100} {string is double -strict [figure $output zeta_min_${pf}pf]}
} -result {1 1 1 1 1 1}

test model-9.3 {the least damping ratio at the given load is the one on its grid row} -body {
    lassign [report [file join $::cases model_round.op] 100] status output
    expr {[figure $output zeta_min] == [figure $output zeta_min_100pf]}
} -result 1

test model-9.4 {a garbled load is refused} -body {
    report [file join $::cases model_round.op] 100p
} -result {2 {report: load '100p' is not a capacitance in pF}}

test model-9.5 {a missing op file ends with status 1} -body {
    lindex [report [file join $::cases model_absent.op] 100] 0
} -result 1

test model-9.6 {the parameter list for model/op.sh} -body {
    lindex [report --parameters] 1
} -result "mos gm gds gmbs id vds cgg cgs cgd cdg cdd cds csg csd css capbd capbs cgso cgdo w l m\ncap capacitance\nres resistance"

# op deck
proc op {args} {
    set status 0
    set path [file join $::work op.out]
    if {[catch {exec [file join $::root model op.sh] {*}$args > $path 2> [file join $::work op.err]} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [read_text $path] [string trim [read_text [file join $::work op.err]]]
}

test model-10.1 {an unknown corner fails} -body {
    lassign [op nokit] status - error
    list $status $error
} -result {1 {op: no corner nokit in studies/corners.sh}}

test model-10.2 {a missing netlist fails} -body {
    lassign [op tt [file join $::work absent.spice]] status - error
    list $status $error
} -match glob -result {1 {op: no netlist */absent.spice}}

test model-10.3 {a netlist without hb_nmccb_core fails} -body {
    lassign [op tt [file join $::root cells hb_iref.spice]] status - error
    list $status $error
} -match glob -result {1 {op: no devices of hb_nmccb_core in *}}

test model-10.4 {the schematic's op print at tt holds every device the model reads} -body {
    lassign [op tt] status text error
    set path [file join $::work tt.op]
    write_text $path $text
    set devices [nmccb::read_op $path]
    nmccb::require $devices
    list $status [llength [lsearch -all -regexp [split $text \n] {^@}]] [expr {[nmccb::value $devices R1 resistance] > 0}]
} -result {0 382 1}

cleanupTests
