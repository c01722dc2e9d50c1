* subfracsyn oscillator band and divider at the corner for the loop bench
.include "@HEADER@"
.include "@NETLIST@"
@COIL@

* SUPPLIES AND CODES
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Ven en_source 0 {vddd}
Ren en_source en 1k
Vband0 band0_source 0 @BAND0@
Vband1 band1_source 0 @BAND1@
Vband2 band2_source 0 @BAND2@
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Vp0 p0_source 0 {vddd}
Vp3 p3_source 0 {vddd}
Rp0 p0_source p0 1k
Rp1 0 p1 1k
Rp2 0 p2 1k
Rp3 p3_source p3 1k
Vtune tune_source 0 @TUNE_WAVE@
Rtune tune_source vtune 100

* OSCILLATOR, DIVIDER AT P = 25, BUFFER
* The start-up kick is a 0.5 mA, 100 ps current pulse into one coil end.
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr
xvco vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn vdda vddd 0 vco
xcoil lp ln lc coil
Ikick 0 lp pulse(0 0.5m 10p 20p 20p 100p 1)
@LOADS@

* UNUSED BIAS OUTPUTS
XMpfd ib_pfd ib_pfd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMopa ib_opa ib_opa 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.option method=trap
.control
@ANALYSIS@
.endc
.end
