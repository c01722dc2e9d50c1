* subfracsyn start-up: supplies from zero, then en with the codes of START
.param tramp=0.2u tclock=0.25u ten=0.4u

* SUPPLIES
* Both supplies ramp from zero. The codes come from the logic on VDDD and ramp with it.
Vvdda vdda 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd 0 pwl(0 0 {tramp} {vddd})

* REFERENCE AND ENABLE
* ref_clk runs before en, as the sequencer needs it to leave OFF.
Vref ref_source 0 pulse(0 {vddd} {tclock} 80p 80p {4n-80p} 8n)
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

* BIAS
* The top of spice/subfracsyn.sp, with a 0 V source in each bias line to read its current
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd_s ib_opa_s ib_vco_s ib_var_s ib_div_s ib_buf_s vdda 0 bgr
Vib_pfd ib_pfd_s ib_pfd 0
Vib_opa ib_opa_s ib_opa 0
Vib_vco ib_vco_s ib_vco 0
Vib_var ib_var_s ib_var 0
Vib_div ib_div_s ib_div 0
Vib_buf ib_buf_s ib_buf 0

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref_in div_clk ib_pfd up upb dn dnb wide vddd 0 pfd
xcpf up upb dn dnb ref_in icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa
+ vtune vt_low vt_high vdda vddd 0 cpf

* OSCILLATOR AND COIL
xvco vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn vdda vddd 0 vco
xcoil lp ln lc coil

* DIVIDER AND OUTPUT BUFFER
xdiv divp divn p0 p1 p2 p3 ib_div div_clk vdda vddd 0 div
xobuf outp outn ib_buf clk_out vdda vddd 0 obuf

* LOADS
Cclk_out clk_out 0 100f
Cdiv_logic div_clk 0 5f
Cwide wide 0 5f
Cvt_low vt_low 0 5f
Cvt_high vt_high 0 5f

* WIRE LOADS
Cw_ref_in ref_in 0 40f
Cw_div_clk div_clk 0 40f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_vtune vtune 0 30f
Cw_divp divp 0 20f
Cw_divn divn 0 20f
Cw_outp outp 0 40f
Cw_outn outn 0 40f
Cw_vbg vbg 0 60f
Cw_vcm vcm 0 40f
Cw_vt_lo vt_lo 0 40f
Cw_vt_mid vt_mid 0 40f
Cw_vt_hi vt_hi 0 40f
Cw_ib_pfd ib_pfd 0 40f
Cw_ib_opa ib_opa 0 40f
Cw_ib_vco ib_vco 0 40f
Cw_ib_var ib_var 0 40f
Cw_ib_div ib_div 0 60f
Cw_ib_buf ib_buf 0 60f

* TANK
* A running tank needs a 7 ps largest step, and even then a power-up at ss stopped with
* a time step too small in the tank's npn13G2 1.1 us after en. 5 Ohm across the tank
* holds it at rest. lp and ln sit at the same DC voltage, so no bias current flows in it,
* and the swing is judged from the tail current across the centre-tap resistor. From the
* operating point at tt a running tank drew 2.8% more tail current than a held one.
Rtank_hold lp ln 5

.options method=trap klu

.control
set num_threads=1

* POWER-UP
save v(vdda) v(vbg) v(vt_mid) v(vtune) v(lp) v(ln) v(lc) v(xcpf.vgp) i(vib_pfd) i(vib_opa) i(vib_vco) i(vib_var) i(vib_div) i(vib_buf)
let ten = 0.4u
let tafter = 3.5u
let tfinal = 0.3u
let tstop = ten + tafter
tran 10p $&tstop 0 1n
rusage time traniter accept rejected

* FINAL VALUES
* averages over the last tfinal, and their drift against the tfinal before
let t_end = tstop
let t_mid = tstop - tfinal
let t_early = tstop - 2 * tfinal
let tail = v(vdda) - v(lc)
meas tran vbg_final avg v(vbg) from=$&t_mid to=$&t_end
meas tran vbg_early avg v(vbg) from=$&t_early to=$&t_mid
meas tran vt_mid_final avg v(vt_mid) from=$&t_mid to=$&t_end
meas tran vt_mid_early avg v(vt_mid) from=$&t_early to=$&t_mid
meas tran vtune_final avg v(vtune) from=$&t_mid to=$&t_end
meas tran tail_final avg tail from=$&t_mid to=$&t_end
meas tran tail_early avg tail from=$&t_early to=$&t_mid
let vbg_drift_pct = (vbg_final / vbg_early - 1) * 100
let vt_mid_drift_pct = (vt_mid_final / vt_mid_early - 1) * 100
let tail_drift_pct = (tail_final / tail_early - 1) * 100
let vtune_offset_mv = (vtune_final - vt_mid_final) * 1e3

* BIAS
* the last time outside 1% of the final value, taken from en
let after = time ge ten
let t_vbg = vecmax(after * time * (abs(v(vbg) / vbg_final - 1) gt 0.01))
let t_vt_mid = vecmax(after * time * (abs(v(vt_mid) / vt_mid_final - 1) gt 0.01))
let t_ib = ten
let ib_drift_pct = 0
foreach source vib_pfd vib_opa vib_vco vib_var vib_div vib_buf
  let current = i($source)
  meas tran ib_final avg i($source) from=$&t_mid to=$&t_end
  meas tran ib_early avg i($source) from=$&t_early to=$&t_mid
  let t_this = vecmax(after * time * (abs(current / ib_final - 1) gt 0.01))
  if t_this > t_ib
    let t_ib = t_this
  end
  if abs(ib_final / ib_early - 1) > abs(ib_drift_pct / 100)
    let ib_drift_pct = (ib_final / ib_early - 1) * 100
  end
end
let bgr_vbg_us = (t_vbg - ten) * 1e6
let bgr_vt_mid_us = (t_vt_mid - ten) * 1e6
let bgr_ib_us = (t_ib - ten) * 1e6

* TUNING PRESET
let t_vtune = vecmax(after * time * (abs(v(vtune) / vt_mid_final - 1) gt 0.01))
let vtune_us = (t_vtune - ten) * 1e6

* PUMP REFERENCE
* the unit-current servo's gate within 1% of its final value
meas tran vgp_final avg v(xcpf.vgp) from=$&t_mid to=$&t_end
let t_servo = vecmax(after * time * (abs(v(xcpf.vgp) / vgp_final - 1) gt 0.01))
let servo_us = (t_servo - ten) * 1e6

* OSCILLATOR TAIL
* Current through the centre-tap resistor. The swing grows with the tail current and
* flattens once the tank is voltage-limited, so it is at 90% of its final value no later
* than the tail current is, give or take the tank's growth from noise over some ns.
let t_tail = vecmax(after * time * (abs(tail / tail_final - 1) gt 0.01))
let tail_us = (t_tail - ten) * 1e6
let t_tail90 = vecmax(after * time * (tail / tail_final lt 0.9))
let osc_us = (t_tail90 - ten) * 1e6
let tank_rest_mv = vecmax(abs(v(lp) - v(ln))) * 1e3

print bgr_vbg_us bgr_vt_mid_us bgr_ib_us vtune_us tail_us servo_us
print vbg_final vt_mid_final vtune_offset_mv tank_rest_mv
print vbg_drift_pct vt_mid_drift_pct ib_drift_pct tail_drift_pct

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
print osc_us startup_us
.endc

.end
