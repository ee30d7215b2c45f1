v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/label_schematic.py from xschem/hb_nmccb_core.table.} -300 -660 0 0 0.3 0.3 {}
T {Stage 1: NMOS pair M1 M2 with the PMOS mirror M3 M4, tail M5. Stage 2: M6 into V2, its sink M7 cascoded by the common-gate buffer M8.} 600 -660 0 0 0.3 0.3 {}
T {Stage 3: M9 drives OUT against the source M10 (class-A). CC2 (C2) feeds OUT into X, the source of M8, which passes the current into V2.} 600 -620 0 0 0.3 0.3 {}
T {Outer buffer: CC1 (C1) feeds OUT into Y, the mirror M11 M12 (cascoded by M17 M18) sinks it from V1, M13 feeds the mirror and M14 returns its bias at V1.} 600 -580 0 0 0.3 0.3 {}
T {V1 is damped by R1 in series with C3, whose zero cancels the buffer's pole in the V1 local loop. M15 M16 set the gate of M8.} 600 -540 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -440 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -400 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -320 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -300 -200 0 0 {name=p7 lab=VBP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M1 W=10 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -230 20 -250 {lab=D1}
C {devices/lab_pin.sym} 20 -250 3 1 {name=l8 sig_type=std_logic lab=D1}
N -20 -200 -40 -200 {lab=INP}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l9 sig_type=std_logic lab=INP}
N 20 -170 20 -150 {lab=TAIL}
C {devices/lab_pin.sym} 20 -150 1 1 {name=l10 sig_type=std_logic lab=TAIL}
N 20 -200 40 -200 {lab=VSS}
C {devices/lab_pin.sym} 40 -200 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=M2 W=10 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 -230 320 -250 {lab=V1}
C {devices/lab_pin.sym} 320 -250 3 1 {name=l12 sig_type=std_logic lab=V1}
N 280 -200 260 -200 {lab=INN}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l13 sig_type=std_logic lab=INN}
N 320 -170 320 -150 {lab=TAIL}
C {devices/lab_pin.sym} 320 -150 1 1 {name=l14 sig_type=std_logic lab=TAIL}
N 320 -200 340 -200 {lab=VSS}
C {devices/lab_pin.sym} 340 -200 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M3 W=2 L=16 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 620 -170 620 -150 {lab=D1}
C {devices/lab_pin.sym} 620 -150 1 1 {name=l16 sig_type=std_logic lab=D1}
N 580 -200 560 -200 {lab=D1}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l17 sig_type=std_logic lab=D1}
N 620 -230 620 -250 {lab=VDD}
C {devices/lab_pin.sym} 620 -250 3 1 {name=l18 sig_type=std_logic lab=VDD}
N 620 -200 640 -200 {lab=VDD}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M4 W=2 L=16 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 920 -170 920 -150 {lab=V1}
C {devices/lab_pin.sym} 920 -150 1 1 {name=l20 sig_type=std_logic lab=V1}
N 880 -200 860 -200 {lab=D1}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l21 sig_type=std_logic lab=D1}
N 920 -230 920 -250 {lab=VDD}
C {devices/lab_pin.sym} 920 -250 3 1 {name=l22 sig_type=std_logic lab=VDD}
N 920 -200 940 -200 {lab=VDD}
C {devices/lab_pin.sym} 940 -200 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M5 W=2.5 L=2 nf=1 mult=22 model=nfet_g5v0d10v5 spiceprefix=X}
N 1220 -230 1220 -250 {lab=TAIL}
C {devices/lab_pin.sym} 1220 -250 3 1 {name=l24 sig_type=std_logic lab=TAIL}
N 1180 -200 1160 -200 {lab=VBN}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 1220 -170 1220 -150 {lab=VSS}
C {devices/lab_pin.sym} 1220 -150 1 1 {name=l26 sig_type=std_logic lab=VSS}
N 1220 -200 1240 -200 {lab=VSS}
C {devices/lab_pin.sym} 1240 -200 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M6 W=2 L=16 nf=1 mult=6 model=pfet_g5v0d10v5 spiceprefix=X}
N 1520 -170 1520 -150 {lab=V2}
C {devices/lab_pin.sym} 1520 -150 1 1 {name=l28 sig_type=std_logic lab=V2}
N 1480 -200 1460 -200 {lab=V1}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l29 sig_type=std_logic lab=V1}
N 1520 -230 1520 -250 {lab=VDD}
C {devices/lab_pin.sym} 1520 -250 3 1 {name=l30 sig_type=std_logic lab=VDD}
N 1520 -200 1540 -200 {lab=VDD}
C {devices/lab_pin.sym} 1540 -200 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M7 W=2.5 L=2 nf=1 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
N 1820 -230 1820 -250 {lab=X}
C {devices/lab_pin.sym} 1820 -250 3 1 {name=l32 sig_type=std_logic lab=X}
N 1780 -200 1760 -200 {lab=VBN}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l33 sig_type=std_logic lab=VBN}
N 1820 -170 1820 -150 {lab=VSS}
C {devices/lab_pin.sym} 1820 -150 1 1 {name=l34 sig_type=std_logic lab=VSS}
N 1820 -200 1840 -200 {lab=VSS}
C {devices/lab_pin.sym} 1840 -200 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M8 W=20 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N 2120 -230 2120 -250 {lab=V2}
C {devices/lab_pin.sym} 2120 -250 3 1 {name=l36 sig_type=std_logic lab=V2}
N 2080 -200 2060 -200 {lab=VCG}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l37 sig_type=std_logic lab=VCG}
N 2120 -170 2120 -150 {lab=X}
C {devices/lab_pin.sym} 2120 -150 1 1 {name=l38 sig_type=std_logic lab=X}
N 2120 -200 2140 -200 {lab=VSS}
C {devices/lab_pin.sym} 2140 -200 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M9 W=10 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -30 20 -50 {lab=OUT}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l40 sig_type=std_logic lab=OUT}
N -20 0 -40 0 {lab=V2}
C {devices/lab_pin.sym} -40 0 0 0 {name=l41 sig_type=std_logic lab=V2}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l42 sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M10 W=1 L=8 nf=1 mult=84 model=pfet_g5v0d10v5 spiceprefix=X}
N 320 30 320 50 {lab=OUT}
C {devices/lab_pin.sym} 320 50 1 1 {name=l44 sig_type=std_logic lab=OUT}
N 280 0 260 0 {lab=VBP}
C {devices/lab_pin.sym} 260 0 0 0 {name=l45 sig_type=std_logic lab=VBP}
N 320 -30 320 -50 {lab=VDD}
C {devices/lab_pin.sym} 320 -50 3 1 {name=l46 sig_type=std_logic lab=VDD}
N 320 0 340 0 {lab=VDD}
C {devices/lab_pin.sym} 340 0 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M11 W=20 L=4 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
N 620 -30 620 -50 {lab=Y}
C {devices/lab_pin.sym} 620 -50 3 1 {name=l48 sig_type=std_logic lab=Y}
N 580 0 560 0 {lab=Y}
C {devices/lab_pin.sym} 560 0 0 0 {name=l49 sig_type=std_logic lab=Y}
N 620 30 620 50 {lab=VSS}
C {devices/lab_pin.sym} 620 50 1 1 {name=l50 sig_type=std_logic lab=VSS}
N 620 0 640 0 {lab=VSS}
C {devices/lab_pin.sym} 640 0 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M12 W=20 L=4 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
N 920 -30 920 -50 {lab=YD}
C {devices/lab_pin.sym} 920 -50 3 1 {name=l52 sig_type=std_logic lab=YD}
N 880 0 860 0 {lab=Y}
C {devices/lab_pin.sym} 860 0 0 0 {name=l53 sig_type=std_logic lab=Y}
N 920 30 920 50 {lab=VSS}
C {devices/lab_pin.sym} 920 50 1 1 {name=l54 sig_type=std_logic lab=VSS}
N 920 0 940 0 {lab=VSS}
C {devices/lab_pin.sym} 940 0 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M13 W=1 L=8 nf=1 mult=11 model=pfet_g5v0d10v5 spiceprefix=X}
N 1220 30 1220 50 {lab=YC}
C {devices/lab_pin.sym} 1220 50 1 1 {name=l56 sig_type=std_logic lab=YC}
N 1180 0 1160 0 {lab=VBP}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l57 sig_type=std_logic lab=VBP}
N 1220 -30 1220 -50 {lab=VDD}
C {devices/lab_pin.sym} 1220 -50 3 1 {name=l58 sig_type=std_logic lab=VDD}
N 1220 0 1240 0 {lab=VDD}
C {devices/lab_pin.sym} 1240 0 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M14 W=1 L=8 nf=1 mult=11 model=pfet_g5v0d10v5 spiceprefix=X}
N 1520 30 1520 50 {lab=V1}
C {devices/lab_pin.sym} 1520 50 1 1 {name=l60 sig_type=std_logic lab=V1}
N 1480 0 1460 0 {lab=VBP}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l61 sig_type=std_logic lab=VBP}
N 1520 -30 1520 -50 {lab=VDD}
C {devices/lab_pin.sym} 1520 -50 3 1 {name=l62 sig_type=std_logic lab=VDD}
N 1520 0 1540 0 {lab=VDD}
C {devices/lab_pin.sym} 1540 0 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M15 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1820 -30 1820 -50 {lab=VCG}
C {devices/lab_pin.sym} 1820 -50 3 1 {name=l64 sig_type=std_logic lab=VCG}
N 1780 0 1760 0 {lab=VCG}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l65 sig_type=std_logic lab=VCG}
N 1820 30 1820 50 {lab=VSS}
C {devices/lab_pin.sym} 1820 50 1 1 {name=l66 sig_type=std_logic lab=VSS}
N 1820 0 1840 0 {lab=VSS}
C {devices/lab_pin.sym} 1840 0 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M16 W=1 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 2120 30 2120 50 {lab=VCG}
C {devices/lab_pin.sym} 2120 50 1 1 {name=l68 sig_type=std_logic lab=VCG}
N 2080 0 2060 0 {lab=VBP}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l69 sig_type=std_logic lab=VBP}
N 2120 -30 2120 -50 {lab=VDD}
C {devices/lab_pin.sym} 2120 -50 3 1 {name=l70 sig_type=std_logic lab=VDD}
N 2120 0 2140 0 {lab=VDD}
C {devices/lab_pin.sym} 2140 0 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M17 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 170 20 150 {lab=YC}
C {devices/lab_pin.sym} 20 150 3 1 {name=l72 sig_type=std_logic lab=YC}
N -20 200 -40 200 {lab=YC}
C {devices/lab_pin.sym} -40 200 0 0 {name=l73 sig_type=std_logic lab=YC}
N 20 230 20 250 {lab=Y}
C {devices/lab_pin.sym} 20 250 1 1 {name=l74 sig_type=std_logic lab=Y}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M18 W=10 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 170 320 150 {lab=V1}
C {devices/lab_pin.sym} 320 150 3 1 {name=l76 sig_type=std_logic lab=V1}
N 280 200 260 200 {lab=YC}
C {devices/lab_pin.sym} 260 200 0 0 {name=l77 sig_type=std_logic lab=YC}
N 320 230 320 250 {lab=YD}
C {devices/lab_pin.sym} 320 250 1 1 {name=l78 sig_type=std_logic lab=YD}
N 320 200 340 200 {lab=VSS}
C {devices/lab_pin.sym} 340 200 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C1 W=15 L=15 MF=9 model=cap_mim_m3_1 spiceprefix=X}
N 600 170 600 150 {lab=Y}
C {devices/lab_pin.sym} 600 150 3 1 {name=l80 sig_type=std_logic lab=Y}
N 600 230 600 250 {lab=OUT}
C {devices/lab_pin.sym} 600 250 1 1 {name=l81 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C2 W=15 L=15 MF=6 model=cap_mim_m3_1 spiceprefix=X}
N 900 170 900 150 {lab=X}
C {devices/lab_pin.sym} 900 150 3 1 {name=l82 sig_type=std_logic lab=X}
N 900 230 900 250 {lab=OUT}
C {devices/lab_pin.sym} 900 250 1 1 {name=l83 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C3 W=15 L=15 MF=16 model=cap_mim_m3_1 spiceprefix=X}
N 1200 170 1200 150 {lab=V1R}
C {devices/lab_pin.sym} 1200 150 3 1 {name=l84 sig_type=std_logic lab=V1R}
N 1200 230 1200 250 {lab=VDD}
C {devices/lab_pin.sym} 1200 250 1 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1500 200 0 0 {name=R1 L=40 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 1500 230 1500 250 {lab=V1R}
C {devices/lab_pin.sym} 1500 250 1 1 {name=l86 sig_type=std_logic lab=V1R}
N 1500 170 1500 150 {lab=V1}
C {devices/lab_pin.sym} 1500 150 3 1 {name=l87 sig_type=std_logic lab=V1}
N 1480 200 1460 200 {lab=VSS}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l88 sig_type=std_logic lab=VSS}
