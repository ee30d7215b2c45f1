* hb_prim_mim, written by scripts/netlist.tcl from cells/hb_prim_mim.tcl
.subckt hb_prim_mim TA TB BOT
XC1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC7 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC8 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC9 TA BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC10 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC11 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC12 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC13 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC14 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC15 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC16 TA BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC17 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC18 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC19 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC20 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC21 TA BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC22 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC23 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC24 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC25 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC26 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC27 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC28 TA BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC29 TB BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC30 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC31 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC32 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC33 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC34 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC35 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC36 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends hb_prim_mim
