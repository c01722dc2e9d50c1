* subfracsyn whole top at its operating point, reset codes
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* REFERENCE AND CODES
* reset values: band 3, icp 24, vt_sel 1 (vtune follows vt_mid), P = 25
Vref ref_source 0 0
Rref ref_source ref_in 50
Vhigh high 0 {vddd}
Ren high en 1k
Rband0 high band0 1k
Rband1 high band1 1k
Rband2 0 band2 1k
Ricp0 0 icp0 1k
Ricp1 0 icp1 1k
Ricp2 0 icp2 1k
Ricp3 high icp3 1k
Ricp4 high icp4 1k
Ricp5 0 icp5 1k
Rsel0 high vt_sel0 1k
Rsel1 0 vt_sel1 1k
Rp0 high p0 1k
Rp1 0 p1 1k
Rp2 0 p2 1k
Rp3 high p3 1k

* LOOP AND LOADS
xtop ref_in clk_out div_clk wide vt_low vt_high en band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 p0 p1 p2 p3 vdda vddd 0 subfracsyn
Cclk_out clk_out 0 100f
Cdiv_clk div_clk 0 5f
Cwide wide 0 5f

* KLU: the Sparse solver met singular pivots at rppd ladder nodes in the last gmin step
.options klu

.control
op
let idda_ma = -i(Vvdda) * 1e3
let iddd_ma = -i(Vvddd) * 1e3
echo "idda_ma = $&idda_ma"
echo "iddd_ma = $&iddd_ma"
let vtune_v = v(xtop.vtune)
let vbg_v = v(xtop.vbg)
echo "vtune_v = $&vtune_v"
echo "vbg_v = $&vbg_v"
.endc
.end
