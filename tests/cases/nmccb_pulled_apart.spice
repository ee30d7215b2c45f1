* hb_nmccb with CC2 four times larger and CC1 halved, written by model/pull_apart.awk from cells/hb_nmccb.spice
.subckt hb_nmccb INP INN OUT VDD VSS
*.PININFO INP:I INN:I OUT:O VDD:B VSS:B
xref VDD VSS VBN VBP VSS hb_iref
xcore INP INN OUT VDD VSS VBN VBP hb_nmccb_core
.ends

* expanding   symbol:  hb_nmccb_core.sym # of pins=7
.subckt hb_nmccb_core INP INN OUT VDD VSS VBN VBP
*.PININFO INP:I INN:I OUT:O VDD:B VSS:B VBN:I VBP:I
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=4 mult=4
XM2 V1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 m=4 mult=4
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=4 mult=4
XM4 V1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=4 mult=4
XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=22 mult=22
XM6 V2 V1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=2 nf=1 m=6 mult=6
XM7 X VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.5 nf=1 m=20 mult=20
XM8 V2 VCG X VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 m=2 mult=2
XM9 OUT V2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 m=2 mult=2
XM10 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=84 mult=84
XM11 Y Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 m=6 mult=6
XM12 YD Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 m=6 mult=6
XM13 YC VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=11 mult=11
XM14 V1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=11 mult=11
XM15 VCG VCG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1 mult=1
XM16 VCG VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=4 mult=4
XM17 YC YC Y VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 m=2 mult=2
XM18 V1 YC YD VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 m=2 mult=2
XC1 Y OUT sky130_fd_pr__cap_mim_m3_1 W=10.6066 L=10.6066 m=9 mult=9
XC2 X OUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=24 mult=24
XC3 V1R VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=16 mult=16
XR1 V1R V1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=40 mult=1 m=1
.ends

