# Argument checks and routing balance of hbprim::mimarray, with one Magic run.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require hbprim

# The test cell is read in an interpreter of its own, so its layout and devices procs stay
# out of this one.
interp create cell
cell eval [list set auto_path $auto_path]
cell eval {package require hbprim}
cell eval [list source [file join $root cells hb_prim_mim.tcl]]
set cell_arguments [cell eval {set arguments}]
set cell_map [dict get $cell_arguments -map]

proc plan {args} {
    hbprim::mimarray_plan $args
    return accepted
}

# Runs the planner on the test cell's arguments with some of them replaced.
proc cell_plan {args} {
    hbprim::mimarray_plan [dict merge $::cell_arguments $args]
    return accepted
}

proc map_set {map r c name} {
    lset map $r $c $name
    return $map
}

set small {-map {{A}} -nets {A TOP}}

# test cell
test mimarray-1.1 {the test cell's arguments are accepted} -body {
    set plan [hbprim::mimarray_plan $cell_arguments]
    list [dict get $plan rows] [dict get $plan columns] [dict get $plan count]
} -result {6 6 {A 4 B 12}}

test mimarray-1.2 {the test cell's devices hold 4 TA units, 12 TB units and 20 dummies on BOT} -body {
    set tally {}
    foreach line [cell eval devices] {
        lassign $line name top bottom model width length
        dict incr tally "$top $bottom $model $width $length"
    }
    set tally
} -result {{BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10} 20 {TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10} 12 {TA BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10} 4}

test mimarray-1.3 {the devices are numbered XC1 to XC36 in map order} -body {
    set lines [cell eval devices]
    list [lindex $lines 0 0] [lindex $lines end 0] [lindex $lines 8 1]
} -result {XC1 XC36 TA}

test mimarray-1.4 {both groups of the test cell have half a lane per unit} -body {
    dict get [hbprim::mimarray_plan $cell_arguments] balance
} -result {A 0.5 B 0.5}

test mimarray-1.5 {every lane of the test cell has the same length} -body {
    set drawn [hbprim::mimarray_shapes [hbprim::mimarray_plan $cell_arguments]]
    set lengths {}
    foreach shape [dict get $drawn shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "m4" && abs($x1 - $x0 - [hbprim::rule mim_lane_width]) < 1e-6} {
            lappend lengths [format %.3f [expr {$y1 - $y0}]]
        }
    }
    list [llength $lengths] [lsort -unique $lengths]
} -result {8 75.000}

test mimarray-1.6 {the TA and TB spines have the same length per unit} -body {
    set drawn [hbprim::mimarray_shapes [hbprim::mimarray_plan $cell_arguments]]
    lmap {net units} {TA 4 TB 12} {
        lassign [lindex [dict get $drawn pins $net] 0] layer x0 y0 x1 y1
        format %.2f [expr {($x1 - $x0) / $units}]
    }
} -result {4.79 4.79}

test mimarray-1.7 {every shape of an array of odd unit sizes lies on the 5 nm grid} -body {
    set drawn [hbprim::mimarray_shapes [hbprim::mimarray_plan [dict merge $cell_arguments {-w 10.005 -l 1.005 -at {0.005 -2.5}}]]]
    set off {}
    foreach shape [dict get $drawn shapes] {
        foreach value [lrange $shape 1 end] {
            if {[catch {hbprim::units $value}]} {
                lappend off $shape
                break
            }
        }
    }
    set off
} -result {}

# unit size
test mimarray-2.1 {a unit W of 0.995 um is refused} -body {
    plan -w 0.995 {*}$small
} -returnCodes error -result {hbprim: MIM unit W of 0.995 um is under the cap_mim_m3_1 minimum of 1.0 um (capm.1)}

test mimarray-2.2 {a unit W of 1.0 um is accepted} -body {
    plan -w 1.0 {*}$small
} -result accepted

test mimarray-2.3 {a unit L of 0.995 um is refused} -body {
    plan -l 0.995 {*}$small
} -returnCodes error -result {hbprim: MIM unit L of 0.995 um is under the cap_mim_m3_1 minimum of 1.0 um (capm.1)}

test mimarray-2.4 {a unit L of 1.0 um is accepted} -body {
    plan -l 1.0 {*}$small
} -result accepted

test mimarray-2.5 {a unit W of 10.0025 um is off the grid} -body {
    plan -w 10.0025 {*}$small
} -returnCodes error -result {hbprim: 10.0025 um is off the 5 nm grid}

test mimarray-2.6 {a unit L of 10.0025 um is off the grid} -body {
    plan -l 10.0025 {*}$small
} -returnCodes error -result {hbprim: 10.0025 um is off the 5 nm grid}

test mimarray-2.7 {a unit of 10.005 um by 1.005 um is on the grid} -body {
    plan -w 10.005 -l 1.005 {*}$small
} -result accepted

test mimarray-2.8 {a negative W is refused} -body {
    plan -w -10 {*}$small
} -returnCodes error -result {hbprim: W must be a positive number, not '-10'}

test mimarray-2.9 {a unit W of 1,5 with a decimal comma is refused} -body {
    plan -w 1,5 {*}$small
} -returnCodes error -result {hbprim: W must be a positive number, not '1,5'}

test mimarray-2.10 {a unit W of NaN is refused with the library's message} -body {
    plan -w NaN {*}$small
} -returnCodes error -result {hbprim: W must be a positive number, not 'NaN'}

test mimarray-2.11 {a unit W of 1000000.005 um is over the 1e6 um bound} -body {
    plan -w 1000000.005 {*}$small
} -returnCodes error -result {hbprim: W must be a positive number, not '1000000.005'}

test mimarray-2.12 {a unit L of 1,5 with a decimal comma is refused} -body {
    plan -l 1,5 {*}$small
} -returnCodes error -result {hbprim: L must be a positive number, not '1,5'}

test mimarray-2.13 {a unit L of NaN is refused with the library's message} -body {
    plan -l NaN {*}$small
} -returnCodes error -result {hbprim: L must be a positive number, not 'NaN'}

test mimarray-2.14 {a unit L of 0 is refused as not positive} -body {
    plan -l 0 {*}$small
} -returnCodes error -result {hbprim: L must be a positive number, not '0'}

test mimarray-2.15 {a unit L of 1000000.005 um is over the 1e6 um bound} -body {
    plan -l 1000000.005 {*}$small
} -returnCodes error -result {hbprim: L must be a positive number, not '1000000.005'}

test mimarray-2.16 {a unit of 1e6 um by 1e6 um is planned} -body {
    plan -w 1000000 -l 1000000 {*}$small
} -result accepted

test mimarray-2.17 {a unit W 2e-9 um off the grid is refused} -body {
    plan -w 10.000000002 {*}$small
} -returnCodes error -result {hbprim: 10.000000002 um is off the 5 nm grid}

test mimarray-2.18 {a unit W 5e-10 um off the grid is within the tolerance and accepted} -body {
    plan -w 10.0000000005 {*}$small
} -result accepted

test mimarray-2.19 {a unit L 2e-9 um off the grid is refused} -body {
    plan -l 10.000000002 {*}$small
} -returnCodes error -result {hbprim: 10.000000002 um is off the 5 nm grid}

test mimarray-2.20 {a unit L 5e-10 um off the grid is within the tolerance and accepted} -body {
    plan -l 10.0000000005 {*}$small
} -result accepted

test mimarray-2.21 {a unit W of 0 is refused as not positive} -body {
    plan -w 0 {*}$small
} -returnCodes error -result {hbprim: W must be a positive number, not '0'}

# map
test mimarray-3.1 {a ragged map is refused} -body {
    plan -map {{A B A} {B A}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: map row 1 holds 2 units where row 0 holds 3, so the map is ragged}

test mimarray-3.2 {an empty map is refused} -body {
    plan -map {} -nets {A TA}
} -returnCodes error -result {hbprim: -map must be a list of rows of group names, not ''}

test mimarray-3.3 {a group in -nets with no unit in the map is refused} -body {
    plan -map {{A A}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: group B in -nets has no unit in the map}

test mimarray-3.4 {a map group with no net is refused} -body {
    plan -map {{A C A}} -nets {A TA}
} -returnCodes error -result {hbprim: map group C in row 0 has no net in -nets}

test mimarray-3.5 {the test map with one TA unit swapped with the TB unit beside it is not common centroid} -body {
    set map [map_set [map_set $cell_map 1 2 B] 1 3 A]
    cell_plan -map $map
} -returnCodes error -result {hbprim: group A is not common centroid, its centroid is at row 2.5 column 2.75 and the array centre at row 2.5 column 2.5}

test mimarray-3.6 {a map of one row that is not common centroid is refused} -body {
    plan -map {{A B B B}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: group A is not common centroid, its centroid is at row 0 column 0 and the array centre at row 0 column 1.5}

test mimarray-3.7 {three groups are refused} -body {
    plan -map {{A B C B A}} -nets {A TA B TB C TC}
} -returnCodes error -result {hbprim: a MIM array routes at most two groups in metal4, not 3 (A B C)}

test mimarray-3.8 {two groups on one net are refused} -body {
    plan -map {{A B A}} -nets {A TA B TA}
} -returnCodes error -result {hbprim: the groups in 'A TA B TA' must have nets of their own}

test mimarray-3.9 {a group on the bottom-plate net is refused} -body {
    plan -map {{A}} -nets {A BOT}
} -returnCodes error -result {hbprim: group A has the bottom-plate net BOT as its top plate}

test mimarray-3.10 {a map with an open brace is not a list and is refused} -body {
    plan -map "\{A" -nets {A TA}
} -returnCodes error -result "hbprim: -map must be a list of rows of group names, not '\{A'"

test mimarray-3.11 {a map whose first row is empty is refused} -body {
    plan -map {{} {A}} -nets {A TA}
} -returnCodes error -result {hbprim: the first row of the map is empty}

test mimarray-3.12 {a second row with an open brace is not a list and is refused} -body {
    plan -map [list A "\{B"] -nets {A TA B TB}
} -returnCodes error -result "hbprim: map row 1 is not a list of group names, not '\{B'"

test mimarray-3.13 {a first row with an open brace is not a list and is refused} -body {
    plan -map [list "\{A" B] -nets {A TA B TB}
} -returnCodes error -result "hbprim: map row 0 is not a list of group names, not '\{A'"

test mimarray-3.14 {a group name with a dash is refused} -body {
    plan -map {{A-1}} -nets {A-1 TA}
} -returnCodes error -result {hbprim: map row 0 holds 'A-1', which is not a group name}

test mimarray-3.15 {a ragged map with the longer row second is refused} -body {
    plan -map {{A} {B B B}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: map row 1 holds 3 units where row 0 holds 1, so the map is ragged}

test mimarray-3.16 {a map of one column with A at the top is not common centroid} -body {
    plan -map {{A} {B} {B} {B}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: group A is not common centroid, its centroid is at row 0 column 0 and the array centre at row 1.5 column 0}

test mimarray-3.17 {a map of one column with A at the bottom is not common centroid} -body {
    plan -map {{B} {B} {B} {A}} -nets {A TA B TB}
} -returnCodes error -result {hbprim: group A is not common centroid, its centroid is at row 3 column 0 and the array centre at row 1.5 column 0}

test mimarray-3.18 {the second group on the bottom-plate net is refused} -body {
    plan -map {{A B A}} -nets {A TA B BOT}
} -returnCodes error -result {hbprim: group B has the bottom-plate net BOT as its top plate}

# dummy ring
test mimarray-4.1 {a TB unit in the dummy ring is refused} -body {
    cell_plan -map [map_set $cell_map 0 2 B]
} -returnCodes error -result {hbprim: dummy units D must form exactly the outer ring of the map, and row 0 column 2 holds B}

test mimarray-4.2 {a dummy inside the ring is refused} -body {
    cell_plan -map [map_set $cell_map 2 2 D]
} -returnCodes error -result {hbprim: dummy units D must form exactly the outer ring of the map, and row 2 column 2 holds D}

test mimarray-4.3 {a dummy group with a net is refused} -body {
    cell_plan -nets {A TA D TD}
} -returnCodes error -result {hbprim: dummy group D must not have a net in -nets, because its top plates go to BOT}

test mimarray-4.4 {a dummy letter that is also a routed group is refused} -body {
    cell_plan -dummy B
} -returnCodes error -result {hbprim: dummy group B must not have a net in -nets, because its top plates go to BOT}

test mimarray-4.5 {the test map without -dummy is refused because D has no net} -body {
    hbprim::mimarray_plan [dict remove $cell_arguments -dummy]
} -returnCodes error -result {hbprim: map group D in row 0 has no net in -nets}

test mimarray-4.6 {the inner 4 by 4 map is accepted without dummies} -body {
    set inner [lmap row [lrange $cell_map 1 4] {lrange $row 1 4}]
    plan -map $inner -nets {A TA B TB}
} -result accepted

test mimarray-4.7 {a dummy ring needs at least 3 by 3 sites} -body {
    plan -map {{D A D}} -nets {A TA} -dummy D
} -returnCodes error -result {hbprim: a dummy ring needs a map of at least 3 by 3, not 1 by 3}

test mimarray-4.8 {a dummy name with a dash is refused} -body {
    plan -map {{D D D} {D A D} {D D D}} -nets {A TA} -dummy D-1
} -returnCodes error -result {hbprim: -dummy must be one group name, not 'D-1'}

test mimarray-4.9 {a dummy with an open brace is refused} -body {
    plan -map {{D D D} {D A D} {D D D}} -nets {A TA} -dummy "\{D"
} -returnCodes error -result "hbprim: -dummy must be one group name, not '\{D'"

test mimarray-4.10 {two dummy names are refused} -body {
    plan -map {{D D D} {D A D} {D D D}} -nets {A TA} -dummy {D E}
} -returnCodes error -result {hbprim: -dummy must be one group name, not 'D E'}

test mimarray-4.11 {a dummy ring on a map of 3 rows by 2 columns is refused} -body {
    plan -map {{D D} {D A} {D D}} -nets {A TA} -dummy D
} -returnCodes error -result {hbprim: a dummy ring needs a map of at least 3 by 3, not 3 by 2}

test mimarray-4.12 {a dummy ring on a map of 2 rows by 3 columns is refused} -body {
    plan -map {{D D D} {D A D}} -nets {A TA} -dummy D
} -returnCodes error -result {hbprim: a dummy ring needs a map of at least 3 by 3, not 2 by 3}

test mimarray-4.13 {a dummy ring on a map of 3 by 3 is accepted} -body {
    plan -map {{D D D} {D A D} {D D D}} -nets {A TA} -dummy D
} -result accepted

# options
test mimarray-5.1 {an unknown option is refused} -body {
    plan -width 10 {*}$small
} -returnCodes error -match glob -result {hbprim: unknown option -width, expected one of *}

test mimarray-5.2 {options must come in pairs} -body {
    plan -w 10 -map
} -returnCodes error -result {hbprim: options come in pairs, got '-w 10 -map'}

test mimarray-5.3 {-at must be two numbers} -body {
    plan -at {1} {*}$small
} -returnCodes error -result {hbprim: -at must be {x y}, not '1'}

test mimarray-5.4 {a net name with a space is refused} -body {
    plan -map {{A}} -nets {A {T A}}
} -returnCodes error -result {hbprim: 'T A' is not a usable net name}

test mimarray-5.5 {an option name without its dash is refused} -body {
    plan xw 10 {*}$small
} -returnCodes error -result {hbprim: unknown option xw, expected one of -w -l -map -nets -bottom -dummy -at}

test mimarray-5.6 {a place of three numbers is refused} -body {
    plan -at {0 0 0} {*}$small
} -returnCodes error -result {hbprim: -at must be {x y}, not '0 0 0'}

test mimarray-5.7 {a place with an x that is not a number is refused} -body {
    plan -at {a 0} {*}$small
} -returnCodes error -result {hbprim: -at must be {x y}, not 'a 0'}

test mimarray-5.8 {a place with a y that is not a number is refused} -body {
    plan -at {0 a} {*}$small
} -returnCodes error -result {hbprim: -at must be {x y}, not '0 a'}

test mimarray-5.9 {a place with an open brace is not a list and is refused} -body {
    plan -at "\{0 0" {*}$small
} -returnCodes error -result "hbprim: -at must be {x y}, not '\{0 0'"

test mimarray-5.10 {a place with an x 2e-9 um off the grid is refused} -body {
    plan -at {1.000000002 0} {*}$small
} -returnCodes error -result {hbprim: 1.000000002 um is off the 5 nm grid}

test mimarray-5.11 {a place with a y 2e-9 um off the grid is refused} -body {
    plan -at {0 -1.000000002} {*}$small
} -returnCodes error -result {hbprim: -1.000000002 um is off the 5 nm grid}

test mimarray-5.12 {a place 5e-10 um off the grid in x and y is within the tolerance and accepted} -body {
    plan -at {1.0000000005 -1.0000000005} {*}$small
} -result accepted

# wiring balance
set lone {{D D D D D} {D B B B D} {D B A B D} {D B B B D} {D D D D D}}
set near {{B A B B A B B} {B A A A B A B} {B A A A A A B} {A B A B B A A} {B A B B B B A}}

test mimarray-7.1 {one A unit inside eight B units is refused for unequal wiring} -body {
    plan -map $lone -nets {A TA B TB} -dummy D
} -returnCodes error -result {hbprim: groups A and B get unequal wiring, 1 lane for 1 unit against 5 lanes for 8 units; deal the units so that both groups have the same lanes per unit}

test mimarray-7.2 {the same map with the groups named the other way round is refused} -body {
    plan -map $lone -nets {B TB A TA} -dummy D
} -returnCodes error -result {hbprim: groups B and A get unequal wiring, 5 lanes for 8 units against 1 lane for 1 unit; deal the units so that both groups have the same lanes per unit}

test mimarray-7.3 {7 lanes for 17 A units against 7 lanes for 18 B units is refused} -body {
    plan -map $near -nets {A TA B TB}
} -returnCodes error -result {hbprim: groups A and B get unequal wiring, 7 lanes for 17 units against 7 lanes for 18 units; deal the units so that both groups have the same lanes per unit}

test mimarray-7.4 {the 17 to 18 map with the groups named the other way round is refused} -body {
    plan -map $near -nets {B TB A TA}
} -returnCodes error -result {hbprim: groups B and A get unequal wiring, 7 lanes for 18 units against 7 lanes for 17 units; deal the units so that both groups have the same lanes per unit}

test mimarray-7.5 {a map of another layout with half a lane per unit in both groups is accepted} -body {
    dict get [hbprim::mimarray_plan {-map {{A B B B} {A B B B} {B B B A} {B B B A}} -nets {A TA B TB}}] balance
} -result {A 0.5 B 0.5}

test mimarray-7.6 {a map of one group has no other group to balance against and is accepted} -body {
    dict get [hbprim::mimarray_plan {-map {{A A A}} -nets {A TA}}] balance
} -result {A 1.0}

# outline
test mimarray-8.1 {the test cell's bbox is the outline of its shapes and prints on the grid} -body {
    set drawn [hbprim::mimarray_shapes [hbprim::mimarray_plan $cell_arguments]]
    set xs {}
    set ys {}
    foreach shape [dict get $drawn shapes] {
        lassign $shape layer x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    list [dict get $drawn bbox] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
} -result {{0.0 0.0 84.9 77.0} 0.0 0.0 84.9 77.0}

# nets
test mimarray-9.1 {nets with an open brace are not a list and are refused} -body {
    plan -map {{A}} -nets "\{A TA"
} -returnCodes error -result "hbprim: -nets must be a dict of group name to top-plate net, not '\{A TA'"

test mimarray-9.2 {nets of odd length are refused} -body {
    plan -map {{A}} -nets {A TA B}
} -returnCodes error -result {hbprim: -nets must be a dict of group name to top-plate net, not 'A TA B'}

test mimarray-9.3 {empty nets are refused} -body {
    plan -map {{A}} -nets {}
} -returnCodes error -result {hbprim: -nets must be a dict of group name to top-plate net, not ''}

test mimarray-9.4 {a group named twice in -nets is refused} -body {
    plan -map {{A}} -nets {A TA A TB}
} -returnCodes error -result {hbprim: -nets names a group twice in 'A TA A TB'}

test mimarray-9.5 {a bottom-plate name with a dash is refused} -body {
    plan -bottom B-OT {*}$small
} -returnCodes error -result {hbprim: 'B-OT' is not a usable net name}

# Magic: a refused array must leave no paint, and an accepted one must paint.
set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
}
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests mimarray]
file delete -force $work
file mkdir $work

set channel [open [file join $work refuse.tcl] w]
puts $channel [list lappend auto_path [file join $root lib]]
puts $channel {
    set result {}
    if {[catch {
        package require hbprim
        load mim_refused -silent
        lappend result [catch {hbprim::mimarray -w 0.995 -map {{D D D} {D A D} {D D D}} -nets {A TOP} -dummy D} message] $message
        save mim_refused
        load mim_accepted -silent
        lappend result [catch {hbprim::mimarray -w 1.0 -map {{D D D} {D A D} {D D D}} -nets {A TOP} -dummy D} message]
        save mim_accepted
    } message]} {
        lappend result script $message
    }
    set out [open result.txt w]
    puts $out $result
    close $out
    quit -noprompt
}
close $channel

proc paint_lines {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    llength [lsearch -all -regexp $lines {^rect }]
}

proc magic_result {} {
    set channel [open [file join $::work result.txt]]
    set result [string trim [read $channel]]
    close $channel
    return $result
}

cd $work
set magic_status [catch {
    exec magic -dnull -noconsole -rcfile $magicrc refuse.tcl < /dev/null > magic.log 2>@1
}]
cd $root

test mimarray-6.1 {Magic runs the script and quits} -body {
    list $magic_status [file isfile [file join $work result.txt]]
} -result {0 1}

test mimarray-6.2 {a unit W of 0.995 um errors in Magic} -body {
    lrange [magic_result] 0 1
} -result {1 {hbprim: MIM unit W of 0.995 um is under the cap_mim_m3_1 minimum of 1.0 um (capm.1)}}

test mimarray-6.3 {the refused cell is saved without paint} -body {
    paint_lines [file join $work mim_refused.mag]
} -result 0

test mimarray-6.4 {the accepted array is drawn with paint} -body {
    list [lindex [magic_result] 2] [expr {[paint_lines [file join $work mim_accepted.mag]] > 0}]
} -result {0 1}

# A skipped test counts as a failure, as in tests/all.tcl.
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
