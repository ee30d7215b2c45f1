* a small hb_nmccb as signoff extract writes it, written by hand for tests/extracted_model.test
.subckt hb_nmccb INP INN OUT VDD VSS
X0 xcore_d1 INP xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X1 xcore_tail INP xcore_d1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=4
X2 OUT INN xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X3 OUT INN xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X4 xcore_tail xcore_tail xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=12.5 ps=80.4 w=10 l=4
X5 xcore_d1 xcore_d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X6 OUT xcore_d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=16
X7 xcore_tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X8 VSS vbn xcore_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=2
X10 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=2
X11 xref_rs vbn vbp VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=2
X12 vbp vbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X13 VDD vbp vbn VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X14 xcore_outr VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X15 xcore_outr VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X17 net_10_5_0 xcore_outr VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X18 OUT net_10_5_0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X19 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X20 xref_rs net_20_5_0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X21 net_20_5_0 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
.ends hb_nmccb
Cw0 INN INP 1.5e-15
Cw1 OUT xcore_d1 2.5e-15
Cw2 vbp xref_rs 5e-16
Cw3 OUT net_10_5_0 2.5e-16
Cw4 xcore_tail VSS 4f
Cw5 xcore_outr VDD 7.5e-16
