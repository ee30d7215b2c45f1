# model/extracted.tcl on small extracted netlists in tests/cases, folded against the small
# schematics extracted_schematic.spice and extracted_iref.spice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model extracted.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests extracted]
file mkdir $work

# Exit status, stdout and stderr of one run, with the case's folder written as CASES
proc fold {name args} {
    set errors [file join $::work stderr.txt]
    if {[llength $args] == 0} {
        set args [list [file join $::cases extracted_schematic.spice] [file join $::cases extracted_iref.spice]]
    }
    set status [catch {exec tclsh $::script [file join $::cases $name] {*}$args 2> $errors} output]
    regsub {\n?child process exited abnormally$} $output "" output
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    string map [list $::cases CASES] [list $status $output $message]
}

# The line of one device or comment of the plain case, by its first field
proc plain_line {pattern} {
    set lines [split [lindex [fold extracted_plain.spice] 1] \n]
    join [lsearch -all -inline -glob $lines $pattern] \n
}

test extracted-1.1 {the plain case folds into one line per schematic device} -body {
    fold extracted_plain.spice
} -result {0 {* hb_nmccb from CASES/extracted_plain.spice, its core folded into the schematic's devices by model/extracted.tcl
* 4 dummies and 5 fingers, units and strings of the reference dropped, 4 wiring capacitors kept
* 2 wiring capacitors left out (on the reference's inside nets or between resistor segments), 0.750 fF in all
.subckt hb_nmccb INP INN OUT VDD VSS
xref VDD VSS VBN VBP VSS hb_iref
xcore INP INN OUT VDD VSS VBN VBP hb_nmccb_core
.ends

.subckt hb_nmccb_core INP INN OUT VDD VSS VBN VBP
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=2 mult=2 ad=2.175 as=1.45 pd=15.435 ps=10.29
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XC1 OUTR VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=2 mult=2
XR1 OUTR OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=40 mult=1 m=1
* wiring
Cw0 INN INP 1.5e-15
Cw1 OUT D1 2.5e-15
Cw4 TAIL VSS 4e-15
Cw5 OUTR VDD 7.5e-16
.ends} {}}

test extracted-1.2 {dummy fingers, units and segments are dropped} -body {
    list [plain_line {\* 4 dummies*}] [plain_line XM5*]
} -result {{* 4 dummies and 5 fingers, units and strings of the reference dropped, 4 wiring capacitors kept} {XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.29 ps=10.29}}

test extracted-1.3 {a finger with drain and source exchanged is matched and gives its source side to the drain} -body {
    plain_line XM1*
} -result {XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=2 mult=2 ad=2.175 as=1.45 pd=15.435 ps=10.29}

test extracted-1.4 {two segments in series become R1 with their lengths added, the reference's string is dropped} -body {
    plain_line XR*
} -result {XR1 OUTR OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=40 mult=1 m=1}

test extracted-1.5 {capacitors to a net of the reference or between segments are left out and counted} -body {
    list [plain_line {\* 2 wiring*}] [plain_line Cw*]
} -result {{* 2 wiring capacitors left out (on the reference's inside nets or between resistor segments), 0.750 fF in all} {Cw0 INN INP 1.5e-15
Cw1 OUT D1 2.5e-15
Cw4 TAIL VSS 4e-15
Cw5 OUTR VDD 7.5e-16}}

test extracted-1.6 {MIM units on the same plates become one capacitor with their count as m} -body {
    plain_line XC*
} -result {XC1 OUTR VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=2 mult=2}

test extracted-2.1 {fingers of one device at two widths are refused} -body {
    fold extracted_unequal_width.spice
} -result {1 {} {extracted: the fingers of XM1 have unequal W: 5, 10}}

test extracted-2.2 {a finger that matches no device is refused} -body {
    fold extracted_stray_finger.spice
} -result {1 {} {extracted: the finger X3 (line 6, OUT D2 VDD VDD) matches no device}}

test extracted-2.3 {an unreadable line is refused} -body {
    fold extracted_garbled.spice
} -result {1 {} {extracted: cannot read line 4 of CASES/extracted_garbled.spice: X1 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=1o l=4}}

test extracted-2.4 {a missing extracted netlist is refused} -body {
    fold no_such_extraction.spice
} -result {1 {} {extracted: cannot read CASES/no_such_extraction.spice}}

test extracted-2.5 {a missing schematic is refused} -body {
    fold extracted_plain.spice [file join $cases no_such_schematic.spice] [file join $cases extracted_iref.spice]
} -result {1 {} {extracted: cannot read CASES/no_such_schematic.spice}}

test extracted-2.6 {a width total other than the schematic's W times m is refused} -body {
    fold extracted_short_width.spice
} -result {1 {} {extracted: XM5 is drawn as 1 finger of W 10 um, 10 um in all, where the schematic has W 20 um times m 1, 20 um}}

test extracted-2.7 {an extraction with no device is refused at the first schematic device} -body {
    fold extracted_empty.spice
} -result {1 {} {extracted: XM1 of hb_nmccb_core has no finger in CASES/extracted_empty.spice}}

test extracted-2.8 {a call with two arguments is refused} -body {
    fold extracted_plain.spice [file join $cases extracted_schematic.spice]
} -result {1 {} {usage: extracted.tcl EXTRACTED [SCHEMATIC_CORE SCHEMATIC_IREF]}}

cleanupTests
