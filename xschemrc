# xschem set-up for huebridge-cells: the kit's own, then our symbols and testbenches.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/bench
set netlist_type spice
