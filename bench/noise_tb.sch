v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x1 is a unity-gain follower, and its output noise is referred to Vin.} -480 -300 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -340 -50 -340 -30 {lab=INP}
N -340 30 -340 50 {lab=GND}
N -180 -30 -160 -30 {lab=INP}
N -180 30 -160 30 {lab=OUT}
N 0 0 20 0 {lab=OUT}
N -80 -100 -80 -80 {lab=VDD}
N -80 80 -80 100 {lab=GND}
N 120 -50 120 -30 {lab=OUT}
N 120 30 120 50 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p2 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -340 0 0 0 {name=Vin value="dc \{vdd/2\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} -340 -50 1 1 {name=p5 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -340 50 0 0 {name=l6 lab=GND}
C {hb_nmccb.sym} -80 0 0 0 {name=x1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=p8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 30 0 0 {name=p9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -80 -100 1 1 {name=p11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -80 100 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 120 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -50 1 1 {name=p14 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 120 50 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} -480 200 0 0 {name=measure only_toplevel=false value=".param cload=100p
* Newton starts the op with the bias lines where a power-up leaves them. From there Newton still
* fails, because the core starts at 0 V, and the op then comes from gmin stepping. Source stepping,
* which would follow, stops short of the solution and can land on kilovolts across the reference's
* resistor string, a solution that the model's voltage coefficient allows. The xhigh_po model on
* V1 overflows during gmin stepping at ss_hot unless the bias lines start where the power-up left
* them.
.param vbn_start=0 vbp_start=0
.nodeset v(x1.vbn)=\{vbn_start\} v(x1.vbp)=\{vbp_start\}
.option gminsteps=1
.control
set num_threads=1

* power-up from zero, every node at 0 V and the supply stepped to its full value
* Steps of 1 us, and now and then of 0.1 us, let Newton land past the voltage at which the
* coefficient of res_xhigh_po leaves R1 no resistance, and V1R then ran away to kilovolts, so the
* step is held to 50 ns.
tran 0.05u 200u 0 0.05u uic

* every node within the rails over the power-up
set filetype=ascii
write power_up.raw all
shell tclsh $ROOT/check/operating_point.tcl power_up.raw
if $shellstatus ne 0
  echo no noise printed because the power-up leaves the rails
  quit
end
shell rm power_up.raw

* bias lines where the power-up left them
let last = length(time) - 1
let vbn_end = v(x1.vbn)[last]
let vbp_end = v(x1.vbp)[last]
set vbn_value = \"$&vbn_end\"
set vbp_value = \"$&vbp_end\"
alterparam vbn_start = $vbn_value
alterparam vbp_start = $vbp_value
reset

* follower at its operating point
op
let distance = abs(v(out) - v(inp))
set follows = \"$&distance\"

* every node within the rails and the reference at its operating current
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_nmccb
if $shellstatus ne 0
  echo no noise printed because the operating point is refused
else
  noise v(out) vin dec 10 1k 10k

  * density at the sweep's first point, 1 kHz
  setplot noise1
  let hertz = real(frequency)
  if $follows gt 0.1
    echo no noise printed because OUT is more than 100 mV from INP at the operating point
  else
    if abs(hertz[0] - 1k) gt 1m
      echo no noise printed because the sweep does not start at 1 kHz
    else
      let vn_1k_nv = inoise_spectrum[0] * 1e9
      print vn_1k_nv
    end
  end
end
.endc
"}
