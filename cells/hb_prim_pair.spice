* hb_prim_pair, written by scripts/netlist.tcl from cells/hb_prim_pair.tcl
.subckt hb_prim_pair INP INN DP DN TAIL VDD
XR1_1 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_2 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_3 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_4 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_5 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_6 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_7 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_8 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_9 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR1_10 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_1 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_2 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_3 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_4 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_5 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_6 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_7 DP INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_8 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_9 DN INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
XR2_10 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=3
.ends hb_prim_pair
