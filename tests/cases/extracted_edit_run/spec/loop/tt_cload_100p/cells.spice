* extracted cells of a made-up hb_nmccb, written by hand for tests/nmccb_study.test
.subckt hb_nmccb INP INN OUT VDD VSS
X0 xcore_v1r VDD sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X1 xcore_v1r VDD sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X2 xcore_y OUT sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X3 OUT vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X4 VDD vbp OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X5 net_1 xcore_v1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X6 net_1 xcore_v1r VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
Cw0 xcore_v1 xcore_v2 1e-14
Cw1 xcore_v2 VSS 2e-15
.ends
