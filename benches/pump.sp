* pump testbench: pfd and cpf locked through a behavioural oscillator and divider
.param tref=8n fvco0=3.2e9 kvco=45e6 vt0=1.55 ndiv=25.6

* SUPPLIES
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}

* BIAS
xbgr VDDD vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf VDDA 0 bgr
xlvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvar ib_var ib_var 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xldiv ib_div ib_div 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4

* REFERENCE, OSCILLATOR AND DIVIDER
* The divider phase against the reference, in cycles, is the voltage on cph.
* fb is rebuilt from it with 90 ps edges and a 100 Ohm source.
vref rs 0 pulse(0 {vddd} 2n 50p 50p {tref/2-50p} {tref})
rref rs ref 100
bph 0 ph i=(fvco0+kvco*(v(vtune)-vt0))/ndiv-1/tref
cph ph 0 1
rph ph 0 1e12
bfb fs 0 v={vddd}/2*(1+tanh(56*sin(2*pi*((time-2.025n)/tref+v(ph)))))
rfb fs fb 100

* Time-step guard: the corners of these pulses are breakpoints every 50 ps from
* 0.5 ns before to 0.25 ns after each ref edge, so a fb edge there is never
* stepped over. They drive nothing but their resistors.
vstep1 step1 0 pulse(0 1 1.5n 50p 50p 50p {tref})
vstep2 step2 0 pulse(0 1 1.7n 50p 50p 50p {tref})
vstep3 step3 0 pulse(0 1 1.9n 50p 50p 50p {tref})
vstep4 step4 0 pulse(0 1 2.1n 50p 50p 50p {tref})
rstep1 step1 0 1k
rstep2 step2 0 1k
rstep3 step3 0 1k
rstep4 step4 0 1k

* PHASE DETECTOR, PUMP AND FILTER
* icp at its reset value 24 and the loop closed from the start
xpfd ref fb ib_pfd up upb dn dnb wide VDDD 0 pfd
xcpf up upb dn dnb ref 0 0 0 VDDD VDDD 0 0 0 vt_lo vt_mid vt_hi vcm vbg ib_opa vtune vt_low vt_high VDDA VDDD 0 cpf
cvar vtune 0 2.2p
cwide wide 0 5f

* The run starts at the lock point with zero phase and the unit-current servo
* near its operating point, so it only has to settle the static error.
.ic v(ph)=0 v(vtune)={vt0} v(xcpf.cm)=1.5 v(xcpf.cp)=1.5 v(xcpf.scx)=1.2 v(xcpf.vgp)=2.34 v(xcpf.sc_z)=2.34
* The unit-current servo has no DC path until Cref switches, so the operating
* point needs these starting values at the fast corner.
.nodeset v(xcpf.pb)=2.449 v(xcpf.sc_t)=0.315 v(xcpf.sc_sa)=0.379 v(xcpf.sc_sb)=0.379 v(xcpf.sc_a)=2.292
+ v(xcpf.dref)=0.827 v(xcpf.dr_c)=0.371 v(xcpf.dsum)=0.383 v(xcpf.idac)=2.236 v(xcpf.ntref)=0.674
+ v(xcpf.sp_p)=1.664 v(xcpf.ptrim)=2.278 v(xcpf.vcmb)=1.501 v(xcpf.sn_p)=0.405 v(xcpf.sp_i)=1.662
+ v(xcpf.sn_i)=0.418 v(xcpf.sp_r)=1.662 v(xcpf.rep)=1.500 v(xcpf.sn_r)=0.418 v(xcpf.rf_t)=0.643
+ v(xcpf.rf_a)=2.387 v(xcpf.rf_z)=2.278 v(xcpf.bt)=2.311 v(xcpf.b1)=0.848 v(xcpf.ba)=0.797
+ v(xcpf.bz)=0.848 v(xcpf.ot)=2.311 v(xcpf.o1)=0.881 v(xcpf.oa)=0.881 v(xcpf.oz)=0.881
.options method=trap reltol=2e-3 trtol=15
.tran 0.2n 802n

* STATIC PHASE ERROR: mean ref-to-fb delay over the last 16 cycles
.meas tran tr83 when v(ref)=0.6 rise=1 td=664n
.meas tran tf83 when v(fb)=0.6 rise=1 td=662n
.meas tran tr84 when v(ref)=0.6 rise=1 td=672n
.meas tran tf84 when v(fb)=0.6 rise=1 td=670n
.meas tran tr85 when v(ref)=0.6 rise=1 td=680n
.meas tran tf85 when v(fb)=0.6 rise=1 td=678n
.meas tran tr86 when v(ref)=0.6 rise=1 td=688n
.meas tran tf86 when v(fb)=0.6 rise=1 td=686n
.meas tran tr87 when v(ref)=0.6 rise=1 td=696n
.meas tran tf87 when v(fb)=0.6 rise=1 td=694n
.meas tran tr88 when v(ref)=0.6 rise=1 td=704n
.meas tran tf88 when v(fb)=0.6 rise=1 td=702n
.meas tran tr89 when v(ref)=0.6 rise=1 td=712n
.meas tran tf89 when v(fb)=0.6 rise=1 td=710n
.meas tran tr90 when v(ref)=0.6 rise=1 td=720n
.meas tran tf90 when v(fb)=0.6 rise=1 td=718n
.meas tran tr91 when v(ref)=0.6 rise=1 td=728n
.meas tran tf91 when v(fb)=0.6 rise=1 td=726n
.meas tran tr92 when v(ref)=0.6 rise=1 td=736n
.meas tran tf92 when v(fb)=0.6 rise=1 td=734n
.meas tran tr93 when v(ref)=0.6 rise=1 td=744n
.meas tran tf93 when v(fb)=0.6 rise=1 td=742n
.meas tran tr94 when v(ref)=0.6 rise=1 td=752n
.meas tran tf94 when v(fb)=0.6 rise=1 td=750n
.meas tran tr95 when v(ref)=0.6 rise=1 td=760n
.meas tran tf95 when v(fb)=0.6 rise=1 td=758n
.meas tran tr96 when v(ref)=0.6 rise=1 td=768n
.meas tran tf96 when v(fb)=0.6 rise=1 td=766n
.meas tran tr97 when v(ref)=0.6 rise=1 td=776n
.meas tran tf97 when v(fb)=0.6 rise=1 td=774n
.meas tran tr98 when v(ref)=0.6 rise=1 td=784n
.meas tran tf98 when v(fb)=0.6 rise=1 td=782n
.meas tran spe_ps param='(tf83-tr83+tf84-tr84+tf85-tr85+tf86-tr86+tf87-tr87+tf88-tr88+tf89-tr89+tf90-tr90+tf91-tr91+tf92-tr92+tf93-tr93+tf94-tr94+tf95-tr95+tf96-tr96+tf97-tr97+tf98-tr98)/16*1e12'

* SETTLING CHECK: phase moved between the two halves of the window
.meas tran spe_step_ps param='((tf91-tr91+tf92-tr92+tf93-tr93+tf94-tr94+tf95-tr95+tf96-tr96+tf97-tr97+tf98-tr98)-(tf83-tr83+tf84-tr84+tf85-tr85+tf86-tr86+tf87-tr87+tf88-tr88+tf89-tr89+tf90-tr90))/8*1e12'
.meas tran vtune_lock_v avg v(vtune) from=666n to=794n
.end
