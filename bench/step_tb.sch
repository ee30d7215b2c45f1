v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x1 is a unity-gain follower. Vin steps INP by 10 mV at 1 us, then from half the supply
minus 0.5 V to plus 0.5 V at 61 us and back at 121 us.} -480 -300 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -340 0 0 0 {name=Vin value="dc \{vdd/2\} pwl(0 \{vdd/2\} 1u \{vdd/2\} 1.001u \{vdd/2 + 10m\} 41u \{vdd/2 + 10m\} 41.001u \{vdd/2 - 0.5\} 61u \{vdd/2 - 0.5\} 61.001u \{vdd/2 + 0.5\} 121u \{vdd/2 + 0.5\} 121.001u \{vdd/2 - 0.5\})" savecurrent=false}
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
.csparam level = \{vdd/2\}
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
  echo no step figure printed because the power-up leaves the rails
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

* start and final value of the 10 mV step, from the operating points on either side of it
op
let low = v(out)
set low_plot = $curplot

* every node within the rails and the reference at its operating current
set filetype=ascii
write operating_point.raw all
shell tclsh $ROOT/check/operating_point.tcl operating_point.raw hb_nmccb
if $shellstatus ne 0
  echo no step figure printed because the operating point is refused
else
  alter @vin[dc] = $&level + 10m
  op
  let high = v(out)
  set high_plot = $curplot
  alter @vin[dc] = $&level

  * the op 10 mV up, held to the same check
  write operating_point_high.raw all
  shell tclsh $ROOT/check/operating_point.tcl operating_point_high.raw hb_nmccb
  if $shellstatus ne 0
    echo no step figures printed because the operating point 10 mV up is refused
  else
    tran 10n 181u 0 10n
    let output = v(out)
    let input = v(inp)

    * waveforms for the plots, in the run folder
    set wr_singlescale
    set wr_vecnames
    wrdata step.txt input output

    let points = length(time)
    let point = vector(points)

    * 10 mV step at 1 us, judged up to 41 us
    let step = 10m
    let low = \{$low_plot\}.low
    let high = \{$high_plot\}.high
    let dc_step = high - low
    if abs(dc_step / step - 1) gt 0.5
      echo no step figures printed because the DC step of the output is not within half of the 10 mV input step
    else
      let start = vecmax((time le 1u) * (point + 1)) - 1
      let stop = vecmax((time le 41u) * (point + 1)) - 1
      let window = (time ge 1u) * (time le 41u)
      let band = 0.01 * step

      * The step starts from the op and ends on the op 10 mV up. A transient that starts away from
      * its op drifts through the step, and judged against its own start it would read the drift
      * as settling, so it gets no figure once it is a tenth of the band off when the step comes.
      let start_offset_uv = (output[start] - low) * 1e6
      if abs(start_offset_uv) gt 0.1 * band * 1e6
        echo no step figures printed because the output is $&start_offset_uv uV from its operating point when the step comes
      else
        let final = high
        let peak = vecmax(window * output + (1 - window) * output[start])
        let overshoot_pct = 0
        if peak gt final
          let overshoot_pct = (peak - final) / step * 100
        end
        print overshoot_pct

        * last sample outside the band of 1 % of the step
        let excess = abs(output - final) - band
        let last_out = vecmax((excess gt 0) * window * (point + 1)) - 1
        if last_out ge stop
          echo no settling time printed because the output ends the 10 mV step outside its band
        else
          let entry = time[last_out] + (time[last_out + 1] - time[last_out]) * excess[last_out] / (excess[last_out] - excess[last_out + 1])
          let settle_us = (entry - 1u) * 1e6
          print settle_us
        end
      end
    end

    * 1 V edges at 61 us and 121 us, each timed from 20 % to 80 % of its swing
    * Each edge is judged for 60 us. The class-A source M10 alone drives the rising edge, and at
    * ss_cold it reaches the 10 mV band around its input only about 30 us after the edge.
    let edges = vector(2)
    let edges[0] = 61u
    let edges[1] = 121u
    let ends = vector(2)
    let ends[0] = 121u
    let ends[1] = 181u
    let edge = 0
    while edge lt 2
      let first = vecmax((time le edges[edge]) * (point + 1)) - 1
      let last = vecmax((time le ends[edge]) * (point + 1)) - 1
      let swing = output[last] - output[first]
      if abs(output[last] - input[last]) gt 10m
        echo no slew rate printed for an edge that the output ends more than 10 mV from its input
      else
        let progress = (output - output[first]) / swing
        let inside = (time ge edges[edge]) * (time le ends[edge])
        let low_index = points - vecmax(inside * (progress ge 0.2) * (points - point))
        let high_index = points - vecmax(inside * (progress ge 0.8) * (points - point))
        let t20 = time[low_index - 1] + (time[low_index] - time[low_index - 1]) * (0.2 - progress[low_index - 1]) / (progress[low_index] - progress[low_index - 1])
        let t80 = time[high_index - 1] + (time[high_index] - time[high_index - 1]) * (0.8 - progress[high_index - 1]) / (progress[high_index] - progress[high_index - 1])
        let slew_vus = 0.6 * abs(swing) / (t80 - t20) / 1e6
        print slew_vus
      end
      let edge = edge + 1
    end
  end
end
.endc
"}
