* a small hb_nmccb with its core, written by hand for tests/extracted_model.test
.subckt hb_nmccb INP INN OUT VDD VSS
xref VDD VSS VBN VBP VSS hb_iref
xcore INP INN OUT VDD VSS VBN VBP hb_nmccb_core
.ends

.subckt hb_nmccb_core INP INN OUT VDD VSS VBN VBP
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=2 mult=2
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=2 mult=2
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=1 mult=1
XM4 OUT D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=1 mult=1
XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=1 m=1 mult=1
XC1 OUTR VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=2 mult=2
XR1 OUTR OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=40 mult=1 m=1
.ends
