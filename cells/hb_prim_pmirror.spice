* hb_prim_pmirror, written by scripts/netlist.tcl from cells/hb_prim_pmirror.tcl
.subckt hb_prim_pmirror IN OUT NX VDD
XM1 NX NX NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM2 OUT IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM3 OUT IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM4 IN IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM5 IN IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM6 OUT IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM7 OUT IN NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XM8 NX NX NX VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
.ends hb_prim_pmirror
