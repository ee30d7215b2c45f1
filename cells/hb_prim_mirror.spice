* hb_prim_mirror, written by scripts/netlist.tcl from cells/hb_prim_mirror.tcl
.subckt hb_prim_mirror IN OUT VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM6 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM7 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM8 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM9 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM10 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM11 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
XM12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6
.ends hb_prim_mirror
