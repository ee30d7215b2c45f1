v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vbot drives BOT and both top plates sit at AC ground, so only capacitance to BOT
(wiring included) carries current. Top-plate capacitance to substrate or to
the other top plate sees no AC voltage and is not counted.} -340 -220 0 0 0.3 0.3 {}
N -340 90 -340 110 {lab=BOT}
N -340 170 -340 190 {lab=GND}
N -140 -80 -140 -60 {lab=TA}
N -100 -80 -100 -60 {lab=TB}
N -120 60 -120 80 {lab=BOT}
N 100 -90 100 -70 {lab=TA}
N 100 -10 100 10 {lab=GND}
N 240 -90 240 -70 {lab=TB}
N 240 -10 240 10 {lab=GND}
C {devices/vsource.sym} -340 140 0 0 {name=Vbot value="dc \{vdd/2\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -340 90 1 1 {name=p1 sig_type=std_logic lab=BOT}
C {devices/gnd.sym} -340 190 0 0 {name=l2 lab=GND}
C {hb_prim_mim.sym} -120 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -80 1 1 {name=p4 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} -100 -80 1 1 {name=p5 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} -120 80 3 1 {name=p6 sig_type=std_logic lab=BOT}
C {devices/ammeter.sym} 100 -40 0 0 {name=Vta savecurrent=false}
C {devices/lab_pin.sym} 100 -90 1 1 {name=p8 sig_type=std_logic lab=TA}
C {devices/gnd.sym} 100 10 0 0 {name=l9 lab=GND}
C {devices/ammeter.sym} 240 -40 0 0 {name=Vtb savecurrent=false}
C {devices/lab_pin.sym} 240 -90 1 1 {name=p11 sig_type=std_logic lab=TB}
C {devices/gnd.sym} 240 10 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} -340 280 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
* group currents into AC ground at 1 MHz
ac lin 1 1meg 1meg
let c_ta = imag(i(vta)) / (2 * pi * real(frequency))
let c_tb = imag(i(vtb)) / (2 * pi * real(frequency))
let ratio_err_pct = (c_tb / c_ta / 3 - 1) * 100
print ratio_err_pct
.endc
"}
