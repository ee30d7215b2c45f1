package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests benches]

# xschem wants an .xschem folder in HOME, so the tests bring their own.
file delete -force $work
file mkdir [file join $work home .xschem]
set env(HOME) [file join $work home]

# Runs a command and returns its exit status followed by its output lines.
proc run {args} {
    set log [file join $::work run.log]
    set status 0
    if {[catch {exec {*}$args > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $message]
        }
        set status [lindex $code 2]
    }
    set channel [open $log]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [list $status {*}$lines]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# As in the Makefile, xschem writes no subcircuit for a symbol of ours.
proc netlist {schematic} {
    set ours [file join $::root xschem]/
    run xschem -n -s -q -x --rcfile [file join $::root xschemrc] --tcl "set xschem_libs {$ours}" -o $::work $schematic
}

proc deck {bench} {
    file join $::work ${bench}_tb.spice
}

# The deck's own .end is moved below the stand-in, and vdd, the bench's parameters and $ROOT
# are given as signoff gives them. ngspice runs in the work folder, where the decks write their
# operating point.
proc simulate {bench standin {parameters {}}} {
    set text [read_file [deck $bench]]
    regsub {\n\.end\s*$} $text \n text
    regsub -all {\$ROOT\y} $text $::root text
    foreach {name value} [list vdd 3.3 {*}$parameters] {
        append text ".param $name=$value\n"
    }
    if {$standin ne ""} {
        append text [read_file [file join $::cases $standin]]
    }
    append text ".end\n"
    set name [expr {$standin eq "" ? "no_cell" : [file rootname $standin]}]
    set path [file join $::work [join [list $bench $name {*}$parameters] .].spice]
    write_file $path $text
    set here [pwd]
    cd $::work
    set lines [lrange [run ngspice -b -n $path] 1 end]
    cd $here
    return $lines
}

proc figures {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc figure {bench standin name {parameters {}}} {
    set values [figures [simulate $bench $standin $parameters] $name]
    if {[llength $values] != 1} {
        error "expected one $name, got [llength $values]"
    }
    format %.3f [lindex $values 0]
}

proc instances {bench} {
    lsearch -all -inline -regexp [split [read_file [deck $bench]] \n] {^[xX]}
}

# Writes a copy of a bench's deck with one of its lines replaced, as a bench of its own.
proc variant {bench name line replacement} {
    set text [read_file [deck $bench]]
    if {[string first \n$line\n $text] < 0} {
        error "the $bench deck has no line \"$line\""
    }
    write_file [deck $name] [string map [list \n$line\n \n$replacement\n] $text]
}

# A figure within the tolerance of its hand value reads as the hand value.
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? $expected : $value}
}

# startup figures at the two ramps of the iref_startup and iref_started rows
proc ramps {standin name} {
    lmap ramp {10 1000} {figures [simulate startup $standin [list ramp_us $ramp]] $name}
}


# Every figure that one run prints, in the order of the names, each to three decimals.
proc readings {bench standin names {parameters {}}} {
    set lines [simulate $bench $standin $parameters]
    lmap name $names {lmap value [figures $lines $name] {format %.3f $value}}
}

# Lines of a run that contain a pattern, counted.
proc said {lines pattern} {
    llength [lsearch -all $lines "*$pattern*"]
}

set amplifier_benches {loop step supply offset noise powerup}

# netlists
test benches-1.1 {the mirror bench netlists} -body {
    lindex [netlist [file join $root bench mirror_tb.sch]] 0
} -result 0

test benches-1.2 {the mim bench netlists} -body {
    lindex [netlist [file join $root bench mim_tb.sch]] 0
} -result 0

test benches-1.3 {the pair bench netlists} -body {
    lindex [netlist [file join $root bench pair_tb.sch]] 0
} -result 0

test benches-1.4 {the iref bench netlists} -body {
    lindex [netlist [file join $root bench iref_tb.sch]] 0
} -result 0

test benches-1.5 {the startup bench netlists} -body {
    lindex [netlist [file join $root bench startup_tb.sch]] 0
} -result 0

# deck form
test benches-2.1 {the mirror deck instantiates the cell with its ports in order} -body {
    instances mirror
} -result {{x1 IN OUT GND hb_prim_mirror}}

test benches-2.2 {the mim deck instantiates the cell with its ports in order} -body {
    instances mim
} -result {{x1 TA TB BOT hb_prim_mim}}

test benches-2.3 {the pair deck instantiates the cell with its ports in order} -body {
    instances pair
} -result {{x1 INP INN DP DN TAIL VDD hb_prim_pair}}

test benches-2.4 {no deck carries models, includes or subcircuits} -body {
    set found {}
    foreach bench {mirror mim pair iref startup} {
        foreach line [split [read_file [deck $bench]] \n] {
            if {[regexp -nocase {^\s*\.(lib|include|inc|model|subckt)\M} $line]} {
                lappend found "$bench: $line"
            }
        }
    }
    set found
} -result {}

test benches-2.5 {every deck is fed from vdd} -body {
    lmap bench {mirror mim pair iref startup} {
        expr {[string first "\{vdd" [read_file [deck $bench]]] >= 0}
    }
} -result {1 1 1 1 1}

# Each symbol is placed with a port named after every pin, so the X line shows the order of its format string.
test benches-2.6 {every symbol is a call of its cell by name, in port order, with no subcircuit below it} -body {
    set lines {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}
    set y 0
    foreach cell {hb_prim_mirror hb_prim_mim hb_prim_pair hb_prim_ring hb_prim_pmirror hb_iref} {
        incr y 400
        lappend lines "C {$cell.sym} 0 $y 0 0 {name=x_$cell}"
        set symbol [read_file [file join $root xschem $cell.sym]]
        foreach {match x1 y1 x2 y2 pin} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $symbol] {
            set x [expr {($x1 + $x2) / 2.0}]
            set at [expr {$y + ($y1 + $y2) / 2.0}]
            lappend lines "C {devices/iopin.sym} $x $at 0 0 {name=p_${cell}_$pin lab=$pin}"
        }
    }
    write_file [file join $work symbols.sch] [join $lines \n]\n
    set status [lindex [netlist [file join $work symbols.sch]] 0]
    set text [read_file [file join $work symbols.spice]]
    list $status \
        [lsearch -all -inline -regexp [split $text \n] {^x_}] \
        [regexp -line -nocase {^\s*\.subckt} $text]
} -result {0 {{x_hb_prim_mirror IN OUT VSS hb_prim_mirror} {x_hb_prim_mim TA TB BOT hb_prim_mim} {x_hb_prim_pair INP INN DP DN TAIL VDD hb_prim_pair} {x_hb_prim_ring ND NG NS VSS PD PG PS VDD hb_prim_ring} {x_hb_prim_pmirror IN OUT NX VDD hb_prim_pmirror} {x_hb_iref VDD VSS VBN VBP IOUT hb_iref}} 0}

test benches-2.7 {the iref deck instantiates the cell with its ports in order} -body {
    instances iref
} -result {{x1 VDD GND VBN VBP IOUT hb_iref}}

test benches-2.8 {the startup deck instantiates the cell with its ports in order} -body {
    instances startup
} -result {{x1 VDD GND VBN VBP IOUT hb_iref}}

test benches-2.9 {the startup deck powers up from zero with no initial conditions} -body {
    set text [read_file [deck startup]]
    list [regexp -line {^Vsupply VDD GND dc \{vdd\} pwl\(0 0 } $text] \
        [regexp -nocase {\muic\M} $text] [regexp -line -nocase {^\s*\.(ic|nodeset)\M} $text]
} -result {1 0 0}

# mirror
test benches-3.1 {a 1:4.042 mirror reads just past +1 %} -body {
    figure mirror mirror_gain_high.spice ratio_err_pct
} -result 1.050

test benches-3.2 {a 1:3.958 mirror reads just past -1 %} -body {
    figure mirror mirror_gain_low.spice ratio_err_pct
} -result -1.050

test benches-3.3 {an exact 1:4 mirror with an output resistor reads the resistor's current at the input's voltage} -body {
    figure mirror mirror_output_conductance.spice ratio_err_pct
} -result 1.000

test benches-3.4 {the mirror bench prints no figure when the cell is missing} -body {
    set lines [simulate mirror ""]
    list [figures $lines ratio_err_pct] [llength [lsearch -all $lines "*unknown subckt*hb_prim_mirror*"]]
} -result {{} 1}

# mim
test benches-4.1 {groups of 1 pF and 3.032 pF read 1.067 %} -body {
    figure mim mim_plain.spice ratio_err_pct
} -result 1.067

test benches-4.2 {groups of 1 pF and 2.968 pF read -1.067 %, so the error keeps its sign} -body {
    figure mim mim_low.spice ratio_err_pct
} -result -1.067

test benches-4.3 {capacitance to ground and between the top plates is not counted} -body {
    figure mim mim_parasitic.spice ratio_err_pct
} -result 1.067

test benches-4.4 {the mim bench prints no figure when the cell is missing} -body {
    set lines [simulate mim ""]
    list [figures $lines ratio_err_pct] [llength [lsearch -all $lines "*unknown subckt*hb_prim_mim*"]]
} -result {{} 1}

# pair
test benches-5.1 {a pair whose INP side has a 5 mV higher threshold reads +5 mV} -body {
    figure pair pair_offset_inp.spice vos_mv
} -result 5.000

test benches-5.2 {a pair whose INN side has a 3 mV higher threshold reads -3 mV} -body {
    figure pair pair_offset_inn.spice vos_mv
} -result -3.000

test benches-5.3 {the pair bench prints no figure when the cell is missing} -body {
    set lines [simulate pair ""]
    list [figures $lines vos_mv] [llength [lsearch -all $lines "*unknown subckt*hb_prim_pair*"]]
} -result {{} 1}

# iref
test benches-6.1 {a sink rising with the supply reads its largest rise at 3.6 V and its largest fall at 3.0 V} -body {
    list [figure iref iref_rising.spice dev_high_pct] [figure iref iref_rising.spice dev_low_pct]
} -result {3.900 -2.100}

test benches-6.2 {a sink falling with the supply reads its largest rise at 3.0 V and its largest fall at 3.6 V} -body {
    list [figure iref iref_falling.spice dev_high_pct] [figure iref iref_falling.spice dev_low_pct]
} -result {1.500 -3.300}

test benches-6.3 {a rise of 5.04 % reads just past the 5 % of iref_line_high} -body {
    list [figure iref iref_high_past.spice dev_high_pct] [figure iref iref_high_past.spice dev_low_pct]
} -result {5.040 -1.500}

test benches-6.4 {a fall of 5.04 % reads just past the -5 % of iref_line_low} -body {
    list [figure iref iref_low_past.spice dev_high_pct] [figure iref iref_low_past.spice dev_low_pct]
} -result {1.500 -5.040}

test benches-6.5 {the 3.3 V point is found by its voltage in a sweep that starts at 3.1 V} -body {
    variant iref iref_from_3v1 {dc vsupply 3.0 3.6 0.05} {dc vsupply 3.1 3.6 0.05}
    list [figure iref_from_3v1 iref_rising.spice dev_high_pct] [figure iref_from_3v1 iref_rising.spice dev_low_pct]
} -result {3.900 -1.400}

test benches-6.6 {a sweep with no 3.3 V point prints no deviation} -body {
    variant iref iref_no_nominal {dc vsupply 3.0 3.6 0.05} {dc vsupply 3.0 3.6 0.07}
    set lines [simulate iref_no_nominal iref_rising.spice]
    list [figures $lines dev_high_pct] [figures $lines dev_low_pct] \
        [llength [lsearch -all $lines "*sweep has no 3.3 V point*"]]
} -result {{} {} 1}

test benches-6.7 {a sink that is zero at 3.3 V and 0.5 uA elsewhere is refused and prints no deviation} -body {
    set lines [simulate iref iref_zero_at_nominal.spice]
    list [figures $lines dev_high_pct] [figures $lines dev_low_pct] \
        [said $lines "refused at point 6 (3.3 V): the IOUT current is 0 uA"] [said $lines "operating point is refused"]
} -result {{} {} 1 1}

test benches-6.8 {a stand-in that shorts IOUT fails the sweep and prints no deviation} -body {
    set lines [simulate iref iref_shorted.spice]
    list [figures $lines dev_high_pct] [figures $lines dev_low_pct] \
        [expr {[llength [lsearch -all $lines "*singular matrix*"]] > 0}]
} -result {{} {} 1}

test benches-6.9 {the iref bench prints no figure when the cell is missing} -body {
    set lines [simulate iref ""]
    list [figures $lines dev_high_pct] [figures $lines dev_low_pct] \
        [llength [lsearch -all $lines "*unknown subckt*hb_iref*"]]
} -result {{} {} 1}

# startup
test benches-7.1 {a reference that settles before the 90 % point reads 0 at both ramps} -body {
    ramps startup_early.spice settle_us
} -result {0.000000e+00 0.000000e+00}

test benches-7.2 {a reference that enters the band 39 us after the 90 % point reads 39 us at both ramps} -body {
    lmap ramp {10 1000} {near [figure startup startup_late.spice settle_us [list ramp_us $ramp]] 39.0 0.2}
} -result {39.0 39.0}

test benches-7.3 {a reference that enters the band 100.5 us after the 90 % point reads just past the 100 us of iref_startup} -body {
    lmap ramp {10 1000} {near [figure startup startup_past.spice settle_us [list ramp_us $ramp]] 100.5 0.2}
} -result {100.5 100.5}

test benches-7.4 {a reference that rings out of the band and back reads its last entry, 30 us} -body {
    lmap ramp {10 1000} {near [figure startup startup_ringing.spice settle_us [list ramp_us $ramp]] 30.0 0.2}
} -result {30.0 30.0}

test benches-7.5 {a settled reference reads its current at the end of the run} -body {
    lmap ramp {10 1000} {figure startup startup_late.spice iout_ua [list ramp_us $ramp]}
} -result {0.500 0.500}

# A dead reference is also dead at the op, so its band is around picoamps and it settles on
# that band at 95 % of the supply. Only iref_started can fail it.
test benches-7.6 {a dead reference at 1.65 pA settles on its own band and reads below the 0.2 uA of iref_started} -body {
    set settle [lmap ramp {10 1000} {figure startup startup_dead.spice settle_us [list ramp_us $ramp]}]
    set started [lmap ramp {10 1000} {
        expr {[lindex [figures [simulate startup startup_dead.spice [list ramp_us $ramp]] iout_ua] 0] < 0.2}
    }]
    list $settle $started
} -result {{0.500 50.000} {1 1}}

test benches-7.7 {a reference that ends outside the band prints its current but no settling time} -body {
    list [ramps startup_outside.spice settle_us] \
        [lmap ramp {10 1000} {figure startup startup_outside.spice iout_ua [list ramp_us $ramp]}]
} -result {{{} {}} {0.400 0.400}}

test benches-7.8 {a reference with no current at the op prints no settling time} -body {
    ramps startup_no_operating_point.spice settle_us
} -result {{} {}}

test benches-7.9 {the startup bench prints no figure when the cell is missing} -body {
    set lines [simulate startup "" {ramp_us 10}]
    list [figures $lines settle_us] [figures $lines iout_ua] \
        [llength [lsearch -all $lines "*unknown subckt*hb_iref*"]]
} -result {{} {} 1}

test benches-7.10 {the startup bench prints no figure when ramp_us is not given} -body {
    set lines [simulate startup startup_late.spice]
    list [figures $lines settle_us] [figures $lines iout_ua]
} -result {{} {}}

# hb_nmccb decks
test benches-8.1 {the hb_nmccb benches netlist} -body {
    lmap bench $amplifier_benches {lindex [netlist [file join $root bench ${bench}_tb.sch]] 0}
} -result {0 0 0 0 0 0}

test benches-8.2 {the loop deck breaks the follower between OUT and INN, and every other deck ties INN to OUT} -body {
    lmap bench $amplifier_benches {instances $bench}
} -result {{{x1 INP INN OUT VDD GND hb_nmccb}} {{x1 INP OUT OUT VDD GND hb_nmccb}} {{x1 INP OUT OUT VDD GND hb_nmccb}} {{x1 INP OUT OUT VDD GND hb_nmccb}} {{x1 INP OUT OUT VDD GND hb_nmccb}} {{x1 INP OUT OUT VDD GND hb_nmccb}}}

test benches-8.3 {the loop probe is a voltage source from OUT to INN and a current source into OUT} -body {
    lsearch -all -inline -regexp [split [read_file [deck loop]] \n] {^[VI]probe }
} -result {{Vprobe INN OUT dc 0 ac 1} {Iprobe GND OUT dc 0 ac 0}}

test benches-8.4 {no hb_nmccb deck carries models, includes, subcircuits or a seed} -body {
    set found {}
    foreach bench $amplifier_benches {
        foreach line [split [read_file [deck $bench]] \n] {
            if {[regexp -nocase {^\s*\.(lib|include|inc|model|subckt)\M|seed} $line]} {
                lappend found "$bench: $line"
            }
        }
    }
    set found
} -result {}

test benches-8.5 {every hb_nmccb deck is fed from vdd, loads OUT with cload, holds INP at half the supply and runs one thread} -body {
    lmap bench $amplifier_benches {
        set text [read_file [deck $bench]]
        list [regexp -line {^Vsupply VDD GND .*\{vdd\}} $text] \
            [regexp -line {^Cload OUT GND \{cload\}} $text] \
            [regexp -line {^(Vin INP GND .*\{vdd/2\}|Ehalf INP GND VDD GND 0\.5)} $text] \
            [regexp -line {^set num_threads=1$} $text]
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test benches-8.6 {the powerup deck ramps the supply from zero with no initial conditions} -body {
    set text [read_file [deck powerup]]
    list [regexp -line {^Vsupply VDD GND dc \{vdd\} pwl\(0 0 } $text] \
        [regexp -nocase {\muic\M} $text] [regexp -line -nocase {^\s*\.(ic|nodeset)\M} $text]
} -result {1 0 0}

test benches-8.7 {the loop deck sweeps 1 mHz to 1 GHz in each of its three runs, and the step deck steps at most 10 ns} -body {
    set step [lmap line [split [read_file [deck step]] \n] {string trim $line}]
    list [llength [lsearch -all [split [read_file [deck loop]] \n] {  ac dec 100 1m 1g}]] \
        [lsearch -all -inline $step {tran 10n *}]
} -result {3 {{tran 10n 181u 0 10n}}}

# loop
# Hand figures of the two-pole stand-ins, A0 = 1e5 with poles f1 = 10 Hz and f2: the crossing
# solves (1 + f^2/f1^2)(1 + f^2/f2^2) = A0^2, the margin is 180 - atan(f/f1) - atan(f/f2), and
# the closed loop's peak is K/sqrt(S^2 P K - S^4 P^2/4) with K = 1 + A0, P = w1 w2, S = 1/w1 + 1/w2.
test benches-9.1 {poles at 10 Hz and 1.5 MHz read 100 dB, 0.866 MHz, 60.00 degrees and 0.280 dB} -body {
    lassign [readings loop nmccb_two_pole.spice {gain_db gbw_mhz pm_deg peaking_db}] gain gbw margin peaking
    list $gain [near $gbw 0.866 0.001] [near $margin 60.00 0.01] [near $peaking 0.280 0.002]
} -result {100.000 0.866 60.0 0.28}

# The loop gain is 3 dB down where 1 + f^2/f1^2 = 2 with the second pole five decades above,
# so at 10 Hz. The bench interpolates in dB against log frequency between points 2.3 % apart,
# where the curve still bends, and reads 9.976 Hz.
test benches-9.12 {poles at 10 Hz and 1.5 MHz put the dominant pole at 10.00 Hz} -body {
    near [figure loop nmccb_two_pole.spice pole_hz] 10.00 0.03
} -result 10.0

test benches-9.13 {a loop gain that never falls 3 dB prints no dominant pole} -body {
    figures [simulate loop nmccb_attenuator.spice] pole_hz
} -result {}

test benches-9.2 {a second pole at 595.7 kHz peaks 2.950 dB, inside the 3 dB of peaking} -body {
    near [figure loop nmccb_peaking_inside.spice peaking_db] 2.950 0.002
} -result 2.95

test benches-9.3 {a second pole at 579.4 kHz peaks 3.050 dB, just past the 3 dB of peaking} -body {
    near [figure loop nmccb_peaking_past.spice peaking_db] 3.050 0.002
} -result 3.05

# Tian: with 10 kOhm out and 10 kOhm into INN the loop gain is A0/2. Voltage injection alone
# reads A0 + 1 and current injection alone 1 + A0, both 100 dB.
test benches-9.4 {an output resistance equal to the INN input resistance reads the loop gain 6.021 dB down} -body {
    figure loop nmccb_loaded.spice gain_db
} -result 93.979

# |A| = 1 solved on a grid of 2000 points a decade gives crossings at 1.1830, 2.2491 and 3.3884 MHz.
test benches-9.5 {a loop gain with a pole pair above its crossing crosses 0 dB three times and prints no margin} -body {
    set lines [simulate loop nmccb_resonant.spice]
    list [near [format %.3f [figures $lines gbw_mhz]] 1.183 0.001] [figures $lines pm_deg] \
        [said $lines "crosses 0 dB more than once"]
} -result {1.183 {} 1}

test benches-9.6 {a follower with its inputs swapped has a positive loop and prints no margin} -body {
    set lines [simulate loop nmccb_swapped.spice]
    list [figures $lines pm_deg] [said $lines "not positive at the lowest frequency"]
} -result {{} 1}

# 180 - atan(fc/10 Hz) - 2 atan(fc/300 kHz) at fc = 381.77 kHz
test benches-9.7 {a third pole that makes the follower diverge reads a margin of -13.68 degrees} -body {
    near [figure loop nmccb_diverging.spice pm_deg] -13.68 0.01
} -result -13.68

test benches-9.8 {a loop gain of 0.5 reads -6.021 dB and prints no crossing} -body {
    set lines [simulate loop nmccb_attenuator.spice]
    list [format %.3f [figures $lines gain_db]] [figures $lines gbw_mhz] [figures $lines pm_deg] \
        [said $lines "not above 0 dB at the lowest frequency"]
} -result {-6.021 {} {} 1}

test benches-9.9 {a loop gain still 20 dB above 0 dB at 1 GHz prints no crossing} -body {
    set lines [simulate loop nmccb_wideband.spice]
    list [format %.3f [figures $lines gain_db]] [figures $lines gbw_mhz] [figures $lines pm_deg] \
        [said $lines "stays above 0 dB"]
} -result {180.000 {} {} 1}

test benches-9.10 {the loop bench prints no figure when OUT is open inside the cell} -body {
    readings loop nmccb_open_output.spice {gain_db gbw_mhz pm_deg peaking_db}
} -result {{} {} {} {}}

test benches-9.11 {the loop bench prints no figure when the cell is missing} -body {
    set lines [simulate loop ""]
    list [lmap name {gain_db gbw_mhz pm_deg peaking_db} {figures $lines $name}] [said $lines "unknown subckt"]
} -result {{{} {} {} {}} 1}

# |A| = 1 solved on a grid of 2000 points a decade gives crossings at 0.7914 and 3.810 MHz. Well
# between 10 Hz and 30 MHz the two paths sit near -90 and +90 degrees, so |A| is near
# |1 MHz/f - f/3 MHz|, which is 1 at 0.791 MHz.
test benches-9.14 {a loop gain that dips below 0 dB and comes back crosses twice and prints its first crossing but no margin} -body {
    set lines [simulate loop nmccb_two_crossings.spice]
    list [near [format %.3f [figures $lines gbw_mhz]] 0.791 0.001] [figures $lines pm_deg] \
        [said $lines "crosses 0 dB more than once"]
} -result {0.791 {} 1}

# The lead stand-ins have 20 dB, a pole at f1 = 1 MHz and a right-half-plane pole at f2, which
# turns the phase up by atan(f/f2) while the gain falls as for two ordinary poles. The crossing
# solves (1 + f^2/f1^2)(1 + f^2/f2^2) = 100, and the phase there is atan(f/f2) - atan(f/f1).
# f2 = 0.97 MHz crosses at 2.9546 MHz with +0.524 degrees, a margin of 180.524, and f2 = 1.03 MHz
# at 3.0446 MHz with -0.508 degrees, a margin of 179.492. Both followers are unstable, which the
# loop gain alone does not show.
test benches-9.18 {a right-half-plane pole at 0.97 MHz lifts the phase to +0.524 degrees at the crossing and prints the crossing but no margin} -body {
    set lines [simulate loop nmccb_lead_above.spice]
    list [near [format %.3f [figures $lines gbw_mhz]] 2.955 0.001] [figures $lines pm_deg] \
        [said $lines "loop phase is above 0 degrees at the crossing"]
} -result {2.955 {} 1}

test benches-9.19 {a right-half-plane pole at 1.03 MHz leaves the phase at -0.508 degrees at the crossing and reads a margin of 179.49 degrees} -body {
    set lines [simulate loop nmccb_lead_below.spice]
    list [near [format %.3f [figures $lines gbw_mhz]] 3.045 0.001] \
        [near [format %.3f [figures $lines pm_deg]] 179.49 0.01] [said $lines "above 0 degrees"]
} -result {3.045 179.49 0}

# Five poles at f0 = 100 kHz under 60 dB cross where (1 + f^2/f0^2)^(5/2) = 1000, at 385.3 kHz,
# with the phase at -5 atan(3.853) = -377.26 degrees. A phase wrapped into +-180 degrees would
# read -17.26 there and give a margin of 162.74, which passes the row.
test benches-9.20 {five poles at 100 kHz under 60 dB keep the phase past -360 degrees and read a margin of -197.26 degrees} -body {
    near [figure loop nmccb_five_poles.spice pm_deg] -197.26 0.01
} -result -197.26

# loop broken ideally
# The second simulation for the loaded stand-ins drives INN from a source of its own. A second
# copy of the stand-in hangs its inputs on OUT beside Cload, so OUT carries the load that INN puts
# on it in the closed loop. ngspice finds the crossing on a grid of 10000 points a decade.
write_file [deck open_loop] {* hb_nmccb loop broken at INN by an ideal source
Vsupply VDD GND {vdd}
Vin INP GND {vdd/2}
Vtest INN GND dc {vdd/2} ac 1
x1 INP INN OUT VDD GND hb_nmccb
x2 OUT OUT COPY VDD GND hb_nmccb
Cload OUT GND {cload}
.param cload=100p
.control
set num_threads=1
ac dec 10000 1m 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let phase = cph(loop) * 180 / pi
let gain_db = loop_db[0]
print gain_db
meas ac crossing when loop_db=0
let gbw_mhz = crossing / 1e6
print gbw_mhz
meas ac phase_at find phase at=crossing
let pm_deg = 180 + phase_at
print pm_deg
.endc
.end
}

test benches-9.15 {broken ideally, nmccb_loaded reads 93.979 dB, 0.336 MHz and 30.862 degrees and nmccb_loaded_rc 100 dB, 0.272 MHz and 41.414 degrees} -body {
    lmap standin {nmccb_loaded.spice nmccb_loaded_rc.spice} {readings open_loop $standin {gain_db gbw_mhz pm_deg}}
} -result {{93.979 0.336 30.862} {100.000 0.272 41.414}}

# Figures from 9.15. The INN load of nmccb_loaded_rc draws current from the probe only at
# frequency, so its gain stays 100 dB while its crossing and margin rest on ib and the 2 vb ib
# term of Tian's combination.
test benches-9.16 {10 kOhm out and 10 kOhm into INN read the 0.336 MHz and 30.86 degrees of the ideally broken loop} -body {
    lassign [readings loop nmccb_loaded.spice {gbw_mhz pm_deg}] gbw margin
    list $gbw [near $margin 30.86 0.01]
} -result {0.336 30.86}

test benches-9.17 {10 kOhm out and 5 kOhm and 400 pF into INN read the 100 dB, 0.272 MHz and 41.41 degrees of the ideally broken loop} -body {
    lassign [readings loop nmccb_loaded_rc.spice {gain_db gbw_mhz pm_deg}] gain gbw margin
    list $gain $gbw [near $margin 41.41 0.01]
} -result {100.000 0.272 41.41}

# step
# One-pole stand-ins settle at tau ln(100 G) with tau = R C / (1 + A0) and G = A0 / (1 + A0).
test benches-10.1 {a closed-loop time constant of 2.160 us settles in 9.947 us, inside the 10 us of settling} -body {
    near [figure step nmccb_settle_inside.spice settle_us] 9.947 0.005
} -result 9.947

test benches-10.2 {a closed-loop time constant of 2.180 us settles in 10.039 us, just past the 10 us of settling} -body {
    near [figure step nmccb_settle_past.spice settle_us] 10.039 0.005
} -result 10.039

# exp(-pi z / sqrt(1 - z^2)) with z = S P / (2 sqrt(P K)), as in the loop cases
test benches-10.3 {a second pole at 658.3 kHz overshoots 24.80 %, inside the 25 % of overshoot} -body {
    near [figure step nmccb_overshoot_inside.spice overshoot_pct] 24.80 0.02
} -result 24.8

test benches-10.4 {a second pole at 645.6 kHz overshoots 25.20 %, just past the 25 % of overshoot} -body {
    near [figure step nmccb_overshoot_past.spice overshoot_pct] 25.20 0.02
} -result 25.2

test benches-10.5 {a follower that would settle at 92 us prints no settling time and no slew rate} -body {
    set lines [simulate step nmccb_never_settles.spice]
    list [figures $lines settle_us] [figures $lines slew_vus] \
        [said $lines "ends the 10 mV step outside its band"] [said $lines "no slew rate printed"]
} -result {{} {} 1 2}

# A damping ratio of 0.002 at 2.36 MHz overshoots exp(-0.002 pi) and settles after 155 us.
test benches-10.6 {a follower that rings with a damping ratio of 0.002 overshoots 99.37 % and prints no settling time} -body {
    set lines [simulate step nmccb_ringing.spice]
    list [near [format %.3f [figures $lines overshoot_pct]] 99.37 0.05] [figures $lines settle_us]
} -result {99.37 {}}

test benches-10.7 {a diverging follower prints no settling time and no slew rate, and its overshoot is past 25 %} -body {
    set lines [simulate step nmccb_diverging.spice]
    list [expr {[figures $lines overshoot_pct] > 25}] [figures $lines settle_us] [figures $lines slew_vus]
} -result {1 {} {}}

test benches-10.8 {an integrator charged with 0.5 uA and discharged with 0.3 uA into 1 pF slews 0.5 V/us up and 0.3 V/us down} -body {
    readings step nmccb_slew_rise.spice slew_vus
} -result {{0.500 0.300}}

test benches-10.9 {an integrator charged with 0.3 uA and discharged with 0.5 uA into 1 pF slews 0.3 V/us up and 0.5 V/us down} -body {
    readings step nmccb_slew_fall.spice slew_vus
} -result {{0.300 0.500}}

test benches-10.10 {the step bench prints no figure when OUT is open inside the cell} -body {
    set lines [simulate step nmccb_open_output.spice]
    list [lmap name {overshoot_pct settle_us slew_vus} {figures $lines $name}] [said $lines "DC step of the output"]
} -result {{{} {} {}} 1}

test benches-10.11 {the step bench prints no figure when the cell is missing} -body {
    set lines [simulate step ""]
    list [lmap name {overshoot_pct settle_us slew_vus} {figures $lines $name}] [said $lines "unknown subckt"]
} -result {{{} {} {}} 1}

# These stand-ins follow INP at once, so OUT moves along the 1 ns edge of Vin and enters the
# 0.1 mV band 1 - 0.1/5.1 or 1 - 0.1/14.9 of the way along it, 0.98 or 0.99 ns after 1 us.
# Their 1 V edges end far from INP and print no slew rate.
test benches-10.12 {DC steps of 0.51 and 1.49 of the input step are inside the DC-step check and print the step figures} -body {
    lmap standin {nmccb_dc_step_low_inside.spice nmccb_dc_step_high_inside.spice} {
        readings step $standin {overshoot_pct settle_us slew_vus}
    }
} -result {{0.000 0.001 {}} {0.000 0.001 {}}}

test benches-10.13 {DC steps of 0.49 and 1.51 of the input step are just past the DC-step check and print no step figures} -body {
    lmap standin {nmccb_dc_step_low_past.spice nmccb_dc_step_high_past.spice} {
        set lines [simulate step $standin]
        list [figures $lines overshoot_pct] [figures $lines settle_us] [said $lines "DC step of the output"]
    }
} -result {{{} {} 1} {{} {} 1}}

# The integrators slew from 20 % to 80 % of each edge, as in 10.8 and 10.9, so the edge that is
# printed is told by its rate, 0.5 V/us up and 0.3 V/us down.
test benches-10.14 {an output 10.5 mV above INP at the end of the rising edge and 9.5 mV at the end of the falling edge prints only the falling rate} -body {
    set lines [simulate step nmccb_slew_end_high.spice]
    list [lmap value [figures $lines slew_vus] {format %.3f $value}] [said $lines "no slew rate printed"]
} -result {0.300 1}

test benches-10.15 {an output 9.5 mV above INP at the end of the rising edge and 10.5 mV at the end of the falling edge prints only the rising rate} -body {
    set lines [simulate step nmccb_slew_end_low.spice]
    list [lmap value [figures $lines slew_vus] {format %.3f $value}] [said $lines "no slew rate printed"]
} -result {0.500 1}

# Each edge is judged for 60 us, up to the next edge or the end of the run. The integrators
# climb at their rate until they are within 2.6 mV of INP, so a rising edge at rate r ends
# 1 V - 60 us r short of its input when it has not yet arrived.
test benches-10.16 {an integrator that reaches the 10 mV band 24.75 us after the rising edge, later than 20 us, reads 0.04 V/us up and 0.3 V/us down} -body {
    set lines [simulate step nmccb_slew_late.spice]
    list [lmap value [figures $lines slew_vus] {format %.4f $value}] [said $lines "no slew rate printed"]
} -result {{0.0400 0.3000} 0}

test benches-10.17 {a rising edge that ends 9.5 mV short of INP at the end of its 60 us reads its rate of 0.01651 V/us} -body {
    set lines [simulate step nmccb_slew_window_inside.spice]
    list [lmap value [figures $lines slew_vus] {format %.5f $value}] [said $lines "no slew rate printed"]
} -result {{0.01651 0.30000} 0}

test benches-10.18 {a rising edge that ends 10.5 mV short of INP at the end of its 60 us prints the no-figure line and only the falling rate} -body {
    set lines [simulate step nmccb_slew_window_past.spice]
    list [lmap value [figures $lines slew_vus] {format %.4f $value}] \
        [said $lines "no slew rate printed for an edge that the output ends more than 10 mV from its input"]
} -result {0.3000 1}

# A transient that starts away from its op drifts through the 10 mV step. These stand-ins follow
# INP through one pole of 2.16 us, so against the op 10 mV up they settle in 2.16 us ln(100). A
# final value taken as the start plus the DC step carries what is left of the drift, 9.5 uV, and
# reads 2.16 us ln(10 mV / 90.5 uV) instead. Their 1 V edges take 2.16 us ln(4) from 20 % to 80 %.
test benches-10.19 {a follower 9.5 uV off its op when the step comes settles in 9.947 us against the op 10 mV up, where a final value from its start read 10.163 us} -body {
    variant step step_from_start {        let final = high} {        let final = output[start] + dc_step}
    lassign [readings step nmccb_drift_inside.spice {overshoot_pct settle_us slew_vus}] overshoot settle slew
    list $overshoot [near $settle 9.947 0.005] $slew [near [figure step_from_start nmccb_drift_inside.spice settle_us] 10.163 0.005]
} -result {0.000 9.947 {0.200 0.200} 10.163}

test benches-10.20 {a follower 9.5 uV off its op when the step comes prints its step figures, and one 10.5 uV above or below prints none and says why} -body {
    lmap standin {nmccb_drift_inside.spice nmccb_drift_past.spice nmccb_drift_below_past.spice} {
        set lines [simulate step $standin]
        list [llength [figures $lines overshoot_pct]] [llength [figures $lines settle_us]] [llength [figures $lines slew_vus]] \
            [said $lines "from its operating point when the step comes"]
    }
} -result {{1 1 2 0} {0 0 2 1} {0 0 2 1}}

# supply, offset and noise
test benches-11.1 {a cell that draws 20 uA from VDD reads 20 uA, and the 1.65 uA into its INP is not counted} -body {
    figure supply nmccb_quiet.spice idd_ua
} -result 20.000

test benches-11.2 {the supply bench prints no current when OUT is open inside the cell} -body {
    set lines [simulate supply nmccb_open_output.spice]
    list [figures $lines idd_ua] [said $lines "more than 100 mV from INP"]
} -result {{} 1}

test benches-11.3 {the supply bench prints no figure when the cell is missing} -body {
    set lines [simulate supply ""]
    list [figures $lines idd_ua] [said $lines "unknown subckt"]
} -result {{} 1}

# With A0 = 1e5 the follower reads (A0 vos - vdd/2) / (1 + A0).
test benches-12.1 {2 mV in series with INP reads 1.983 mV} -body {
    figure offset nmccb_quiet.spice vos_mv
} -result 1.983

test benches-12.2 {-3 mV in series with INP reads -3.016 mV} -body {
    figure offset nmccb_offset_negative.spice vos_mv
} -result -3.016

test benches-12.3 {an open OUT reads the whole -1650 mV from INP, far past the offset rows} -body {
    figure offset nmccb_open_output.spice vos_mv
} -result -1650.000

test benches-12.4 {the offset bench prints no figure when the cell is missing} -body {
    set lines [simulate offset ""]
    list [figures $lines vos_mv] [said $lines "unknown subckt"]
} -result {{} 1}

# sqrt(4 k T R) for 100 kOhm at 300.15 K is 40.714 nV/rtHz.
test benches-13.1 {100 kOhm in series with INP reads 40.714 nV/rtHz at 1 kHz} -body {
    figure noise nmccb_quiet.spice vn_1k_nv
} -result 40.714

test benches-13.2 {the noise bench prints no density when OUT is open inside the cell} -body {
    set lines [simulate noise nmccb_open_output.spice]
    list [figures $lines vn_1k_nv] [said $lines "more than 100 mV from INP"]
} -result {{} 1}

test benches-13.3 {the noise bench prints no figure when the cell is missing} -body {
    set lines [simulate noise ""]
    list [figures $lines vn_1k_nv] [said $lines "unknown subckt"]
} -result {{} 1}

# powerup
proc powerups {standin {parameters {}}} {
    lmap ramp {10 1000} {figures [simulate powerup $standin [list ramp_us $ramp {*}$parameters]] settle_us}
}

test benches-14.1 {a follower that tracks the ramp reads 0 at both ramps} -body {
    powerups nmccb_two_pole.spice
} -result {0.000000e+00 0.000000e+00}

# OUT = INP (1 - 0.02) at 9.8 us into its 10 us rise, and the band is 1 % of 3.3 V around 1.65 V.
test benches-14.2 {a follower that enters the band 150.5 us after the 90 % point reads just past the 150 us of powerup} -body {
    lmap ramp {10 1000} {near [figure powerup nmccb_powerup_past.spice settle_us [list ramp_us $ramp]] 150.5 0.1}
} -result {150.5 150.5}

test benches-14.3 {a follower that enters the band 149.5 us after the 90 % point reads 149.5 us} -body {
    lmap ramp {10 1000} {near [figure powerup nmccb_powerup_inside.spice settle_us [list ramp_us $ramp]] 149.5 0.1}
} -result {149.5 149.5}

test benches-14.4 {an output 32 mV above INP is inside the 33 mV band and reads 0} -body {
    powerups nmccb_band_inside.spice
} -result {0.000000e+00 0.000000e+00}

test benches-14.5 {an output 34 mV above INP is outside the 33 mV band and prints no settling time} -body {
    powerups nmccb_band_outside.spice
} -result {{} {}}

test benches-14.6 {the powerup bench prints no figure when OUT is open inside the cell} -body {
    powerups nmccb_open_output.spice
} -result {{} {}}

test benches-14.7 {the powerup bench prints no figure when the cell is missing} -body {
    set lines [simulate powerup "" {ramp_us 10}]
    list [figures $lines settle_us] [said $lines "unknown subckt"]
} -result {{} 1}

test benches-14.8 {the powerup bench prints no figure when ramp_us is not given} -body {
    figures [simulate powerup nmccb_powerup_past.spice] settle_us
} -result {}

# The band follows the corner's supply, 30 mV at 3.0 V and 36 mV at 3.6 V. simulate gives vdd
# twice, and ngspice keeps the later value.
test benches-14.9 {at 3.0 V an output 29 mV above INP reads 0 and one 31 mV above it prints no settling time} -body {
    lmap standin {nmccb_band_low_inside.spice nmccb_band_low_outside.spice} {powerups $standin {vdd 3.0}}
} -result {{0.000000e+00 0.000000e+00} {{} {}}}

test benches-14.10 {at 3.6 V an output 35 mV above INP reads 0 and one 37 mV above it prints no settling time} -body {
    lmap standin {nmccb_band_high_inside.spice nmccb_band_high_outside.spice} {powerups $standin {vdd 3.6}}
} -result {{0.000000e+00 0.000000e+00} {{} {}}}

# operating point
test benches-15.1 {every amplifier deck powers up in steps of 50 ns, starts the op from the bias lines it reached, keeps gmin stepping and checks the op} -body {
    lmap bench {loop step supply offset noise} {
        set lines [lmap line [split [read_file [deck $bench]] \n] {string trim $line}]
        list [expr {"tran 0.05u 200u 0 0.05u uic" in $lines}] \
            [expr {".nodeset v(x1.vbn)={vbn_start} v(x1.vbp)={vbp_start}" in $lines}] \
            [expr {"reset" in $lines}] [lsearch -all -inline $lines {.option gminsteps=*}] \
            [llength [lsearch -all $lines {shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_nmccb}]]
    }
} -result {{1 1 1 {{.option gminsteps=1}} 1} {1 1 1 {{.option gminsteps=1}} 1} {1 1 1 {{.option gminsteps=1}} 1} {1 1 1 {{.option gminsteps=1}} 1} {1 1 1 {{.option gminsteps=1}} 1}}

test benches-15.2 {the iref deck checks every point of its sweep, and the startup deck its op for the rails alone} -body {
    list [llength [lsearch -all [split [read_file [deck iref]] \n] {shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_iref}]] \
        [llength [lsearch -all [split [read_file [deck startup]] \n] {shell tclsh $ROOT/check/operating_point.tcl operating_point.raw}]]
} -result {1 1}

# At 3.0 V the follower of nmccb_quiet reads (1e5 * 2 mV - 1.5 V) / (1 + 1e5) = 1.985 mV.
test benches-15.3 {an inner node 90 mV above a 3.0 V supply is accepted and the offset printed} -body {
    figure offset nmccb_rail_inside.spice vos_mv {vdd 3.0}
} -result 1.985

test benches-15.4 {an inner node 110 mV above a 3.0 V supply is refused by every amplifier bench} -body {
    lmap {bench names} {loop {gain_db gbw_mhz pm_deg peaking_db} step {overshoot_pct settle_us slew_vus}
            supply idd_ua offset vos_mv noise vn_1k_nv} {
        set lines [simulate $bench nmccb_rail_past.spice {vdd 3.0}]
        list [concat {*}[lmap name $names {figures $lines $name}]] \
            [said $lines "v(x1.above) is 3.11 V, outside the rails by more than 0.1 V"] \
            [said $lines "operating point is refused"]
    }
} -result {{{} 1 1} {{} 1 1} {{} 1 1} {{} 1 1} {{} 1 1}}

test benches-15.5 {a block drawing 4 nA, as with its reference dead, is refused by every amplifier bench} -body {
    lmap {bench names} {loop {gain_db gbw_mhz pm_deg peaking_db} step {overshoot_pct settle_us slew_vus}
            supply idd_ua offset vos_mv noise vn_1k_nv} {
        set lines [simulate $bench nmccb_dead_reference.spice]
        list [concat {*}[lmap name $names {figures $lines $name}]] \
            [said $lines "the supply current is 0.004 uA, outside 6 uA to 50 uA"]
    }
} -result {{{} 1} {{} 1} {{} 1} {{} 1} {{} 1}}

test benches-15.6 {VBN 110 mV above VDD is refused by the iref bench at every point} -body {
    set lines [simulate iref iref_rail_past.spice]
    list [figures $lines dev_high_pct] [said $lines "v(vbn) is * V, outside the rails"] [said $lines "operating point is refused"]
} -result {{} 13 1}

test benches-15.7 {VBN 110 mV above VDD is refused by the startup bench at both ramps} -body {
    lmap ramp {10 1000} {
        set lines [simulate startup startup_rail_past.spice [list ramp_us $ramp]]
        list [figures $lines settle_us] [figures $lines iout_ua] [said $lines "operating point is refused"]
    }
} -result {{{} {} 1} {{} {} 1}}

# The step bench solves a second op with INP 10 mV up for the DC step, and checks it too.
test benches-15.8 {a node 99 mV above a 3.0 V supply in the op 10 mV up is accepted and the step figures printed} -body {
    set lines [simulate step nmccb_rail_high_inside.spice {vdd 3.0}]
    list [llength [figures $lines overshoot_pct]] [llength [figures $lines settle_us]] [said $lines "refused"]
} -result {1 1 0}

test benches-15.9 {a node 101 mV above a 3.0 V supply in the op 10 mV up alone is refused} -body {
    set lines [simulate step nmccb_rail_high_past.spice {vdd 3.0}]
    list [figures $lines overshoot_pct] [figures $lines settle_us] [figures $lines slew_vus] \
        [said $lines "v(x1.above) is 3.101 V, outside the rails by more than 0.1 V"] \
        [said $lines "operating point 10 mV up is refused"]
} -result {{} {} {} 1 1}

# The amplifier benches and the powerup bench hold every node of their power-up within 2 V of
# the rails. The stand-ins kick an inner node below VSS from 50 us to 51 us of every transient.
test benches-15.11 {every amplifier deck and the powerup deck check their power-up for the rails} -body {
    lmap bench $amplifier_benches {
        llength [lsearch -all [split [read_file [deck $bench]] \n] {shell tclsh $ROOT/check/operating_point.tcl power_up.raw}]
    }
} -result {1 1 1 1 1 1}

proc power_up_figures {standin} {
    set result {}
    foreach {bench names parameters} {loop {gain_db gbw_mhz pm_deg peaking_db} {} step {overshoot_pct settle_us} {}
            supply idd_ua {} offset vos_mv {} noise vn_1k_nv {} powerup settle_us {ramp_us 10} powerup settle_us {ramp_us 1000}} {
        set lines [simulate $bench $standin $parameters]
        lappend result [llength [concat {*}[lmap name $names {figures $lines $name}]]] [said $lines "because the power-up leaves the rails"]
    }
    return $result
}

test benches-15.12 {a node 1.99 V below VSS in the power-up is accepted, and every bench prints its figures} -body {
    power_up_figures nmccb_kick_inside.spice
} -result {4 0 2 0 1 0 1 0 1 0 1 0 1 0}

test benches-15.13 {a node 2.01 V below VSS in the power-up is refused, and every bench says so in place of its figures} -body {
    power_up_figures nmccb_kick_past.spice
} -result {0 1 0 1 0 1 0 1 0 1 0 1 0 1}

# waveforms
# The loop and step benches write ASCII tables beside their logs for scripts/plot_nmccb.py. Each
# test removes the tables first, so what it reads was written by its own run.
proc table {name} {
    set lines [split [string trimright [read_file [file join $::work $name]] \n] \n]
    list [regexp -all -inline {\S+} [lindex $lines 0]] [expr {[llength $lines] - 1}] \
        [lmap value [regexp -all -inline {\S+} [lindex $lines 1]] {format %.4g $value}] \
        [lmap value [regexp -all -inline {\S+} [lindex $lines end]] {format %.4g $value}]
}

proc remove_tables {} {
    file delete [file join $::work loop_gain.txt] [file join $::work closed_loop.txt] [file join $::work step.txt]
}

# The sweep has 100 points a decade from 1 mHz to 1 GHz. The stand-in of benches-9.1 reads
# -atan(1 mHz / 10 Hz) at 1 mHz and 100 dB - 160 dB - 56.5 dB at 1 GHz, and its follower
# A0 / (1 + A0) with its pole near 1 MHz.
test benches-16.1 {the loop bench writes the loop gain and the closed loop at each of its 1201 frequencies} -body {
    remove_tables
    simulate loop nmccb_two_pole.spice
    list [table loop_gain.txt] [table closed_loop.txt]
} -result {{{frequency loop_db phase} 1201 {0.001 100 -0.00573} {1e+09 -116.5 -179.9}} {{frequency closed_db closed_deg} 1201 {0.001 -8.686e-05 -5.73e-08} {1e+09 -116.5 -179.9}}}

test benches-16.2 {the step bench writes INP and OUT from 0 to 181 us} -body {
    remove_tables
    simulate step nmccb_slew_rise.spice
    lassign [table step.txt] names rows first last
    list $names [expr {$rows > 18100}] $first $last
} -result {{time input output} 1 {0 1.65 1.65} {0.000181 1.15 1.15}}

test benches-16.3 {a loop or step bench whose operating point is refused writes no waveform} -body {
    remove_tables
    simulate loop nmccb_rail_past.spice {vdd 3.0}
    simulate step nmccb_rail_past.spice {vdd 3.0}
    lmap name {loop_gain.txt closed_loop.txt step.txt} {file exists [file join $work $name]}
} -result {0 0 0}

# A bench deck on the schematic netlists at one corner of studies/corners.sh, built as
# studies/nmccb_crossings.sh builds it and run in a folder of its own with the same start-up file.
proc corner_run {bench name process res cap temp vdd} {
    set folder [file join $::work ${bench}_$name]
    file mkdir $folder
    set here [pwd]
    cd $::root
    set status [catch {exec bash -c {source studies/corners.sh && bench_deck "$@"} bash "$bench at $name" \
        [deck $bench] 1 $process $res $cap $temp $vdd {} cells/hb_iref.spice cells/hb_nmccb.spice \
        > [file join $folder run.sp]} message]
    cd $here
    if {$status} {
        return [list "bench_deck failed: $message"]
    }
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    set lines [lrange [run ngspice -b run.sp] 1 end]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    return $lines
}

# At ss, -40 C, 3.0 V with low passives the op once came from source stepping, which found 42 kV
# on the reference's resistor string and 0.0028 uA from the supply, and the bench printed no
# figure.
test benches-15.10 {the loop bench on the schematic at the crossing ss_cold_low prints its gbw, and reaches its op without source stepping} -body {
    set lines [corner_run loop ss_cold_low ss low low -40 3.0]
    list [llength [figures $lines gbw_mhz]] [said $lines "refused"] [said $lines "source stepping"]
} -result {1 0 0}

# Source stepping stopped short of the op at every corner, and the step bench then judged its
# 10 mV step against a start that was still drifting.
test benches-15.14 {the step, supply and noise benches on the schematic at the crossing ss_cold_low print their figures, and reach their op without source stepping} -body {
    lmap {bench name} {step settle_us supply idd_ua noise vn_1k_nv} {
        set lines [corner_run $bench ss_cold_low ss low low -40 3.0]
        list [llength [figures $lines $name]] [said $lines "refused"] [said $lines "source stepping"] [said $lines "gmin stepping completed"]
    }
} -result {{1 0 0 3} {1 0 0 1} {1 0 0 2}}

# In steps of 1 us the step bench's power-up at tt took V1R to -72 kV, and the loop bench's at
# ss_hot to 83 kV, both with 100 pF.
test benches-15.15 {the step bench at tt and the loop bench at ss_hot power up on the schematic within the rails and print their figures} -body {
    lmap {bench name corner} {step settle_us {tt tt typical typical 27 3.3} loop gbw_mhz {ss_hot ss high high 125 3.0}} {
        set lines [corner_run $bench {*}$corner]
        list [llength [figures $lines $name]] [said $lines "leaves the rails"] [said $lines "transient refused"]
    }
} -result {{1 0 0} {1 0 0}}

# A skipped test is never a pass.
set passed [expr {$tcltest::numTests(Failed) == 0 && $tcltest::numTests(Skipped) == 0}]
cleanupTests
exit [expr {!$passed}]
