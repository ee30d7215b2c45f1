* hb_iref, netlisted by xschem from xschem/hb_iref.sch
.subckt hb_iref VDD VSS VBN VBP IOUT
*.PININFO VDD:B VSS:B VBN:O VBP:O IOUT:O
XM3 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=4 mult=4
XM4 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=4 mult=4
XM10 SENSE VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=4 mult=4
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=4 mult=4
XM2 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=32 mult=32
XM5 IOUT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=4 mult=4
XR1 RA RS VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR2 RB RA VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR3 RC RB VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR4 RD RC VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR5 RE RD VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR6 VSS RE VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XM6 VDD KICK VBN VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1 mult=1
XM7 KICK SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1 mult=1
XM8 KICK SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1 mult=1
XM9 SENSE VBP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1 mult=1
XM11 TAIL TAIL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1 mult=1
.ends
