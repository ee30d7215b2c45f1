# Draws one test cell or block in Magic and writes build/mag/CELL.mag and build/gds/CELL.gds.
# Run as: HB_CELL=name magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require hbprim

set cell $env(HB_CELL)
file mkdir [file join $root build mag] [file join $root build gds]

# Any error leaves no GDS behind, so make sees the failure.
if {[catch {
    # Magic would load an earlier build and paint over it
    cd [file join $root build mag]
    file delete -force $cell.mag
    load $cell -silent
    source [file join $root cells $cell.tcl]
    layout
    select top cell
    save $cell
    gds write [file join $root build gds $cell.gds]
} message]} {
    puts stderr "layout $cell: $message"
    puts stderr $::errorInfo
    file delete -force [file join $root build gds $cell.gds]
    exit 1
}
quit -noprompt
