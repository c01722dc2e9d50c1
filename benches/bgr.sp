* bgr testbench

* CONSUMER LOAD
* 2 pF on every voltage output and an HV NMOS diode (about 0.8 V at 20 uA) on every
* bias output, with a 0 V source in series to read the current
.subckt load vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf VSS vcomp=0
cvbg vbg VSS 2p
cvcm vcm VSS 2p
cvtlo vt_lo VSS 2p
cvtmid vt_mid VSS 2p
cvthi vt_hi VSS 2p
vpfd ib_pfd dpfd 0
vopa ib_opa dopa 0
vvco ib_vco dvco 0
vvar ib_var dvar 0
vdiv ib_div ddiv 0
vbuf ib_buf dbuf {vcomp}
xnpfd dpfd dpfd VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
xnopa dopa dopa VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
xnvco dvco dvco VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
xnvar dvar dvar VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
xndiv ddiv ddiv VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
xnbuf dbuf dbuf VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends load

* DEVICE UNDER TEST
* One copy serves the DC analyses and then three starts in turn. It sits at its
* operating point with en high, en falls at 1 us and rises at 5 us; the supply
* falls to 0 at 23 us and ramps up from 28 to 38 us, and en rises at 40 us; the
* supply falls again at 53 us and ramps up from 58 to 68 us with en high. Each
* off interval lasts 4 us or more, so every start begins from an empty state.
vdda vdda 0 pwl(0 {vdd} 23u {vdd} 23.1u 0 28u 0 38u {vdd} 53u {vdd} 53.1u 0 58u 0 68u {vdd})
vena ena_src 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0 5u 0 5.0001u {vddd} 23u {vddd} 23.0001u 0 40u 0 40.0001u {vddd})
rena ena_src ena 1k
xa ena vbga vcma vtloa vtmida vthia iba1 iba2 iba3 iba4 iba5 iba6 vdda 0 bgr
xla vbga vcma vtloa vtmida vthia iba1 iba2 iba3 iba4 iba5 iba6 0 load

.control
set num_threads=1
option reltol=1e-4
let vdd_corner = 0

* OPERATING POINT
op
let vdd_corner = v(vdda)
let vbg_v = v(vbga)
let vcm_v = v(vcma)
let vt_lo_v = v(vtloa)
let vt_mid_v = v(vtmida)
let vt_hi_v = v(vthia)
let ib_pfd_ua = i(v.xla.vpfd) * 1e6
let ib_opa_ua = i(v.xla.vopa) * 1e6
let ib_vco_ua = i(v.xla.vvco) * 1e6
let ib_var_ua = i(v.xla.vvar) * 1e6
let ib_div_ua = i(v.xla.vdiv) * 1e6
let ib_buf_ua = i(v.xla.vbuf) * 1e6
let ib_port_v = v(iba3)
let power_mw = -i(vdda) * v(vdda) * 1e3
let power_bias_out_mw = (ib_pfd_ua + ib_opa_ua + ib_vco_ua + ib_var_ua + ib_div_ua + ib_buf_ua) * v(vdda) * 1e-3
let power_own_mw = power_mw - power_bias_out_mw
print vbg_v vcm_v vt_lo_v vt_mid_v vt_hi_v
print ib_pfd_ua ib_opa_ua ib_vco_ua ib_var_ua ib_div_ua ib_buf_ua ib_port_v
print power_mw power_own_mw

* COMPLIANCE (ib_buf port from 0.3 to 2.5 V)
dc v.xla.vbuf -0.9 2.3 0.01
meas dc ib_comp_lo find i(v.xla.vbuf) when v(iba6)=0.3
meas dc ib_comp_hi find i(v.xla.vbuf) when v(iba6)=2.5
let ib_comp_lo_ua = ib_comp_lo * 1e6
let ib_comp_hi_ua = ib_comp_hi * 1e6
let ib_comp_pct = (ib_comp_lo / ib_comp_hi - 1) * 100
print ib_comp_lo_ua ib_comp_hi_ua ib_comp_pct

* SUPPLY (3.135 to 3.465 V)
dc vdda 3.135 3.465 0.033
let vbg_lo_sup = v(vbga)[0]
let vbg_hi_sup = v(vbga)[10]
let vbg_line_mv_v = (vbg_hi_sup - vbg_lo_sup) / 0.33 * 1e3
let ib_line_pct_v = (i(v.xla.vvco)[10] / i(v.xla.vvco)[0] - 1) * 100 / 0.33
let vt_hi_line_mv_v = (v(vthia)[10] - v(vthia)[0]) / 0.33 * 1e3
print vbg_line_mv_v vt_hi_line_mv_v ib_line_pct_v

* TEMPERATURE (-40 to 125 C at 3.3 V)
alter vdda dc = 3.3
dc temp -40 125 1
let vbg_m40_v = v(vbga)[0]
let vbg_p27_v = v(vbga)[67]
let vbg_p125_v = v(vbga)[165]
let vbg_tc_ppm_k = (vecmax(v(vbga)) - vecmin(v(vbga))) / mean(v(vbga)) / 165 * 1e6
let vt_mid_m40_v = v(vtmida)[0]
let vt_mid_p125_v = v(vtmida)[165]
let ib_vco_m40_ua = i(v.xla.vvco)[0] * 1e6
let ib_vco_p27_ua = i(v.xla.vvco)[67] * 1e6
let ib_vco_p125_ua = i(v.xla.vvco)[165] * 1e6
print vbg_m40_v vbg_p27_v vbg_p125_v vbg_tc_ppm_k vt_mid_m40_v vt_mid_p125_v
print ib_vco_m40_ua ib_vco_p27_ua ib_vco_p125_ua

* START-UP TRANSIENTS
* The alter above set a DC value on vdda, which the transient's operating point
* uses, so it goes back to the corner's supply first.
alter vdda dc = $&vdd_corner
tran 2n 83u 0 10n
meas tran ioff avg i(vdda) from=4u to=5u
meas tran fin_vbga avg v(vbga) from=21u to=23u
meas tran fin_vtmida avg v(vtmida) from=21u to=23u
meas tran fin_vbgb avg v(vbga) from=51u to=53u
meas tran fin_vtmidb avg v(vtmida) from=51u to=53u
meas tran fin_vbgc avg v(vbga) from=81u to=83u
meas tran fin_vtmidc avg v(vtmida) from=81u to=83u
let power_off_uw = -ioff * vdd_corner * 1e6
print power_off_uw

* last time outside 1% of the final value, per signal and start
let win = (time ge 5u) * (time le 23u)
let t_vbg = vecmax(win * time * (abs(v(vbga) / fin_vbga - 1) gt 0.01))
let t_vtmid = vecmax(win * time * (abs(v(vtmida) / fin_vtmida - 1) gt 0.01))
let t_ib = 0
foreach port vpfd vopa vvco vvar vdiv vbuf
  let ia = i(v.xla.$port)
  meas tran fin_ia avg i(v.xla.$port) from=21u to=23u
  let t_this = vecmax(win * time * (abs(ia / fin_ia - 1) gt 0.01))
  if t_this > t_ib
    let t_ib = t_this
  end
end
let settle_vbg_us = (t_vbg - 5u) * 1e6
let settle_vt_mid_us = (t_vtmid - 5u) * 1e6
let settle_ib_us = (t_ib - 5u) * 1e6
let settle_us = settle_vbg_us
if settle_vt_mid_us > settle_us
  let settle_us = settle_vt_mid_us
end
if settle_ib_us > settle_us
  let settle_us = settle_ib_us
end
print settle_vbg_us settle_vt_mid_us settle_ib_us settle_us

* supply ramp, then en at 40 us: time from en
let win = (time ge 40u) * (time le 53u)
let t_vbg = vecmax(win * time * (abs(v(vbga) / fin_vbgb - 1) gt 0.01))
let t_vtmid = vecmax(win * time * (abs(v(vtmida) / fin_vtmidb - 1) gt 0.01))
let t_ib = 0
foreach port vpfd vopa vvco vvar vdiv vbuf
  let ib = i(v.xla.$port)
  meas tran fin_ib avg i(v.xla.$port) from=51u to=53u
  let t_this = vecmax(win * time * (abs(ib / fin_ib - 1) gt 0.01))
  if t_this > t_ib
    let t_ib = t_this
  end
end
let settle_ramp_us = t_vbg
if t_vtmid > settle_ramp_us
  let settle_ramp_us = t_vtmid
end
if t_ib > settle_ramp_us
  let settle_ramp_us = t_ib
end
let settle_ramp_us = (settle_ramp_us - 40u) * 1e6
let vbg_ramp_v = fin_vbgb
print settle_ramp_us vbg_ramp_v

* en held high through the ramp: time from the start of the ramp at 58 us
let win = (time ge 58u) * (time le 83u)
let t_vbg = vecmax(win * time * (abs(v(vbga) / fin_vbgc - 1) gt 0.01))
let t_vtmid = vecmax(win * time * (abs(v(vtmida) / fin_vtmidc - 1) gt 0.01))
let settle_ramp_en_us = t_vbg
if t_vtmid > settle_ramp_en_us
  let settle_ramp_en_us = t_vtmid
end
let settle_ramp_en_us = (settle_ramp_en_us - 58u) * 1e6
let vbg_ramp_en_v = fin_vbgc
let vbg_ramp_en_err_pct = (fin_vbgc / fin_vbga - 1) * 100
print settle_ramp_en_us vbg_ramp_en_v vbg_ramp_en_err_pct
.endc

.end
