v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x1 is a unity-gain follower. Vprobe and Iprobe break its loop between OUT and INN for Tian's
method, and Vin drives INP for the closed-loop response.} -480 -300 0 0 0.3 0.3 {}
N -480 -50 -480 -30 {lab=VDD}
N -480 30 -480 50 {lab=GND}
N -340 -50 -340 -30 {lab=INP}
N -340 30 -340 50 {lab=GND}
N -180 -30 -160 -30 {lab=INP}
N -180 30 -160 30 {lab=INN}
N 0 0 20 0 {lab=OUT}
N -80 -100 -80 -80 {lab=VDD}
N -80 80 -80 100 {lab=GND}
N 120 -50 120 -30 {lab=INN}
N 120 30 120 50 {lab=OUT}
N 240 -50 240 -30 {lab=GND}
N 240 30 240 50 {lab=OUT}
N 360 -50 360 -30 {lab=OUT}
N 360 30 360 50 {lab=GND}
C {devices/vsource.sym} -480 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -50 1 1 {name=p2 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 50 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -340 0 0 0 {name=Vin value="dc \{vdd/2\} ac 0" savecurrent=false}
C {devices/lab_pin.sym} -340 -50 1 1 {name=p5 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -340 50 0 0 {name=l6 lab=GND}
C {hb_nmccb.sym} -80 0 0 0 {name=x1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=p8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 30 0 0 {name=p9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -80 -100 1 1 {name=p11 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -80 100 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vprobe value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 120 -50 1 1 {name=p14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 50 3 1 {name=p15 sig_type=std_logic lab=OUT}
C {devices/isource.sym} 240 0 0 0 {name=Iprobe value="dc 0 ac 0"}
C {devices/lab_pin.sym} 240 -50 1 1 {name=p17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 240 50 3 1 {name=p18 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 360 0 0 0 {name=Cload m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -50 1 1 {name=p20 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 360 50 0 0 {name=l21 lab=GND}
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
  echo no loop figure printed because the power-up leaves the rails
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

* operating point of the closed follower
op

* every node within the rails and the reference at its operating current
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_nmccb
if $shellstatus ne 0
  echo no loop figure printed because the operating point is refused
else
  * voltage injection, current injection, then the closed loop from INP
  ac dec 100 1m 1g
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 100 1m 1g
  alter @iprobe[acmag] = 0
  alter @vin[acmag] = 1
  ac dec 100 1m 1g

  * Tian's loop gain from the two injections
  * ia and ib are the currents into the OUT side and the INN side of the probe in the second
  * run. The products are kept over one denominator because ib is exactly 0 into an ideal input.
  let va = ac1.v(out)
  let vb = ac1.v(inn)
  let ia = 1 + ac2.i(vprobe)
  let ib = -ac2.i(vprobe)
  let loop = -(va * ia + vb * ib) / (vb * ia - va * ib + 2 * vb * ib)
  let loop_db = db(loop)
  let phase = cph(loop) * 180 / pi
  let hertz = real(frequency)
  let points = length(hertz)
  let point = vector(points)
  let gain_db = loop_db[0]
  print gain_db

  * dominant pole, where the loop gain first falls 3 dB below its low-frequency value
  let low = loop_db lt (gain_db - 3)
  if vecmax(low) gt 0.5
    let drop = points - 1 - vecmax(low[1, points - 1] * (points - 1 - point[1, points - 1]))
    let share = (loop_db[drop - 1] - gain_db + 3) / (loop_db[drop - 1] - loop_db[drop])
    let pole_hz = hertz[drop - 1] * (hertz[drop] / hertz[drop - 1]) ^ share
    print pole_hz
  end

  * 0 dB crossings, counted both ways
  let above = loop_db ge 0
  let change = abs(above[1, points - 1] - above[0, points - 2])
  let crossings = mean(change) * (points - 1)
  if gain_db le 0
    echo no crossing printed because the loop gain is not above 0 dB at the lowest frequency
  else
    if crossings lt 0.5
      echo no crossing printed because the loop gain stays above 0 dB to the end of the sweep
    else
      * first crossing, interpolated in dB against log frequency
      let first = points - 1 - vecmax(change * (points - 1 - point[0, points - 2]))
      let share = loop_db[first] / (loop_db[first] - loop_db[first + 1])
      let gbw_mhz = hertz[first] * (hertz[first + 1] / hertz[first]) ^ share / 1e6
      print gbw_mhz
      if crossings gt 1.5
        echo no phase margin printed because the loop gain crosses 0 dB more than once
      else
        if real(loop[0]) le 0
          echo no phase margin printed because the loop gain is not positive at the lowest frequency
        else
          * Right-half-plane poles can lift the phase above 0 degrees by the crossing, and the margin
          * would then read above 180 degrees and pass the row although the follower is unstable. A
          * phase below -360 degrees is printed, because its margin is negative and fails the row.
          let pm_deg = 180 + phase[first] + (phase[first + 1] - phase[first]) * share
          if pm_deg gt 180
            echo no phase margin printed because the loop phase is above 0 degrees at the crossing
          else
            print pm_deg
          end
        end
      end
    end
  end

  * closed-loop peak above the low-frequency value
  let closed_db = db(v(out) / v(inp))
  let peaking_db = vecmax(closed_db) - closed_db[0]
  print peaking_db

  * waveforms for the plots, in the run folder
  let closed_deg = cph(v(out) / v(inp)) * 180 / pi
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain.txt loop_db phase
  wrdata closed_loop.txt closed_db closed_deg
end
.endc
"}
