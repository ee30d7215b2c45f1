v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier in weak inversion: M2 is 8 units of M1, so I = n UT ln(8) / R, about 0.5 uA at tt.} 0 -520 0 0 0.3 0.3 {}
T {Start-up: M10 copies M2's current into SENSE, and M9 above its diode M11 pulls SENSE down.
M6 feeds VBN from VDD, so none of its current reaches M2 or M10. While VBP sits near VDD, M9 wins,
the inverter M7 M8 drives KICK high and M6 feeds VBN. Once M10 carries more than M9, SENSE rises,
KICK falls to VSS and M6 is held off below its source. M9 weakens as VBP falls, so the running
loop holds SENSE at VDD against M9's own small current.} 700 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -480 0 0 {name=p101 lab=VDD}
C {devices/iopin.sym} -300 -440 0 0 {name=p102 lab=VSS}
C {devices/opin.sym} -300 -400 0 0 {name=p103 lab=VBN}
C {devices/opin.sym} -300 -360 0 0 {name=p104 lab=VBP}
C {devices/opin.sym} -300 -320 0 0 {name=p105 lab=IOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=M3 nf=1 W=1 L=8 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -220 20 -200 {lab=VBP}
C {devices/lab_pin.sym} 20 -200 1 1 {name=p1 sig_type=std_logic lab=VBP}
N 20 -280 20 -300 {lab=VDD}
C {devices/lab_pin.sym} 20 -300 3 1 {name=p2 sig_type=std_logic lab=VDD}
N -20 -250 -40 -250 {lab=VBP}
C {devices/lab_pin.sym} -40 -250 0 0 {name=p3 sig_type=std_logic lab=VBP}
N 20 -250 40 -250 {lab=VDD}
C {devices/lab_pin.sym} 40 -250 2 0 {name=p4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -250 0 0 {name=M4 nf=1 W=1 L=8 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 -220 220 -200 {lab=VBN}
C {devices/lab_pin.sym} 220 -200 1 1 {name=p5 sig_type=std_logic lab=VBN}
N 220 -280 220 -300 {lab=VDD}
C {devices/lab_pin.sym} 220 -300 3 1 {name=p6 sig_type=std_logic lab=VDD}
N 180 -250 160 -250 {lab=VBP}
C {devices/lab_pin.sym} 160 -250 0 0 {name=p7 sig_type=std_logic lab=VBP}
N 220 -250 240 -250 {lab=VDD}
C {devices/lab_pin.sym} 240 -250 2 0 {name=p8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=M10 nf=1 W=1 L=8 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -220 420 -200 {lab=SENSE}
C {devices/lab_pin.sym} 420 -200 1 1 {name=p9 sig_type=std_logic lab=SENSE}
N 420 -280 420 -300 {lab=VDD}
C {devices/lab_pin.sym} 420 -300 3 1 {name=p10 sig_type=std_logic lab=VDD}
N 380 -250 360 -250 {lab=VBP}
C {devices/lab_pin.sym} 360 -250 0 0 {name=p11 sig_type=std_logic lab=VBP}
N 420 -250 440 -250 {lab=VDD}
C {devices/lab_pin.sym} 440 -250 2 0 {name=p12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1 nf=1 W=2.5 L=2 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 70 20 50 {lab=VBN}
C {devices/lab_pin.sym} 20 50 3 1 {name=p13 sig_type=std_logic lab=VBN}
N 20 130 20 150 {lab=VSS}
C {devices/lab_pin.sym} 20 150 1 1 {name=p14 sig_type=std_logic lab=VSS}
N -20 100 -40 100 {lab=VBN}
C {devices/lab_pin.sym} -40 100 0 0 {name=p15 sig_type=std_logic lab=VBN}
N 20 100 40 100 {lab=VSS}
C {devices/lab_pin.sym} 40 100 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M2 nf=1 W=2.5 L=2 mult=32 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 70 220 50 {lab=VBP}
C {devices/lab_pin.sym} 220 50 3 1 {name=p17 sig_type=std_logic lab=VBP}
N 220 130 220 150 {lab=RS}
C {devices/lab_pin.sym} 220 150 1 1 {name=p18 sig_type=std_logic lab=RS}
N 180 100 160 100 {lab=VBN}
C {devices/lab_pin.sym} 160 100 0 0 {name=p19 sig_type=std_logic lab=VBN}
N 220 100 240 100 {lab=VSS}
C {devices/lab_pin.sym} 240 100 2 0 {name=p20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M5 nf=1 W=2.5 L=2 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
N 420 70 420 50 {lab=IOUT}
C {devices/lab_pin.sym} 420 50 3 1 {name=p21 sig_type=std_logic lab=IOUT}
N 420 130 420 150 {lab=VSS}
C {devices/lab_pin.sym} 420 150 1 1 {name=p22 sig_type=std_logic lab=VSS}
N 380 100 360 100 {lab=VBN}
C {devices/lab_pin.sym} 360 100 0 0 {name=p23 sig_type=std_logic lab=VBN}
N 420 100 440 100 {lab=VSS}
C {devices/lab_pin.sym} 440 100 2 0 {name=p24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 300 0 0 {name=R1 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 200 270 200 250 {lab=RS}
C {devices/lab_pin.sym} 200 250 3 1 {name=p25 sig_type=std_logic lab=RS}
N 200 330 200 350 {lab=RA}
C {devices/lab_pin.sym} 200 350 1 1 {name=p26 sig_type=std_logic lab=RA}
N 180 300 160 300 {lab=VSS}
C {devices/lab_pin.sym} 160 300 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 300 0 0 {name=R2 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 300 270 300 250 {lab=RA}
C {devices/lab_pin.sym} 300 250 3 1 {name=p28 sig_type=std_logic lab=RA}
N 300 330 300 350 {lab=RB}
C {devices/lab_pin.sym} 300 350 1 1 {name=p29 sig_type=std_logic lab=RB}
N 280 300 260 300 {lab=VSS}
C {devices/lab_pin.sym} 260 300 0 0 {name=p30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 300 0 0 {name=R3 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 400 270 400 250 {lab=RB}
C {devices/lab_pin.sym} 400 250 3 1 {name=p31 sig_type=std_logic lab=RB}
N 400 330 400 350 {lab=RC}
C {devices/lab_pin.sym} 400 350 1 1 {name=p32 sig_type=std_logic lab=RC}
N 380 300 360 300 {lab=VSS}
C {devices/lab_pin.sym} 360 300 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 300 0 0 {name=R4 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 500 270 500 250 {lab=RC}
C {devices/lab_pin.sym} 500 250 3 1 {name=p34 sig_type=std_logic lab=RC}
N 500 330 500 350 {lab=RD}
C {devices/lab_pin.sym} 500 350 1 1 {name=p35 sig_type=std_logic lab=RD}
N 480 300 460 300 {lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 300 0 0 {name=R5 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 600 270 600 250 {lab=RD}
C {devices/lab_pin.sym} 600 250 3 1 {name=p37 sig_type=std_logic lab=RD}
N 600 330 600 350 {lab=RE}
C {devices/lab_pin.sym} 600 350 1 1 {name=p38 sig_type=std_logic lab=RE}
N 580 300 560 300 {lab=VSS}
C {devices/lab_pin.sym} 560 300 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 300 0 0 {name=R6 L=20 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
N 700 270 700 250 {lab=RE}
C {devices/lab_pin.sym} 700 250 3 1 {name=p40 sig_type=std_logic lab=RE}
N 700 330 700 350 {lab=VSS}
C {devices/lab_pin.sym} 700 350 1 1 {name=p41 sig_type=std_logic lab=VSS}
N 680 300 660 300 {lab=VSS}
C {devices/lab_pin.sym} 660 300 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=M6 nf=1 W=1 L=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 820 -280 820 -300 {lab=VDD}
C {devices/lab_pin.sym} 820 -300 3 1 {name=p43 sig_type=std_logic lab=VDD}
N 820 -220 820 -200 {lab=VBN}
C {devices/lab_pin.sym} 820 -200 1 1 {name=p44 sig_type=std_logic lab=VBN}
N 780 -250 760 -250 {lab=KICK}
C {devices/lab_pin.sym} 760 -250 0 0 {name=p45 sig_type=std_logic lab=KICK}
N 820 -250 840 -250 {lab=VSS}
C {devices/lab_pin.sym} 840 -250 2 0 {name=p46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=M7 nf=1 W=1 L=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -220 1020 -200 {lab=KICK}
C {devices/lab_pin.sym} 1020 -200 1 1 {name=p47 sig_type=std_logic lab=KICK}
N 1020 -280 1020 -300 {lab=VDD}
C {devices/lab_pin.sym} 1020 -300 3 1 {name=p48 sig_type=std_logic lab=VDD}
N 980 -250 960 -250 {lab=SENSE}
C {devices/lab_pin.sym} 960 -250 0 0 {name=p49 sig_type=std_logic lab=SENSE}
N 1020 -250 1040 -250 {lab=VDD}
C {devices/lab_pin.sym} 1040 -250 2 0 {name=p50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M8 nf=1 W=1 L=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1020 70 1020 50 {lab=KICK}
C {devices/lab_pin.sym} 1020 50 3 1 {name=p51 sig_type=std_logic lab=KICK}
N 1020 130 1020 150 {lab=VSS}
C {devices/lab_pin.sym} 1020 150 1 1 {name=p52 sig_type=std_logic lab=VSS}
N 980 100 960 100 {lab=SENSE}
C {devices/lab_pin.sym} 960 100 0 0 {name=p53 sig_type=std_logic lab=SENSE}
N 1020 100 1040 100 {lab=VSS}
C {devices/lab_pin.sym} 1040 100 2 0 {name=p54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=M9 nf=1 W=0.42 L=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1220 70 1220 50 {lab=SENSE}
C {devices/lab_pin.sym} 1220 50 3 1 {name=p55 sig_type=std_logic lab=SENSE}
N 1220 130 1220 150 {lab=TAIL}
C {devices/lab_pin.sym} 1220 150 1 1 {name=p56 sig_type=std_logic lab=TAIL}
N 1180 100 1160 100 {lab=VBP}
C {devices/lab_pin.sym} 1160 100 0 0 {name=p57 sig_type=std_logic lab=VBP}
N 1220 100 1240 100 {lab=VSS}
C {devices/lab_pin.sym} 1240 100 2 0 {name=p58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=M11 nf=1 W=0.42 L=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 70 1420 50 {lab=TAIL}
C {devices/lab_pin.sym} 1420 50 3 1 {name=p59 sig_type=std_logic lab=TAIL}
N 1420 130 1420 150 {lab=VSS}
C {devices/lab_pin.sym} 1420 150 1 1 {name=p60 sig_type=std_logic lab=VSS}
N 1380 100 1360 100 {lab=TAIL}
C {devices/lab_pin.sym} 1360 100 0 0 {name=p61 sig_type=std_logic lab=TAIL}
N 1420 100 1440 100 {lab=VSS}
C {devices/lab_pin.sym} 1440 100 2 0 {name=p62 sig_type=std_logic lab=VSS}
