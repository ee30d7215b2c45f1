v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vsupply is swept from 3.0 V to 3.6 V in 50 mV steps. Ehold holds IOUT at half the supply,
and Viout reads the current that the reference sinks there.} -480 -300 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -120 -100 -120 -80 {lab=VDD}
N -120 80 -120 100 {lab=GND}
N -20 -30 0 -30 {lab=VBN}
N -20 0 0 0 {lab=VBP}
N -20 30 0 30 {lab=IOUT}
N 100 -10 100 10 {lab=HOLD}
N 100 70 100 90 {lab=IOUT}
N 280 -10 280 10 {lab=HOLD}
N 280 70 280 90 {lab=GND}
N 220 20 240 20 {lab=VDD}
N 220 60 240 60 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l2 lab=GND}
C {hb_iref.sym} -120 0 0 0 {name=x1}
C {devices/lab_pin.sym} -120 -100 1 1 {name=p4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -120 100 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 0 0 0 1 {name=p7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 0 30 0 1 {name=p8 sig_type=std_logic lab=IOUT}
C {devices/ammeter.sym} 100 40 0 0 {name=Viout savecurrent=false}
C {devices/lab_pin.sym} 100 -10 1 1 {name=p10 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 100 90 3 1 {name=p11 sig_type=std_logic lab=IOUT}
C {devices/vcvs.sym} 280 40 0 0 {name=Ehold value=0.5}
C {devices/lab_pin.sym} 280 -10 1 1 {name=p13 sig_type=std_logic lab=HOLD}
C {devices/gnd.sym} 280 90 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} 220 20 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 220 60 0 0 {name=l16 lab=GND}
C {devices/code_shown.sym} -480 200 0 0 {name=measure only_toplevel=false value="* Start Newton near the running point, because from zero the resistor model overflows in
* some mismatch samples before gmin stepping recovers, and ngspice reports that as an error.
.nodeset v(VBN)=0.8 v(VBP)=1.8
.control
set num_threads=1
dc vsupply 3.0 3.6 0.05

* every node within the rails and IOUT near the reference's operating current, at every point
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_iref
if $shellstatus ne 0
  echo no deviation printed because the operating point is refused
else
  * 3.3 V point found by its voltage
  * The sweep's points carry rounding, so 3.3 V is matched within 1 uV.
  let supply = v(vdd)
  let sink = i(viout)
  let point = vector(length(supply))
  let nominal_index = vecmax((abs(supply - 3.3) lt 1u) * (point + 1)) - 1

  if nominal_index lt 0
    echo no deviation printed because the sweep has no 3.3 V point
  else
    let nominal = sink[nominal_index]
    let dev_high_pct = (vecmax(sink) / nominal - 1) * 100
    let dev_low_pct = (vecmin(sink) / nominal - 1) * 100
    print dev_high_pct
    print dev_low_pct
  end
end
.endc
"}
