* subfracsyn top level: six leaf blocks and the coil
.subckt subfracsyn ref_in clk_out div_clk wide vt_low vt_high en band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 p0 p1 p2 p3 VDDA VDDD VSS

* BIAS
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf VDDA VSS bgr

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref_in div_clk ib_pfd up upb dn dnb wide VDDD VSS pfd
xcpf up upb dn dnb ref_in icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa
+ vtune vt_low vt_high VDDA VDDD VSS cpf

* OSCILLATOR AND COIL
xvco vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn VDDA VDDD VSS vco
xcoil lp ln lc coil

* DIVIDER AND OUTPUT BUFFER
xdiv divp divn p0 p1 p2 p3 ib_div div_clk VDDA VDDD VSS div
xobuf outp outn ib_buf clk_out VDDA VDDD VSS obuf

* WIRE LOAD ESTIMATES
* 0.2 fF/um of minimum-width metal over the distances of a 0.6 mm by 0.5 mm floorplan
Cw_ref_in ref_in VSS 40f
Cw_div_clk div_clk VSS 40f
Cw_up up VSS 10f
Cw_upb upb VSS 10f
Cw_dn dn VSS 10f
Cw_dnb dnb VSS 10f
Cw_vtune vtune VSS 30f
Cw_divp divp VSS 20f
Cw_divn divn VSS 20f
Cw_outp outp VSS 40f
Cw_outn outn VSS 40f
Cw_vbg vbg VSS 60f
Cw_vcm vcm VSS 40f
Cw_vt_lo vt_lo VSS 40f
Cw_vt_mid vt_mid VSS 40f
Cw_vt_hi vt_hi VSS 40f
Cw_ib_pfd ib_pfd VSS 40f
Cw_ib_opa ib_opa VSS 40f
Cw_ib_vco ib_vco VSS 40f
Cw_ib_var ib_var VSS 40f
Cw_ib_div ib_div VSS 60f
Cw_ib_buf ib_buf VSS 60f
.ends subfracsyn
