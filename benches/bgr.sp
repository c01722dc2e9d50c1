* bgr testbench


* The operating point of four copies, one of them off, fails gmin and source stepping
* without a shunt. 1 TOhm per node adds about 3 pA.
.options rshunt=1e12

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

* STATIC COPY (en high, supply at the corner)
vdds vdds 0 {vdd}
vens ens 0 {vddd}
xs ens vbgs vcms vtlos vtmids vthis ibs1 ibs2 ibs3 ibs4 ibs5 ibs6 vdds 0 bgr
xls vbgs vcms vtlos vtmids vthis ibs1 ibs2 ibs3 ibs4 ibs5 ibs6 0 load

* ENABLE STEP (supply on, en at 2 us through 1 kOhm)
vdda vdda 0 {vdd}
vena ena_src 0 pulse(0 {vddd} 2u 100p 100p 1 2)
rena ena_src ena 1k
xa ena vbga vcma vtloa vtmida vthia iba1 iba2 iba3 iba4 iba5 iba6 vdda 0 bgr
xla vbga vcma vtloa vtmida vthia iba1 iba2 iba3 iba4 iba5 iba6 0 load

* RAMP THEN ENABLE (0 to vdd in 10 us, en at 12 us)
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
venb enb_src 0 pulse(0 {vddd} 12u 100p 100p 1 2)
renb enb_src enb 1k
xb enb vbgb vcmb vtlob vtmidb vthib ibb1 ibb2 ibb3 ibb4 ibb5 ibb6 vddb 0 bgr
xlb vbgb vcmb vtlob vtmidb vthib ibb1 ibb2 ibb3 ibb4 ibb5 ibb6 0 load

* RAMP WITH en HIGH (start-up under a slow supply)
vddc vddc 0 dc {vdd} pwl(0 0 10u {vdd})
venc enc_src 0 {vddd}
renc enc_src enc 1k
xc enc vbgc vcmc vtloc vtmidc vthic ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 vddc 0 bgr
xlc vbgc vcmc vtloc vtmidc vthic ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 0 load

.control
set num_threads=1
option reltol=1e-4

* OPERATING POINT
op
let vbg_v = v(vbgs)
let vcm_v = v(vcms)
let vt_lo_v = v(vtlos)
let vt_mid_v = v(vtmids)
let vt_hi_v = v(vthis)
let ib_pfd_ua = i(v.xls.vpfd) * 1e6
let ib_opa_ua = i(v.xls.vopa) * 1e6
let ib_vco_ua = i(v.xls.vvco) * 1e6
let ib_var_ua = i(v.xls.vvar) * 1e6
let ib_div_ua = i(v.xls.vdiv) * 1e6
let ib_buf_ua = i(v.xls.vbuf) * 1e6
let ib_port_v = v(ibs3)
let power_mw = -i(vdds) * v(vdds) * 1e3
let power_bias_out_mw = (ib_pfd_ua + ib_opa_ua + ib_vco_ua + ib_var_ua + ib_div_ua + ib_buf_ua) * v(vdds) * 1e-3
let power_own_mw = power_mw - power_bias_out_mw
let power_off_uw = -i(vdda) * v(vdda) * 1e6
print vbg_v vcm_v vt_lo_v vt_mid_v vt_hi_v
print ib_pfd_ua ib_opa_ua ib_vco_ua ib_var_ua ib_div_ua ib_buf_ua ib_port_v
print power_mw power_own_mw power_off_uw

* COMPLIANCE (ib_buf port from 0.3 to 2.5 V)
dc v.xls.vbuf -0.9 2.3 0.01
meas dc ib_comp_lo find i(v.xls.vbuf) when v(ibs6)=0.3
meas dc ib_comp_hi find i(v.xls.vbuf) when v(ibs6)=2.5
let ib_comp_lo_ua = ib_comp_lo * 1e6
let ib_comp_hi_ua = ib_comp_hi * 1e6
let ib_comp_pct = (ib_comp_lo / ib_comp_hi - 1) * 100
print ib_comp_lo_ua ib_comp_hi_ua ib_comp_pct

* SUPPLY (3.135 to 3.465 V)
dc vdds 3.135 3.465 0.033
let vbg_lo_sup = v(vbgs)[0]
let vbg_hi_sup = v(vbgs)[10]
let vbg_line_mv_v = (vbg_hi_sup - vbg_lo_sup) / 0.33 * 1e3
let ib_line_pct_v = (i(v.xls.vvco)[10] / i(v.xls.vvco)[0] - 1) * 100 / 0.33
let vt_hi_line_mv_v = (v(vthis)[10] - v(vthis)[0]) / 0.33 * 1e3
print vbg_line_mv_v vt_hi_line_mv_v ib_line_pct_v

* TEMPERATURE (-40 to 125 C at 3.3 V)
alter vdds dc = 3.3
dc temp -40 125 1
let vbg_m40_v = v(vbgs)[0]
let vbg_p27_v = v(vbgs)[67]
let vbg_p125_v = v(vbgs)[165]
let vbg_tc_ppm_k = (vecmax(v(vbgs)) - vecmin(v(vbgs))) / mean(v(vbgs)) / 165 * 1e6
let vt_mid_m40_v = v(vtmids)[0]
let vt_mid_p125_v = v(vtmids)[165]
let ib_vco_m40_ua = i(v.xls.vvco)[0] * 1e6
let ib_vco_p27_ua = i(v.xls.vvco)[67] * 1e6
let ib_vco_p125_ua = i(v.xls.vvco)[165] * 1e6
print vbg_m40_v vbg_p27_v vbg_p125_v vbg_tc_ppm_k vt_mid_m40_v vt_mid_p125_v
print ib_vco_m40_ua ib_vco_p27_ua ib_vco_p125_ua

* ENABLE AND RAMP TRANSIENTS
* uic starts every copy from zero, which is the true state of the ramp copies. The dc
* value of their supplies only serves the DC analyses above.
tran 2n 30u 0 10n uic
meas tran fin_vbga avg v(vbga) from=28u to=30u
meas tran fin_vtmida avg v(vtmida) from=28u to=30u
meas tran fin_vbgb avg v(vbgb) from=28u to=30u
meas tran fin_vtmidb avg v(vtmidb) from=28u to=30u
meas tran fin_vbgc avg v(vbgc) from=28u to=30u
meas tran fin_vtmidc avg v(vtmidc) from=28u to=30u

* last time outside 1% of the final value, per signal
let t_vbg = vecmax(time * (abs(v(vbga) / fin_vbga - 1) gt 0.01))
let t_vtmid = vecmax(time * (abs(v(vtmida) / fin_vtmida - 1) gt 0.01))
let t_ib = 0
foreach port vpfd vopa vvco vvar vdiv vbuf
  let ia = i(v.xla.$port)
  meas tran fin_ia avg i(v.xla.$port) from=28u to=30u
  let t_this = vecmax(time * (abs(ia / fin_ia - 1) gt 0.01))
  if t_this > t_ib
    let t_ib = t_this
  end
end
let settle_vbg_us = (t_vbg - 2u) * 1e6
let settle_vt_mid_us = (t_vtmid - 2u) * 1e6
let settle_ib_us = (t_ib - 2u) * 1e6
let settle_us = settle_vbg_us
if settle_vt_mid_us > settle_us
  let settle_us = settle_vt_mid_us
end
if settle_ib_us > settle_us
  let settle_us = settle_ib_us
end
print settle_vbg_us settle_vt_mid_us settle_ib_us settle_us

let t_vbg = vecmax(time * (abs(v(vbgb) / fin_vbgb - 1) gt 0.01))
let t_vtmid = vecmax(time * (abs(v(vtmidb) / fin_vtmidb - 1) gt 0.01))
let t_ib = 0
foreach port vpfd vopa vvco vvar vdiv vbuf
  let ib = i(v.xlb.$port)
  meas tran fin_ib avg i(v.xlb.$port) from=28u to=30u
  let t_this = vecmax(time * (abs(ib / fin_ib - 1) gt 0.01))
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
let settle_ramp_us = (settle_ramp_us - 12u) * 1e6
let vbg_ramp_v = fin_vbgb
print settle_ramp_us vbg_ramp_v

* en held high through the ramp: time from the start of the ramp
let t_vbg = vecmax(time * (abs(v(vbgc) / fin_vbgc - 1) gt 0.01))
let t_vtmid = vecmax(time * (abs(v(vtmidc) / fin_vtmidc - 1) gt 0.01))
let settle_ramp_en_us = t_vbg
if t_vtmid > settle_ramp_en_us
  let settle_ramp_en_us = t_vtmid
end
let settle_ramp_en_us = settle_ramp_en_us * 1e6
let vbg_ramp_en_v = fin_vbgc
let vbg_ramp_en_err_pct = (fin_vbgc / fin_vbga - 1) * 100
print settle_ramp_en_us vbg_ramp_en_v vbg_ramp_en_err_pct
.endc

.end
