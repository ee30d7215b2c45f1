# scripts/wiring_caps.tcl on small netlists in tests/cases

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts wiring_caps.tcl]
set cases [file join $root tests cases]

proc caps {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status [string trimright [regsub {\nchild process exited abnormally$} $output ""]]]
}

test wiring-1.1 {a net sums the capacitors on either node, in any case and any suffix} -body {
    caps [file join $cases wiring_caps.spice] A
} -result {0 {a 254.00
  to out 250.00
  to vss 4.00}}

test wiring-1.2 {the parts are ranked largest first whichever order the lines come in} -body {
    lindex [caps [file join $cases wiring_caps.spice] OUT] 1
} -result {out 254.00
  to a 250.00
  to b 4.00}

test wiring-1.3 {a capacitor from a net to itself is left out} -body {
    lindex [caps [file join $cases wiring_caps.spice] b] 1
} -result {b 4.00
  to out 4.00}

test wiring-2.1 {a net with no capacitor fails} -body {
    caps [file join $cases wiring_caps.spice] A C
} -result {1 {a 254.00
  to out 250.00
  to vss 4.00
wiring_caps: no capacitor on net c}}

test wiring-2.2 {a value with an unknown suffix fails} -body {
    caps [file join $cases wiring_caps_garbled.spice] A
} -result {1 {wiring_caps: cannot read the value of 'Cw1 A OUT 2.5q'}}

test wiring-2.3 {a capacitor line of more than four fields fails} -body {
    caps [file join $cases wiring_caps_extra_field.spice] A
} -result {1 {wiring_caps: cannot read the capacitor line 'Cw0 A VSS 1.5e-15 m=2'}}

test wiring-2.4 {a missing netlist fails} -body {
    caps [file join $cases no_such_netlist.spice] A
} -match glob -result {1 {wiring_caps: cannot read *no_such_netlist.spice}}

test wiring-2.5 {a netlist with no capacitor fails} -body {
    caps [file join $cases wiring_caps_none.spice] A
} -result {1 {wiring_caps: no capacitor in */wiring_caps_none.spice}} -match glob

test wiring-2.6 {a call without a net is refused} -body {
    caps [file join $cases wiring_caps.spice]
} -result {1 {usage: wiring_caps.tcl NETLIST NET ...}}

cleanupTests
