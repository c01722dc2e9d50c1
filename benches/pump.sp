* pump testbench: open-loop charge a cycle of pfd and cpf at fixed div_clk offsets
.param tref=8n edge=80p start=1.5u lead=5 cycles=8 boost=8
.param off1=30p off2=-15p off3=-60p

* SUPPLIES AND CODES
* icp 24 at its reset value. vt_sel is 0 (the loop closed through the opamp) at the
* operating point, 1 (preset, the sequencer's reset value) from 0.5 ns, and 0 again
* from 1 ns before the first ref edge. At the operating point C1 is open and its left
* plate cm is held by leakage alone: it sat at 2.2 V against 1.50 V of vcmb in tt
* samples 5 and 7, and the integrator then took over 40 cycles to pull it back. The
* preset holds cm at cp, which the clock-absent detector ties to vcmb through a
* 1 um switch, with a time constant of about 0.12 us at tt and 0.34 us at ss, so the
* clocks start 1.5 us after the operating point. With the preset already on at the
* operating point, the op failed in 5 of 30 samples.
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src en 1k
ricp0 0 icp0 1k
ricp1 0 icp1 1k
ricp2 0 icp2 1k
ricp3 VDDD icp3 1k
ricp4 VDDD icp4 1k
ricp5 0 icp5 1k
vsel0 sel0_src 0 pwl(0 0 0.5n 0 0.6n {vddd} {start-1n} {vddd} {start-0.9n} 0)
rsel0 sel0_src vt_sel0 1k
rsel1 0 vt_sel1 1k

* BIAS
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf VDDA 0 bgr

* diodes stand in for the bias inputs of vco, div and obuf
xlvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvar ib_var ib_var 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xldiv ib_div ib_div 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4

* CLOCKS
* ref runs steadily at 125 MHz. div_clk has the same period and holds each
* offset from ref for 8 cycles, the first for 5 more while the unit-current
* reference and the replica servo recover from the clock's start.
* The first cycle of every later offset is a boost cycle: div_clk moves boost
* times the step further, so the pump charges C2 to its new level at once. cp
* settles through the switched-capacitor resistor with a time constant of
* about 8 cycles otherwise, and boost is C2 over Cs with the 0.3 pF that the
* pump's tail nodes switch beside it. The boost cycle
* and the next 3 are left out and the last 4 of each offset are read.
* The offsets fall, so the first one read, which still carries some of the
* start-up, lies above the crossing of the present pump. It counts only for a
* crossing above -15 ps, where the drift check guards it.
* One pulse source for each offset and boost cycle, in series, gives every
* edge an exact breakpoint.
vref ref_src 0 pulse(0 {vddd} {start-edge/2} {edge} {edge} {tref/2-edge} {tref})
rref ref_src ref 100
vdiv1 div_1 0 pulse(0 {vddd} {start-edge/2+off1} {edge} {edge} {tref/2-edge} {tref} {lead+cycles})
vboost2 div_2b div_1 pulse(0 {vddd} {start-edge/2+(lead+cycles)*tref+off2+boost*(off2-off1)} {edge} {edge} {tref/2-edge} {tref} 1)
vdiv2 div_2 div_2b pulse(0 {vddd} {start-edge/2+(lead+cycles+1)*tref+off2} {edge} {edge} {tref/2-edge} {tref} {cycles-1})
vboost3 div_3b div_2 pulse(0 {vddd} {start-edge/2+(lead+2*cycles)*tref+off3+boost*(off3-off2)} {edge} {edge} {tref/2-edge} {tref} 1)
vdiv3 div_src div_3b pulse(0 {vddd} {start-edge/2+(lead+2*cycles+1)*tref+off3} {edge} {edge} {tref/2-edge} {tref} {cycles-1})
rdiv div_src div_clk 100

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref div_clk ib_pfd up upb dn dnb wide VDDD 0 pfd
xcpf up upb dn dnb ref icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa
+ vtune vt_low vt_high VDDA VDDD 0 cpf
cvar vtune 0 2.2p              $ varactor bank of vco
cwide wide 0 5f                $ logic inputs
cdiv_logic div_clk 0 5f
cvt_low vt_low 0 5f
cvt_high vt_high 0 5f

* WIRE LOADS
* the estimates of spice/subfracsyn.sp on the nets of these three blocks
cw_ref ref 0 40f
cw_div_clk div_clk 0 40f
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vtune vtune 0 30f
cw_vbg vbg 0 60f
cw_vcm vcm 0 40f
cw_vt_lo vt_lo 0 40f
cw_vt_mid vt_mid 0 40f
cw_vt_hi vt_hi 0 40f
cw_ib_pfd ib_pfd 0 40f
cw_ib_opa ib_opa 0 40f
cw_ib_vco ib_vco 0 40f
cw_ib_var ib_var 0 40f
cw_ib_div ib_div 0 60f
cw_ib_buf ib_buf 0 60f

.options method=trap reltol=1e-3 chgtol=1e-16 trtol=4 klu

* MEASUREMENT
* scripts/pump_measure.py takes C1 times the change of v(vtune) - v(xcpf.cm),
* sampled 1 ns before each ref edge, over the last 4 cycles of every offset.
* spe_ps is the offset of div_clk behind ref at the pfd pins where that charge
* a cycle rises through zero, so it is positive when div_clk lags in lock.

* RUN
* Near zero offset the net charge is the small difference of two pump pulses.
* With the default truncation tolerances the steps through the pump and
* switched-capacitor edges were too coarse, and a 25 ps largest step misread
* the charge a cycle by up to 0.4 fC against a 10 ps step at reltol 1e-4.
* chgtol 1e-16 and trtol 4 agree with that run within 0.03 fC. The largest step
* of 1 ns, against 200 ps, moved spe_ps by under 0.1 ps in four samples at tt and
* ss and makes the 1.5 us of preset cheap. KLU reaches the operating point in 29
* of the 30 samples by gmin and source stepping. In ss sample 3 and ff sample 10
* both fail, and ngspice's last resort is a transient from rest that it keeps as the
* operating point. At its default 100 ns step over 10 us that stopped in ff sample 10
* with a time step too small, and 2 ns over 10 us left cp at 0.78 V in ss sample 3,
* where the pump's drivers had settled with the pump on; 5 ns over 5 us puts cm and
* cp within 1 mV of vcmb in both (op-only runs). Sparse 1.3 in place of KLU reached
* ff sample 10 in an op-only run but lost 10 others.
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div_clk) v(vtune) v(xcpf.cm)
optran 1 1 1 5n 5u 0
tran 20p 1.7322u 0 1n
rusage time totiter traniter accept rejected
let c1 = 0 * time + @c.xcpf.xc1.c1[capacitance]
wrdata pump.dat v(ref) v(div_clk) v(vtune) v(xcpf.cm) c1
.endc
.end
