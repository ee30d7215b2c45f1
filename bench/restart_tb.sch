v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vsupply holds the supply at vdd from the start. Until release_us, Shold_n holds VBN at VSS and
Shold_p holds VBP at VDD, so the transient starts from the zero-current state with the supply up.
Ehold holds IOUT at half the supply, and Viout reads the current that the reference sinks there.
Cvbn and Cvbp load the bias lines, 5 pF each unless vbn_load and vbp_load say otherwise.} -480 -300 0 0 0.3 0.3 {}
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
N 200 170 200 190 {lab=VBN}
N 200 250 200 270 {lab=GND}
N 140 220 160 220 {lab=RELEASE}
N 140 240 160 240 {lab=GND}
N 360 170 360 190 {lab=VDD}
N 360 250 360 270 {lab=VBP}
N 300 220 320 220 {lab=RELEASE}
N 300 240 320 240 {lab=GND}
N 480 170 480 190 {lab=RELEASE}
N 480 250 480 270 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value="dc \{vdd\}" savecurrent=false}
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
C {devices/switch_ngspice.sym} 200 220 0 0 {name=Shold_n model=hold}
C {devices/lab_pin.sym} 200 170 1 1 {name=p24 sig_type=std_logic lab=VBN}
C {devices/gnd.sym} 200 270 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} 140 220 0 0 {name=p26 sig_type=std_logic lab=RELEASE}
C {devices/gnd.sym} 140 240 1 0 {name=l27 lab=GND}
C {devices/switch_ngspice.sym} 360 220 0 0 {name=Shold_p model=hold}
C {devices/lab_pin.sym} 360 170 1 1 {name=p29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 270 3 1 {name=p30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 300 220 0 0 {name=p31 sig_type=std_logic lab=RELEASE}
C {devices/gnd.sym} 300 240 1 0 {name=l32 lab=GND}
C {devices/vsource.sym} 480 220 0 0 {name=Vrelease value="dc 0 pwl(0 1 \{release_us*1u\} 1 \{release_us*1u + 10n\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 480 170 1 1 {name=p34 sig_type=std_logic lab=RELEASE}
C {devices/gnd.sym} 480 270 0 0 {name=l35 lab=GND}
C {devices/code_shown.sym} -480 360 0 0 {name=measure only_toplevel=false value="* The holds close once RELEASE is above 0.6 V and open once it is below 0.4 V. Open, each
* leaks 1 pA a volt.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
* With trapezoidal integration the sink current rang by 6 % from one step to the next after a
* release, with every node voltage still, so the bench integrates with gear.
.option method=gear
.param vbn_load=5p vbp_load=5p release_us=1
.csparam stop_time = \{(release_us + 200) * 1u\}
.csparam release_time = \{release_us * 1u\}
.control
set num_threads=1

* operating current with the lines free, from the DC value of RELEASE
op
let operating = i(viout)
* tran leaves the op plot behind, so its value is carried in a variable
set operating_current = \\"$&operating\\"

* every node within the rails
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw
if $shellstatus ne 0
  echo no restart figure printed because the operating point is refused
else
  * held in the zero-current state, then released
  tran 0.1u $&stop_time 0 0.1u
  let operating = $operating_current
  let sink = i(viout)
  let points = length(time)
  let point = vector(points)
  let iout_ua = sink[points - 1] * 1e6
  print iout_ua

  * last sample outside the band
  let excess = abs(sink - operating) - 0.05 * operating
  let last_out = vecmax((excess gt 0) * (point + 1)) - 1

  if operating le 0
    echo no settling time printed because the operating current is not positive
  else
    if last_out ge points - 1
      echo no settling time printed because the IOUT current ends outside the band
    else
      let entry = time[0]
      if last_out ge 0
        let entry = time[last_out] + (time[last_out + 1] - time[last_out]) * excess[last_out] / (excess[last_out] - excess[last_out + 1])
      end
      let settle_us = 0
      if entry gt release_time
        let settle_us = (entry - release_time) * 1e6
      end
      print settle_us
    end
  end
end
.endc
"}
