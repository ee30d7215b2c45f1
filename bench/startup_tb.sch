v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vsupply ramps from zero to vdd in ramp_us, and the transient starts with no initial conditions.
Ehold holds IOUT at half the ramping supply, and Viout reads the current that the reference sinks there.
Cvbn and Cvbp load the bias lines with the gate capacitance that they drive in hb_nmccb.} -480 -300 0 0 0.3 0.3 {}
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
N -120 170 -120 190 {lab=VBN}
N -120 250 -120 270 {lab=GND}
N 0 170 0 190 {lab=VDD}
N 0 250 0 270 {lab=VBP}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value="dc \{vdd\} pwl(0 0 \{ramp_us*1u\} \{vdd\})" savecurrent=false}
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
C {devices/capa.sym} -120 220 0 0 {name=Cvbn m=1 value=\{vbn_load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -120 170 1 1 {name=p18 sig_type=std_logic lab=VBN}
C {devices/gnd.sym} -120 270 0 0 {name=l19 lab=GND}
C {devices/capa.sym} 0 220 0 0 {name=Cvbp m=1 value=\{vbp_load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 170 1 1 {name=p21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 270 3 1 {name=p22 sig_type=std_logic lab=VBP}
C {devices/code_shown.sym} -480 360 0 0 {name=measure only_toplevel=false value="* Each bias line carries the gate capacitance that it will drive in hb_nmccb. The amplifier
* is not drawn yet, so 5 pF a line is an estimate.
.param vbn_load=5p vbp_load=5p
.csparam stop_time = \{(ramp_us + 200) * 1u\}
.control
set num_threads=1

* operating current at the corner's full supply
op
let operating = i(viout)
let full = v(vdd)
* tran leaves the op plot behind, so its values are carried in variables
set operating_current = \\"$&operating\\"
set full_supply = \\"$&full\\"

* every node within the rails
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw
if $shellstatus ne 0
  echo no start-up figure printed because the operating point is refused
else
  * power-up from zero
  tran 0.1u $&stop_time 0 0.1u
  let operating = $operating_current
  let level = 0.9 * $full_supply
  let sink = i(viout)
  let supply = v(vdd)
  let points = length(time)
  let point = vector(points)
  let iout_ua = sink[points - 1] * 1e6
  print iout_ua

  * first sample at 90 % of the supply, and last sample outside the band
  let reached = points - vecmax((supply ge level) * (points - point))
  let excess = abs(sink - operating) - 0.05 * operating
  let last_out = vecmax((excess gt 0) * (point + 1)) - 1

  if operating le 0
    echo no settling time printed because the operating current is not positive
  else
    if reached ge points
      echo no settling time printed because the supply never reaches 90 %
    else
      if last_out ge points - 1
        echo no settling time printed because the IOUT current ends outside the band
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
  end
end
.endc
"}
