* subfracsyn whole loop on transistors, ten reference cycles from lock
.include "@HEADER@"
@TOP@

* SUPPLIES
* The modulator's drivers sit on VDDD, as sfs_ctrl's outputs do, and hold p at 0
* through the op; the modulator leaves reset when its reset line rises, by 1.5 ns.
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vreset_line logic 0 pwl(0 0 0.5n 0 1.5n {vddd})

* REFERENCE
Vref_source ref_source 0 @REF_WAVE@
Rref ref_source ref_in 50

* CODES
* vt_sel is 1 (vtune follows vt_mid) from the operating point and 0 from the release on.
Vhigh high 0 {vddd}
Ren high en 1k
@CODES@
Vsel0_source sel0_source 0 @SEL0_WAVE@
Rsel0 sel0_source vt_sel0 1k
Rsel1 0 vt_sel1 1k

* MODULATOR
* p leaves the co-simulation through a bridge and a kit inverter pair, so the
* divider sees real edges from a 1.2 V gate.
aclk [div_clk] [clk_d] clk_bridge
arst [logic] [rst_d] clk_bridge
amash [clk_d rst_d] [p3_d p2_d p1_d p0_d t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] mash_cosim
amodulus [p3_d p2_d p1_d p0_d] [p3_b p2_b p1_b p0_b] modulus_dac
xdrive3 p3_b p3 vddd loop_inverter_pair
xdrive2 p2_b p2 vddd loop_inverter_pair
xdrive1 p1_b p1 vddd loop_inverter_pair
xdrive0 p0_b p0 vddd loop_inverter_pair
.model clk_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=5p fall_delay=5p
.model modulus_dac dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model mash_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"]

.subckt loop_inverter_pair in out supply
XMn1 mid in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp1 mid in supply supply sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMn2 out mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp2 out mid supply supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends loop_inverter_pair

* LOOP AND LOADS
xtop ref_in clk_out div_clk wide vt_low vt_high en band0 band1 band2
+ icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 p0 p1 p2 p3 vdda vddd 0 subfracsyn
Cclk_out clk_out 0 100f
Cdiv_logic div_clk 0 5f
Cwide wide 0 5f

* OSCILLATOR START
* The operating point leaves the tank at rest; a 50 uA, 0.25 ns kick into one coil
* end starts it, as on the oscillator bench.
Ikick 0 xtop.lp pwl(0 0 0.1n 0 0.15n 50u 0.35n 50u 0.4n 0)

* KLU with pivots of at least 1% of their column: with the default 0.1% the op of
* this deck failed at one corner or another (dynamic gmin, true gmin and source
* stepping all failing), whichever solver and driver set-up was taken.
.option method=trap klu pivrel=1e-2
.save @SAVES@
.tran @TSTEP@ @TSTOP@ 0 @TSTEP@
.control
* The modulator's A devices make ngspice cut trtol to 1 for the whole circuit,
* which triples the time points; xtrtol keeps the default 7 of every other bench.
set xtrtol=7
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ @SAVES@
.endc
.end
