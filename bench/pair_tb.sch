v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INP sits at half the supply and Eloop drives INN until DP equals DN,
so v(INN) - v(INP) is the input offset. Rp and Rn are equal ideal loads.} -480 -340 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -340 -250 -340 -230 {lab=VDD}
N -340 -170 -340 -150 {lab=TAIL}
N -340 -10 -340 10 {lab=INP}
N -340 70 -340 90 {lab=GND}
N -220 -40 -200 -40 {lab=INP}
N -220 0 -200 0 {lab=INN}
N -140 40 -140 60 {lab=DP}
N -100 40 -100 60 {lab=DN}
N -140 -100 -140 -80 {lab=TAIL}
N -100 -100 -100 -80 {lab=VDD}
N -140 110 -140 130 {lab=DP}
N -140 190 -140 210 {lab=GND}
N -40 110 -40 130 {lab=DN}
N -40 190 -40 210 {lab=GND}
N 200 -50 200 -30 {lab=INN}
N 200 30 200 50 {lab=INP}
N 140 -20 160 -20 {lab=DN}
N 140 20 160 20 {lab=DP}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -340 -200 0 0 {name=Itail value=10u}
C {devices/lab_pin.sym} -340 -250 1 1 {name=p4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -150 3 1 {name=p5 sig_type=std_logic lab=TAIL}
C {devices/vsource.sym} -340 40 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -340 -10 1 1 {name=p7 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -340 90 0 0 {name=l8 lab=GND}
C {hb_prim_pair.sym} -120 -20 0 0 {name=x1}
C {devices/lab_pin.sym} -220 -40 0 0 {name=p10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -220 0 0 0 {name=p11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -140 60 3 1 {name=p12 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -100 60 3 1 {name=p13 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -140 -100 1 1 {name=p14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -100 -100 1 1 {name=p15 sig_type=std_logic lab=VDD}
C {devices/res.sym} -140 160 0 0 {name=Rp value=100k}
C {devices/lab_pin.sym} -140 110 1 1 {name=p17 sig_type=std_logic lab=DP}
C {devices/gnd.sym} -140 210 0 0 {name=l18 lab=GND}
C {devices/res.sym} -40 160 0 0 {name=Rn value=100k}
C {devices/lab_pin.sym} -40 110 1 1 {name=p20 sig_type=std_logic lab=DN}
C {devices/gnd.sym} -40 210 0 0 {name=l21 lab=GND}
C {devices/vcvs.sym} 200 0 0 0 {name=Eloop value=1e4}
C {devices/lab_pin.sym} 200 -50 1 1 {name=p23 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 200 50 3 1 {name=p24 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 140 -20 0 0 {name=p25 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 140 20 0 0 {name=p26 sig_type=std_logic lab=DP}
C {devices/code_shown.sym} -480 320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
* offset closed by Eloop
op
let vos_mv = (v(inn) - v(inp)) * 1000
print vos_mv
.endc
"}
