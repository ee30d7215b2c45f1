v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vsupply ramps from zero to vdd in ramp_us, and the transient starts with no initial conditions.
x1 is a unity-gain follower, and Ehalf holds INP at half the ramping supply.} -480 -300 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -300 -50 -300 -30 {lab=INP}
N -300 30 -300 50 {lab=GND}
N -360 -20 -340 -20 {lab=VDD}
N -360 20 -340 20 {lab=GND}
N -180 -30 -160 -30 {lab=INP}
N -180 30 -160 30 {lab=OUT}
N 0 0 20 0 {lab=OUT}
N -80 -100 -80 -80 {lab=VDD}
N -80 80 -80 100 {lab=GND}
N 120 -50 120 -30 {lab=OUT}
N 120 30 120 50 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value="dc \{vdd\} pwl(0 0 \{ramp_us*1u\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p2 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l3 lab=GND}
C {devices/vcvs.sym} -300 0 0 0 {name=Ehalf value=0.5}
C {devices/lab_pin.sym} -300 -50 1 1 {name=p5 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -300 50 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -360 -20 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -360 20 0 0 {name=p8 sig_type=std_logic lab=GND}
C {hb_nmccb.sym} -80 0 0 0 {name=x1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=p10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 30 0 0 {name=p11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -80 -100 1 1 {name=p13 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -80 100 0 0 {name=l14 lab=GND}
C {devices/capa.sym} 120 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -50 1 1 {name=p16 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 120 50 0 0 {name=l17 lab=GND}
C {devices/code_shown.sym} -480 200 0 0 {name=measure only_toplevel=false value=".param cload=100p
.csparam stop_time = \{(ramp_us + 400) * 1u\}
.csparam full_supply = \{vdd\}
.control
set num_threads=1

* power-up from zero
tran 0.1u $&stop_time 0 0.1u

* every node within the rails over the power-up
set filetype=ascii
write power_up.raw all
shell tclsh $ROOT/check/operating_point.tcl power_up.raw
if $shellstatus ne 0
  echo no settling time printed because the power-up leaves the rails
  quit
end
shell rm power_up.raw

let level = 0.9 * full_supply
let supply = v(vdd)
let points = length(time)
let point = vector(points)

* first sample at 90 % of the supply, and last sample outside the band around INP
let reached = points - vecmax((supply ge level) * (points - point))
let excess = abs(v(out) - v(inp)) - 0.01 * full_supply
let last_out = vecmax((excess gt 0) * (point + 1)) - 1

if reached ge points
  echo no settling time printed because the supply never reaches 90 %
else
  if last_out ge points - 1
    echo no settling time printed because the output ends outside the band
  else
    let t90 = time[0]
    if reached gt 0
      let t90 = time[reached - 1] + (time[reached] - time[reached - 1]) * (level - supply[reached - 1]) / (supply[reached] - supply[reached - 1])
    end
    let entry = time[0]
    if last_out ge 0
      let entry = time[last_out] + (time[last_out + 1] - time[last_out]) * excess[last_out] / (excess[last_out] - excess[last_out + 1])
    end
    let settle_us = 0
    if entry gt t90
      let settle_us = (entry - t90) * 1e6
    end
    print settle_us
  end
end
.endc
"}
