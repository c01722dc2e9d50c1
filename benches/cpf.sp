* cpf unit testbench
.param tref=8n
.param e1=2.601u e2=3.001u e3=3.401u

* SUPPLIES
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* BGR LADDER TAPS
* The bgr outputs are taps of an unbuffered rppd ladder, so each level is fed
* here through 10 kOhm, the middle of its 5.6 to 13.8 kOhm source impedance.
vbg0 vbg0 0 1.2
rbg vbg0 vbg 10k
vcm0 vcm0 0 1.5
rcm vcm0 vcm 10k
vlo0 vlo0 0 0.9
rlo vlo0 vt_lo 10k
vmid0 vmid0 0 1.55
rmid vmid0 vt_mid 10k
vhi0 vhi0 0 2.2
rhi vhi0 vt_hi 10k
cbg vbg 0 2p
cvt vt_mid 0 2p
iopa VDDA ib_opa 20u

* REFERENCE: rising edges at 1 ns + k tref
vref refs 0 pulse(0 {vddd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 100

* PUMP PULSES
* Isolated up pulses: early (300 ps ending 100 ps before the edge at e1), late
* (300 ps starting 100 ps after the edge at e2), and 2 ns after the edge at e3.
* Trains of 2 ns up from 5.6 us and 2 ns dn from 7.0 us push vtune to its
* rails from the vt_hi and vt_lo presets.
vupa upx 0 pwl(0 0 {e1-400p} 0 {e1-350p} {vddd} {e1-150p} {vddd} {e1-100p} 0
+ {e2+100p} 0 {e2+150p} {vddd} {e2+350p} {vddd} {e2+400p} 0
+ {e3+100p} 0 {e3+150p} {vddd} {e3+2050p} {vddd} {e3+2100p} 0)
vupr ups upx pulse(0 {vddd} {5.6u+1n} 50p 50p 1.95n {tref} 175)
vupba upbx 0 pwl(0 {vddd} {e1-400p} {vddd} {e1-350p} 0 {e1-150p} 0 {e1-100p} {vddd}
+ {e2+100p} {vddd} {e2+150p} 0 {e2+350p} 0 {e2+400p} {vddd}
+ {e3+100p} {vddd} {e3+150p} 0 {e3+2050p} 0 {e3+2100p} {vddd})
vupbr upbs upbx pulse(0 {-vddd} {5.6u+1n} 50p 50p 1.95n {tref} 175)
vdn dns 0 pulse(0 {vddd} {7.0u+1n} 50p 50p 1.95n {tref})
vdnb dnbs 0 pulse({vddd} 0 {7.0u+1n} 50p 50p 1.95n {tref})
rup ups up 100
rupb upbs upb 100
rdn dns dn 100
rdnb dnbs dnb 100

* CODES: icp 24, then 0 and 63; vt_sel steps through the presets
vc0 icp0 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc1 icp1 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc2 icp2 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc3 icp3 0 pwl(0 {vddd} 1u {vddd} 1.01u 0 1.6u 0 1.61u {vddd})
vc4 icp4 0 pwl(0 {vddd} 1u {vddd} 1.01u 0 1.6u 0 1.61u {vddd})
vc5 icp5 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vs0 s0 0 pwl(0 0 4.25u 0 4.26u {vddd} 5.0u {vddd} 5.01u 0 5.3u 0 5.31u {vddd} 5.6u {vddd} 5.61u 0)
vs1 s1 0 pwl(0 0 3.85u 0 3.86u {vddd} 4.65u {vddd} 4.66u 0 5.3u 0 5.31u {vddd} 5.6u {vddd} 5.61u 0
+ 6.7u 0 6.71u {vddd} 7.0u {vddd} 7.01u 0)
rs0 s0 vt_sel0 1k
rs1 s1 vt_sel1 1k

* DEVICE AND LOADS
* vtune drives the varactor bank of vco (2.2 pF estimate), and each flag one
* logic gate input.
xdut up upb dn dnb ref icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa
+ vtune vt_low vt_high VDDA VDDD 0 cpf
cvar vtune 0 2.2p
cfl1 vt_low 0 5f
cfl2 vt_high 0 5f
.ic v(xdut.vgp)=2.34 v(xdut.sc_z)=2.34 v(xdut.scx)=1.2 v(xdut.cm)=1.5 v(xdut.cp)=1.5 v(vtune)=1.55
* The unit-current servo has no DC path until Cref switches, so the operating
* point needs these starting values at the fast corner.
.nodeset v(xdut.pb)=2.449 v(xdut.sc_t)=0.315 v(xdut.sc_sa)=0.379 v(xdut.sc_sb)=0.379 v(xdut.sc_a)=2.292
+ v(xdut.dref)=0.827 v(xdut.dr_c)=0.371 v(xdut.dsum)=0.383 v(xdut.idac)=2.236 v(xdut.ntref)=0.674
+ v(xdut.sp_p)=1.664 v(xdut.ptrim)=2.278 v(xdut.vcmb)=1.501 v(xdut.sn_p)=0.405 v(xdut.sp_i)=1.662
+ v(xdut.sn_i)=0.418 v(xdut.sp_r)=1.662 v(xdut.rep)=1.500 v(xdut.sn_r)=0.418 v(xdut.rf_t)=0.643
+ v(xdut.rf_a)=2.387 v(xdut.rf_z)=2.278 v(xdut.bt)=2.311 v(xdut.b1)=0.848 v(xdut.ba)=0.797
+ v(xdut.bz)=0.848 v(xdut.ot)=2.311 v(xdut.o1)=0.881 v(xdut.oa)=0.881 v(xdut.oz)=0.881
.options method=trap reltol=2e-3 trtol=15
.tran 0.5n 8.3u

* UNIT CURRENT AND PUMP CURRENT PER CODE
.save all @n.xdut.xmpref.nsg13_hv_pmos[ids] @n.xdut.xmnpt.nsg13_hv_nmos[ids] @n.xdut.xmnit.nsg13_hv_nmos[ids]
.meas tran iref avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=0.8u to=1u
.meas tran icp24 find @n.xdut.xmnpt.nsg13_hv_nmos[ids] at=0.95u
.meas tran icp16 find @n.xdut.xmnpt.nsg13_hv_nmos[ids] at=1.55u
.meas tran icp79 find @n.xdut.xmnpt.nsg13_hv_nmos[ids] at=2.15u
.meas tran iint24 find @n.xdut.xmnit.nsg13_hv_nmos[ids] at=0.95u
.meas tran iu_ua param='iref/8*1e6'
.meas tran icp_code24_ua param='icp24*1e6'
.meas tran icp_code0_ua param='icp16*1e6'
.meas tran icp_code63_ua param='icp79*1e6'
.meas tran icp_int_code24_ua param='iint24*1e6'
.meas tran icp_ratio_code0 param='icp16/icp24*40/16'
.meas tran icp_ratio_code63 param='icp79/icp24*40/79'
.meas tran icp_over_iu_code24 param='icp24/(iref/8)'

* POWER WITH THE PUMP IDLE
.meas tran ivdda avg i(VDDA) from=0.5u to=1u
.meas tran ivddd avg i(VDDD) from=0.5u to=1u
.meas tran pvdda_mw param='-ivdda*vdd*1e3'
.meas tran pvddd_mw param='-ivddd*vddd*1e3'

* SERVO NODES
.meas tran rep_minus_vcmb_mv find par('(v(xdut.rep)-v(xdut.vcmb))*1e3') at=0.95u
.meas tran vcmb_minus_vcm_mv find par('(v(xdut.vcmb)-v(vcm0))*1e3') at=0.95u

* EARLY AND LATE CHARGE
* vtune is read 100 ns after each pulse, once the opamp has followed cp. The
* area under the cp step gives Q Rsc for the 2 ns pulse.
.meas tran ve0 find v(vtune) at={e1-4.5n}
.meas tran ve1 find v(vtune) at={e1+100n}
.meas tran vl0 find v(vtune) at={e2-4.5n}
.meas tran vl1 find v(vtune) at={e2+100n}
.meas tran gain_early_mv_pc param='(ve1-ve0)/(icp24*300e-12)*1e-12*1e3'
.meas tran gain_late_mv_pc param='(vl1-vl0)/(icp24*300e-12)*1e-12*1e3'
.meas tran gain_late_over_early param='(vl1-vl0)/(ve1-ve0)'
.meas tran cpbase avg v(xdut.cp) from={e3-100n} to={e3}
.meas tran cparea integ v(xdut.cp) from={e3} to={e3+400n}
.meas tran icp_rsc_v param='(cparea-cpbase*400e-9)/2e-9'
.meas tran rsc_kohm param='icp_rsc_v/icp24*1e-3'

* PRESETS: error 0.3 us after each vt_sel change, and the step on closing
.meas tran preset_lo_err_mv find par('(v(vtune)-v(vt_lo))*1e3') at=4.15u
.meas tran preset_hi_err_mv find par('(v(vtune)-v(vt_hi))*1e3') at=4.55u
.meas tran preset_mid_err_mv find par('(v(vtune)-v(vt_mid))*1e3') at=4.95u
.meas tran vclose0 find v(vtune) at=4.99u
.meas tran vclose1 find v(vtune) at=5.2u
.meas tran close_step_mv param='(vclose1-vclose0)*1e3'

* RANGE: vtune pushed to both rails with the loop closed
.meas tran vtune_max_v max v(vtune) from=5.6u to=7.0u
.meas tran vtune_min_v min v(vtune) from=7.0u to=8.3u

* FLAGS: vtune at each trip, on ramps of about 0.5 V/us
.meas tran vtune_at_high_flag find v(vtune) when v(vt_high)=0.6 rise=1 td=5.6u
.meas tran vtune_at_low_flag find v(vtune) when v(vt_low)=0.6 rise=1 td=7.0u
.end
