* hb_prim_mirror, written by scripts/netlist.tcl from cells/hb_prim_mirror.tcl
.subckt hb_prim_mirror IN OUT VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM6 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM7 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM8 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM9 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM10 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM11 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
XM12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
.ends hb_prim_mirror
