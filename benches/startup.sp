* subfracsyn start-up: supplies from zero, then en with the codes of START
.include "../spice/subfracsyn.sp"

* Source times are kept off multiples of the largest step. A time point that lands a
* few 1e-17 s short of a breakpoint leaves a remainder step that ngspice rejects.
.param tramp=47n tclock=53n ten=97n

* SUPPLIES
* Both supplies ramp from zero. The codes come from the logic on VDDD and ramp with it.
Vvdda vdda 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd 0 pwl(0 0 {tramp} {vddd})

* REFERENCE AND ENABLE
* ref_clk runs before en, as the sequencer needs it to leave OFF.
Vref ref_source 0 pulse(0 {vddd} {tclock} 100p 100p 3.9n 8n)
Rref ref_source ref_in 50
Ven en_source 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})
Ren en_source en 1k

* CODES OF START
* band 0, icp 24, vt_sel 1 (vtune follows vt_mid), P = 25
Rband0 0 band0 1k
Rband1 0 band1 1k
Rband2 0 band2 1k
Ricp0 0 icp0 1k
Ricp1 0 icp1 1k
Ricp2 0 icp2 1k
Ricp3 vddd icp3 1k
Ricp4 vddd icp4 1k
Ricp5 0 icp5 1k
Rsel0 vddd vt_sel0 1k
Rsel1 0 vt_sel1 1k
Rp0 vddd p0 1k
Rp1 0 p1 1k
Rp2 0 p2 1k
Rp3 vddd p3 1k

* TOP AND LOADS
xtop ref_in clk_out div_clk wide vt_low vt_high en band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 p0 p1 p2 p3 vdda vddd 0 subfracsyn
Cclk_out clk_out 0 100f
Cdiv_logic div_clk 0 5f
Cwide wide 0 5f
Cvt_low vt_low 0 5f
Cvt_high vt_high 0 5f

.options method=trap klu

.control
set num_threads=1

* POWER-UP
* The tank runs free from en on, with a 7.97 ps largest step. With 19.97 ps the run at ss
* stopped with a time step too small in the core's npn13G2 0.45 us after en, 20 ns after
* the tank started. At ss the run takes about 52 minutes, past signoff's default limit.
save v(vdda) v(en) v(xtop.vbg) v(xtop.vt_mid) v(xtop.vtune) v(xtop.lp) v(xtop.ln) v(xtop.lc) v(xtop.xcpf.vgp)
+ v(xtop.ib_pfd) v(xtop.ib_opa) v(xtop.ib_vco) v(xtop.ib_var) v(xtop.ib_div) v(xtop.ib_buf) v(div_clk)
let tmax = 7.97p
let tstop = 1.347u
tran 10p $&tstop 0 $&tmax
rusage all

* FINAL VALUES
* Averages over the last tfinal, and their drift against the tfinal before.
meas tran t_en when v(en)=0.6 rise=1
let tfinal = 0.1u
let t_end = tstop
let t_mid = tstop - tfinal
let t_early = tstop - 2 * tfinal
let tail = v(vdda) - v(xtop.lc)
meas tran vbg_final avg v(xtop.vbg) from=$&t_mid to=$&t_end
meas tran vbg_early avg v(xtop.vbg) from=$&t_early to=$&t_mid
meas tran vt_mid_final avg v(xtop.vt_mid) from=$&t_mid to=$&t_end
meas tran vt_mid_early avg v(xtop.vt_mid) from=$&t_early to=$&t_mid
meas tran vtune_final avg v(xtop.vtune) from=$&t_mid to=$&t_end
let vbg_drift_pct = (vbg_final / vbg_early - 1) * 100
let vt_mid_drift_pct = (vt_mid_final / vt_mid_early - 1) * 100
let vtune_offset_mv = (vtune_final - vt_mid_final) * 1e3

* BIAS
* the last time outside 1% of the final value, taken from en
let after = time ge t_en
let t_vbg = vecmax(after * time * (abs(v(xtop.vbg) / vbg_final - 1) gt 0.01))
let t_vt_mid = vecmax(after * time * (abs(v(xtop.vt_mid) / vt_mid_final - 1) gt 0.01))
let bgr_vbg_us = (t_vbg - t_en) * 1e6
let bgr_vt_mid_us = (t_vt_mid - t_en) * 1e6

* WINDOWS
* Averages over windows of one reference period from en on. With the tank free, div_clk
* runs during the preset, and the pump leaves a ripple on vtune, vgp and the bias lines
* that reads as unsettled point by point.
let window = 8n
let count = floor((t_end - t_en) / window)
let position = vector(count) + 1
let last = floor(tfinal / window)
let tank = v(xtop.lp) - v(xtop.ln)
let tail_window = vector(count)
let swing = vector(count)
let vtune_window = vector(count)
let vtune_ripple = vector(count)
let vgp_window = vector(count)
let vgp_ripple = vector(count)
let index = 0
while index < count
  let t_from = t_en + index * window
  let t_to = t_from + window
  meas tran tail_average avg tail from=$&t_from to=$&t_to
  meas tran swing_window pp tank from=$&t_from to=$&t_to
  meas tran vtune_average avg v(xtop.vtune) from=$&t_from to=$&t_to
  meas tran vtune_pp pp v(xtop.vtune) from=$&t_from to=$&t_to
  meas tran vgp_average avg v(xtop.xcpf.vgp) from=$&t_from to=$&t_to
  meas tran vgp_pp pp v(xtop.xcpf.vgp) from=$&t_from to=$&t_to
  let tail_window[index] = tail_average
  let swing[index] = swing_window
  let vtune_window[index] = vtune_average
  let vtune_ripple[index] = vtune_pp
  let vgp_window[index] = vgp_average
  let vgp_ripple[index] = vgp_pp
  let index = index + 1
end

* BIAS LINES
* Each line is read as the gate voltage of its diode-connected mirror in the block.
* With about 0.2 V of overdrive, 1 mV off the final voltage is about 1% off the current.
let bgr_ib_us = 0
let ib_drift_mv = 0
foreach line ib_pfd ib_opa ib_vco ib_var ib_div ib_buf
  let gate_window = vector(count)
  let index = 0
  while index < count
    let t_from = t_en + index * window
    let t_to = t_from + window
    meas tran gate_average avg v(xtop.$line) from=$&t_from to=$&t_to
    let gate_window[index] = gate_average
    let index = index + 1
  end
  let gate_final = mean(gate_window[count - last, count - 1])
  let gate_early = mean(gate_window[count - 2 * last, count - last - 1])
  let line_us = vecmax(position * (abs(gate_window - gate_final) gt 1e-3)) * window * 1e6
  if line_us > bgr_ib_us
    let bgr_ib_us = line_us
  end
  if abs(gate_final - gate_early) > abs(ib_drift_mv / 1e3)
    let ib_drift_mv = (gate_final - gate_early) * 1e3
  end
end

* TUNING PRESET
let vtune_us = vecmax(position * (abs(vtune_window / vt_mid_final - 1) gt 0.01)) * window * 1e6
let vtune_ripple_mv = vecmax(vtune_ripple[count - last, count - 1]) * 1e3

* PUMP REFERENCE
* the unit-current servo's gate within 1% of its final value
let vgp_final = mean(vgp_window[count - last, count - 1])
let servo_us = vecmax(position * (abs(vgp_window / vgp_final - 1) gt 0.01)) * window * 1e6
let vgp_ripple_mv = vecmax(vgp_ripple[count - last, count - 1]) * 1e3

* OSCILLATOR TAIL
let tail_last = mean(tail_window[count - last, count - 1])
let tail_before = mean(tail_window[count - 2 * last, count - last - 1])
let tail_first = mean(tail_window[count - 3 * last, count - 2 * last - 1])
let tail_drift_pct = (tail_last / tail_before - 1) * 100
* The run ends before the tail has settled at ss, so its final value is extrapolated from
* the last three averages as a single exponential, and taken as the last average where
* the steps do not shrink.
let step_late = tail_last - tail_before
let step_early = tail_before - tail_first
let tail_final = tail_last
if step_early ne 0
  let ratio = step_late / step_early
  if ratio > 0
    if ratio < 0.9
      let tail_final = tail_last + step_late * ratio / (1 - ratio)
    end
  end
end
let tail_settled_pct = (tail_last / tail_final - 1) * 100
let tail_us = vecmax(position * (abs(tail_window / tail_final - 1) gt 0.01)) * window * 1e6
let osc_us = vecmax(position * (tail_window / tail_final lt 0.9)) * window * 1e6

* TANK SWING
let swing_final = mean(swing[count - last, count - 1])
let swing_early = mean(swing[count - 2 * last, count - last - 1])
let swing_drift_pct = (swing_final / swing_early - 1) * 100
let swing_final_v = swing_final
let swing90_us = vecmax(position * (swing lt 0.9 * swing_final)) * window * 1e6
let swing_start_us = vecmax(position * (swing lt 0.1)) * window * 1e6
let run_after_en_us = (t_end - t_en) * 1e6

print bgr_vbg_us bgr_vt_mid_us bgr_ib_us vtune_us servo_us osc_us tail_us swing_start_us swing90_us
print vbg_final vt_mid_final vtune_offset_mv vtune_ripple_mv vgp_ripple_mv swing_final_v run_after_en_us
print vbg_drift_pct vt_mid_drift_pct ib_drift_mv tail_drift_pct tail_settled_pct swing_drift_pct

* START-UP
let startup_us = bgr_vbg_us
if bgr_vt_mid_us > startup_us
  let startup_us = bgr_vt_mid_us
end
if bgr_ib_us > startup_us
  let startup_us = bgr_ib_us
end
if vtune_us > startup_us
  let startup_us = vtune_us
end
if osc_us > startup_us
  let startup_us = osc_us
end
if swing90_us > startup_us
  let startup_us = swing90_us
end

* A quantity still outside its band in the last tfinal has not settled in the run, and
* its time is then only the run's end, so startup_us is printed only when every one
* stayed inside over the whole last tfinal.
let startup_settled = 0
if startup_us le (count - last) * window * 1e6
  let startup_settled = 1
end
print startup_settled
if startup_settled > 0
  print startup_us
end
.endc

.end
