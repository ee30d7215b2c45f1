v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Iin forces 10 uA into the input unit of two fingers (VGS about 1.38 V at tt).
Ehold holds OUT at v(IN), and Vin and Vout read the two currents.} -480 -300 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -340 -130 -340 -110 {lab=VDD}
N -340 -50 -340 -30 {lab=FEED}
N -340 -10 -340 10 {lab=FEED}
N -340 70 -340 90 {lab=IN}
N -220 0 -200 0 {lab=IN}
N -40 0 -20 0 {lab=OUT}
N -120 60 -120 80 {lab=GND}
N 100 -10 100 10 {lab=HOLD}
N 100 70 100 90 {lab=OUT}
N 280 -10 280 10 {lab=HOLD}
N 280 70 280 90 {lab=GND}
N 220 20 240 20 {lab=IN}
N 220 60 240 60 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -340 -80 0 0 {name=Iin value=10u}
C {devices/lab_pin.sym} -340 -130 1 1 {name=p4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -30 3 1 {name=p5 sig_type=std_logic lab=FEED}
C {devices/ammeter.sym} -340 40 0 0 {name=Vin savecurrent=false}
C {devices/lab_pin.sym} -340 -10 1 1 {name=p7 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} -340 90 3 1 {name=p8 sig_type=std_logic lab=IN}
C {hb_prim_mirror.sym} -120 0 0 0 {name=x1}
C {devices/lab_pin.sym} -220 0 0 0 {name=p10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 0 0 1 {name=p11 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} -120 80 0 0 {name=l12 lab=GND}
C {devices/ammeter.sym} 100 40 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 100 -10 1 1 {name=p14 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 100 90 3 1 {name=p15 sig_type=std_logic lab=OUT}
C {devices/vcvs.sym} 280 40 0 0 {name=Ehold value=1}
C {devices/lab_pin.sym} 280 -10 1 1 {name=p17 sig_type=std_logic lab=HOLD}
C {devices/gnd.sym} 280 90 0 0 {name=l18 lab=GND}
C {devices/lab_pin.sym} 220 20 0 0 {name=p19 sig_type=std_logic lab=IN}
C {devices/gnd.sym} 220 60 0 0 {name=l20 lab=GND}
C {devices/code_shown.sym} -480 200 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
* output held at the input's voltage
op
let ratio_err_pct = (i(vout) / (4 * i(vin)) - 1) * 100
print ratio_err_pct
.endc
"}
