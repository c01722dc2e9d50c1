* subfracsyn oscillator bands and f(vtune) at the corner for the loop bench
.include "@HEADER@"

* SUPPLIES AND CODES
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vhigh high 0 {vddd}
Ren high en 1k
Bband0 band0_source 0 V = @BAND0@
Bband1 band1_source 0 V = @BAND1@
Bband2 band2_source 0 V = @BAND2@
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rp0 high p0 1k
Rp1 0 p1 1k
Rp2 0 p2 1k
Rp3 high p3 1k
* smooth steps: a PWL corner has stopped the cold core with a time step too small
Btune tune_source 0 V = @TUNE@
Rtune tune_source vtune 1k

* OSCILLATOR, DIVIDER AT P = 25 AND BUFFER
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr
xvco vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn vdda vddd 0 vco
xcoil lp ln lc coil
xdiv divp divn p0 p1 p2 p3 ib_div div_clk vdda vddd 0 div
xobuf outp outn ib_buf clk_out vdda vddd 0 obuf
Cdiv_clk div_clk 0 45f
Cclk_out clk_out 0 100f
Cw_divp divp 0 20f
Cw_divn divn 0 20f
Cw_outp outp 0 40f
Cw_outn outn 0 40f
Cw_vtune vtune 0 30f
* the tank starts from a 50 uA, 0.25 ns kick into one coil end
Ikick 0 lp pwl(0 0 0.1n 0 0.15n 50u 0.35n 50u 0.4n 0)

* UNUSED BIAS OUTPUTS
XMload_pfd ib_pfd ib_pfd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XMload_opa ib_opa ib_opa 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4

.option method=trap klu
.save v(lp) v(ln) v(div_clk) v(vtune) v(vt_mid)
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(lp) v(ln) v(div_clk) v(vtune) v(vt_mid)
.endc
.end
