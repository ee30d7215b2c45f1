* a netlist without capacitors, written by hand for tests/wiring_caps.test
.subckt cell A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
