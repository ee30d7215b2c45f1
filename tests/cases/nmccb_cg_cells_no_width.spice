* hb_nmccb_core with no width on XM8
.subckt hb_iref VDD VSS VBN VBP IOUT
XM6 VBP KICK VBN VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1 nf=1 m=1 mult=1
XM8 KICK SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=1 nf=1 m=1 mult=1
.ends hb_iref

.subckt hb_nmccb_core INP INN OUT VDD VSS VBN VBP
XM7 X VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2.5 nf=1 m=24 mult=24
XM8 V2 VCG X VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 nf=1 m=2 mult=2
XM9 OUT V2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 m=4 mult=4
.ends hb_nmccb_core
