* hb_prim_ring, written by scripts/netlist.tcl from cells/hb_prim_ring.tcl
.subckt hb_prim_ring ND NG NS VSS PD PG PS VDD
XNM1 NS NS NS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XNM2 ND NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XNM3 ND NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XNM4 NS NS NS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XPM1 PS PS PS VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XPM2 PD PG PS VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XPM3 PD PG PS VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XPM4 PS PS PS VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
.ends hb_prim_ring
