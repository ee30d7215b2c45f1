* wiring capacitors of a made-up extraction, written by hand for tests/wiring_caps.test
.subckt cell A B OUT VSS
Cw0 A VSS 1.5e-15
Cw1 VSS a 2.5f
Cw2 A OUT 0.25p
Cw3 b OUT 4e-15
Cw4 B B 9e-15
X0 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
