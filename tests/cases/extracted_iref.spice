* a small hb_iref, written by hand for tests/extracted_model.test
.subckt hb_iref VDD VSS VBN VBP IOUT
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=1 mult=1
XM2 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=1 mult=1
XM3 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=1 mult=1
XM4 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=1 mult=1
XR1 RA RS VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR2 VSS RA VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
.ends
