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
* Trains of 2 ns up from 5.6 us and 2 ns dn from 7.0 us push vtune up from
* the vt_hi preset for 1.4 us and down from vt_lo for 1.3 us; vtune is still
* moving when each train ends.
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

* CODES: icp 24, then 0 and 63; vt_sel starts at its reset value 1 (preset to
* vt_mid), closes the loop at 0.5 us and later steps through the presets
vc0 icp0 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc1 icp1 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc2 icp2 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vc3 icp3 0 pwl(0 {vddd} 1u {vddd} 1.01u 0 1.6u 0 1.61u {vddd})
vc4 icp4 0 pwl(0 {vddd} 1u {vddd} 1.01u 0 1.6u 0 1.61u {vddd})
vc5 icp5 0 pwl(0 0 1.6u 0 1.61u {vddd} 2.2u {vddd} 2.21u 0)
vs0 s0 0 pwl(0 {vddd} 0.5u {vddd} 0.51u 0 4.25u 0 4.26u {vddd} 5.0u {vddd} 5.01u 0 5.3u 0 5.31u {vddd} 5.6u {vddd} 5.61u 0)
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

* KLU: with Sparse the operating point at tt failed in its last gmin step.
* Largest step 100 ps: steps of 250 ps over the clock shifter's edge stopped
* the run with a time step too small just after a reference edge.
.options method=trap klu
.tran 0.5n 8.3u 0 0.1n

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

* REFERENCE START
* The reference clock starts at 1 ns from the operating point. Each window is one
* reference cycle; the figure is the end of the last window more than 1% off iref.
.meas tran iw0 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=1n to=9n
.meas tran iw1 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=17n to=25n
.meas tran iw2 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=33n to=41n
.meas tran iw3 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=49n to=57n
.meas tran iw4 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=65n to=73n
.meas tran iw5 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=81n to=89n
.meas tran iw6 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=97n to=105n
.meas tran iw7 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=113n to=121n
.meas tran iw8 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=129n to=137n
.meas tran iw9 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=145n to=153n
.meas tran iw10 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=161n to=169n
.meas tran iw11 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=177n to=185n
.meas tran iw12 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=193n to=201n
.meas tran iw13 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=209n to=217n
.meas tran iw14 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=225n to=233n
.meas tran iw15 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=241n to=249n
.meas tran iw16 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=257n to=265n
.meas tran iw17 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=273n to=281n
.meas tran iw18 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=289n to=297n
.meas tran iw19 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=305n to=313n
.meas tran iw20 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=321n to=329n
.meas tran iw21 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=337n to=345n
.meas tran iw22 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=353n to=361n
.meas tran iw23 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=369n to=377n
.meas tran iw24 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=385n to=393n
.meas tran iw25 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=401n to=409n
.meas tran iw26 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=417n to=425n
.meas tran iw27 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=433n to=441n
.meas tran iw28 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=449n to=457n
.meas tran iw29 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=465n to=473n
.meas tran iw30 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=481n to=489n
.meas tran iw31 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=497n to=505n
.meas tran iw32 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=513n to=521n
.meas tran iw33 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=529n to=537n
.meas tran iw34 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=545n to=553n
.meas tran iw35 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=561n to=569n
.meas tran iw36 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=577n to=585n
.meas tran iw37 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=593n to=601n
.meas tran iw38 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=609n to=617n
.meas tran iw39 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=625n to=633n
.meas tran iw40 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=641n to=649n
.meas tran iw41 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=657n to=665n
.meas tran iw42 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=673n to=681n
.meas tran iw43 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=689n to=697n
.meas tran iw44 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=705n to=713n
.meas tran iw45 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=721n to=729n
.meas tran iw46 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=737n to=745n
.meas tran iw47 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=753n to=761n
.meas tran iw48 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=769n to=777n
.meas tran iw49 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=785n to=793n
.meas tran iw50 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=801n to=809n
.meas tran iw51 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=817n to=825n
.meas tran iw52 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=833n to=841n
.meas tran iw53 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=849n to=857n
.meas tran iw54 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=865n to=873n
.meas tran iw55 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=881n to=889n
.meas tran iw56 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=897n to=905n
.meas tran iw57 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=913n to=921n
.meas tran iw58 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=929n to=937n
.meas tran iw59 avg @n.xdut.xmpref.nsg13_hv_pmos[ids] from=945n to=953n
.meas tran st0 param='max(0, (abs(iw0/iref-1) > 0.01) * 0.009)'
.meas tran st1 param='max(st0, (abs(iw1/iref-1) > 0.01) * 0.025)'
.meas tran st2 param='max(st1, (abs(iw2/iref-1) > 0.01) * 0.041)'
.meas tran st3 param='max(st2, (abs(iw3/iref-1) > 0.01) * 0.057)'
.meas tran st4 param='max(st3, (abs(iw4/iref-1) > 0.01) * 0.073)'
.meas tran st5 param='max(st4, (abs(iw5/iref-1) > 0.01) * 0.089)'
.meas tran st6 param='max(st5, (abs(iw6/iref-1) > 0.01) * 0.105)'
.meas tran st7 param='max(st6, (abs(iw7/iref-1) > 0.01) * 0.121)'
.meas tran st8 param='max(st7, (abs(iw8/iref-1) > 0.01) * 0.137)'
.meas tran st9 param='max(st8, (abs(iw9/iref-1) > 0.01) * 0.153)'
.meas tran st10 param='max(st9, (abs(iw10/iref-1) > 0.01) * 0.169)'
.meas tran st11 param='max(st10, (abs(iw11/iref-1) > 0.01) * 0.185)'
.meas tran st12 param='max(st11, (abs(iw12/iref-1) > 0.01) * 0.201)'
.meas tran st13 param='max(st12, (abs(iw13/iref-1) > 0.01) * 0.217)'
.meas tran st14 param='max(st13, (abs(iw14/iref-1) > 0.01) * 0.233)'
.meas tran st15 param='max(st14, (abs(iw15/iref-1) > 0.01) * 0.249)'
.meas tran st16 param='max(st15, (abs(iw16/iref-1) > 0.01) * 0.265)'
.meas tran st17 param='max(st16, (abs(iw17/iref-1) > 0.01) * 0.281)'
.meas tran st18 param='max(st17, (abs(iw18/iref-1) > 0.01) * 0.297)'
.meas tran st19 param='max(st18, (abs(iw19/iref-1) > 0.01) * 0.313)'
.meas tran st20 param='max(st19, (abs(iw20/iref-1) > 0.01) * 0.329)'
.meas tran st21 param='max(st20, (abs(iw21/iref-1) > 0.01) * 0.345)'
.meas tran st22 param='max(st21, (abs(iw22/iref-1) > 0.01) * 0.361)'
.meas tran st23 param='max(st22, (abs(iw23/iref-1) > 0.01) * 0.377)'
.meas tran st24 param='max(st23, (abs(iw24/iref-1) > 0.01) * 0.393)'
.meas tran st25 param='max(st24, (abs(iw25/iref-1) > 0.01) * 0.409)'
.meas tran st26 param='max(st25, (abs(iw26/iref-1) > 0.01) * 0.425)'
.meas tran st27 param='max(st26, (abs(iw27/iref-1) > 0.01) * 0.441)'
.meas tran st28 param='max(st27, (abs(iw28/iref-1) > 0.01) * 0.457)'
.meas tran st29 param='max(st28, (abs(iw29/iref-1) > 0.01) * 0.473)'
.meas tran st30 param='max(st29, (abs(iw30/iref-1) > 0.01) * 0.489)'
.meas tran st31 param='max(st30, (abs(iw31/iref-1) > 0.01) * 0.505)'
.meas tran st32 param='max(st31, (abs(iw32/iref-1) > 0.01) * 0.521)'
.meas tran st33 param='max(st32, (abs(iw33/iref-1) > 0.01) * 0.537)'
.meas tran st34 param='max(st33, (abs(iw34/iref-1) > 0.01) * 0.553)'
.meas tran st35 param='max(st34, (abs(iw35/iref-1) > 0.01) * 0.569)'
.meas tran st36 param='max(st35, (abs(iw36/iref-1) > 0.01) * 0.585)'
.meas tran st37 param='max(st36, (abs(iw37/iref-1) > 0.01) * 0.601)'
.meas tran st38 param='max(st37, (abs(iw38/iref-1) > 0.01) * 0.617)'
.meas tran st39 param='max(st38, (abs(iw39/iref-1) > 0.01) * 0.633)'
.meas tran st40 param='max(st39, (abs(iw40/iref-1) > 0.01) * 0.649)'
.meas tran st41 param='max(st40, (abs(iw41/iref-1) > 0.01) * 0.665)'
.meas tran st42 param='max(st41, (abs(iw42/iref-1) > 0.01) * 0.681)'
.meas tran st43 param='max(st42, (abs(iw43/iref-1) > 0.01) * 0.697)'
.meas tran st44 param='max(st43, (abs(iw44/iref-1) > 0.01) * 0.713)'
.meas tran st45 param='max(st44, (abs(iw45/iref-1) > 0.01) * 0.729)'
.meas tran st46 param='max(st45, (abs(iw46/iref-1) > 0.01) * 0.745)'
.meas tran st47 param='max(st46, (abs(iw47/iref-1) > 0.01) * 0.761)'
.meas tran st48 param='max(st47, (abs(iw48/iref-1) > 0.01) * 0.777)'
.meas tran st49 param='max(st48, (abs(iw49/iref-1) > 0.01) * 0.793)'
.meas tran st50 param='max(st49, (abs(iw50/iref-1) > 0.01) * 0.809)'
.meas tran st51 param='max(st50, (abs(iw51/iref-1) > 0.01) * 0.825)'
.meas tran st52 param='max(st51, (abs(iw52/iref-1) > 0.01) * 0.841)'
.meas tran st53 param='max(st52, (abs(iw53/iref-1) > 0.01) * 0.857)'
.meas tran st54 param='max(st53, (abs(iw54/iref-1) > 0.01) * 0.873)'
.meas tran st55 param='max(st54, (abs(iw55/iref-1) > 0.01) * 0.889)'
.meas tran st56 param='max(st55, (abs(iw56/iref-1) > 0.01) * 0.905)'
.meas tran st57 param='max(st56, (abs(iw57/iref-1) > 0.01) * 0.921)'
.meas tran st58 param='max(st57, (abs(iw58/iref-1) > 0.01) * 0.937)'
.meas tran st59 param='max(st58, (abs(iw59/iref-1) > 0.01) * 0.953)'
.meas tran iref_settle_us param='st59'

* POWER WITH THE PUMP IDLE
.meas tran ivdda avg i(VDDA) from=0.5u to=1u
.meas tran ivddd avg i(VDDD) from=0.5u to=1u
.meas tran pvdda_mw param='-ivdda*vdd*1e3'
.meas tran pvddd_mw param='-ivddd*vddd*1e3'

* SERVO NODES
.meas tran rep_v find v(xdut.rep) at=0.95u
.meas tran vcmb_v find v(xdut.vcmb) at=0.95u
.meas tran rep_minus_vcmb_mv param='(rep_v-vcmb_v)*1e3'
.meas tran vcm_v find v(vcm0) at=0.95u
.meas tran vcmb_minus_vcm_mv param='(vcmb_v-vcm_v)*1e3'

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
.meas tran vtune_at_lo_v find v(vtune) at=4.15u
.meas tran vt_lo_v find v(vt_lo) at=4.15u
.meas tran preset_lo_err_mv param='(vtune_at_lo_v-vt_lo_v)*1e3'
.meas tran vtune_at_hi_v find v(vtune) at=4.55u
.meas tran vt_hi_v find v(vt_hi) at=4.55u
.meas tran preset_hi_err_mv param='(vtune_at_hi_v-vt_hi_v)*1e3'
.meas tran vtune_at_mid_v find v(vtune) at=4.95u
.meas tran vt_mid_v find v(vt_mid) at=4.95u
.meas tran preset_mid_err_mv param='(vtune_at_mid_v-vt_mid_v)*1e3'
.meas tran vclose0 find v(vtune) at=4.99u
.meas tran vclose1 find v(vtune) at=5.2u
.meas tran close_step_mv param='(vclose1-vclose0)*1e3'

* RANGE: vtune at the end of 1.4 us of up pulses and 1.3 us of dn pulses, still moving
.meas tran vtune_max_v max v(vtune) from=5.6u to=7.0u
.meas tran vtune_min_v min v(vtune) from=7.0u to=8.3u

* FLAGS: vtune at each trip, on ramps of about 0.5 V/us
.meas tran vtune_at_high_flag find v(vtune) when v(vt_high)=0.6 rise=1 td=5.6u
.meas tran vtune_at_low_flag find v(vtune) when v(vt_low)=0.6 rise=1 td=7.0u
.end
