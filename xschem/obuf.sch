v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib_buf}
C {opin.sym} -400 120 0 0 {name=p4 lab=clk_out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {capa.sym} 0 0 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {inp route from the oscillator, 30 fF} -60 50 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {inn route from the oscillator, 30 fF} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bias diode: 20 uA unit} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=50 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail 1 mA, 50 units} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input pair: HV gates take the 2.0 to 2.75 V input, no Vce limit} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M4 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=oap}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {inn side of the pair, 20 um like M3 for a balanced swing} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1 w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2400 30 0 0 {name=l22 sig_type=std_logic lab=oap}
T {load 1 kOhm: 1 V swing at 1 mA} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R2 w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2800 30 0 0 {name=l24 sig_type=std_logic lab=oan}
T {oan load 1 kOhm, equal to R1 so both sides swing 1 V} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l25 sig_type=std_logic lab=oan}
C {lab_pin.sym} 3200 30 0 0 {name=l26 sig_type=std_logic lab=xa}
T {coupling 200 fF, 15 times the inverter gate} 3140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R3 w=0.5u l=3.27u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l27 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 3600 30 0 0 {name=l28 sig_type=std_logic lab=xa}
T {bias feed 10 kOhm, 2 ns: fast enough for the duty loop} 3540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l29 sig_type=std_logic lab=oap}
C {lab_pin.sym} 0 330 0 0 {name=l30 sig_type=std_logic lab=xb}
T {coupling, load balance of the input pair} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R4 w=0.5u l=16.8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l31 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 400 330 0 0 {name=l32 sig_type=std_logic lab=xb}
T {self bias of the balance inverter} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {balance inverter NMOS 4 um, the same gate load on oap as M7 puts on oan} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M6 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VDDD}
T {balance inverter PMOS 9 um, matches M8} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {input NMOS 4 um, its trip point is moved by vctl through the feed} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M8 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=VDDD}
T {input PMOS 9 um, 2.25 times M7 for a mid-rail trip} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2380 300 0 0 {name=l50 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2420 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {a2 NMOS 4 um at fanout 1, so a1 swings fully at ss up to 3.45 GHz} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M10 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l53 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2780 300 0 0 {name=l54 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2820 270 0 1 {name=l55 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2820 300 0 1 {name=l56 sig_type=std_logic lab=VDDD}
T {a2 PMOS 9 um at fanout 1, the same ratio as M8} 2740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M11 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l57 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3180 300 0 0 {name=l58 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3220 330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {a3 NMOS 8 um, a taper of 2 over M9} 3140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=M12 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=l61 sig_type=std_logic lab=a3}
C {lab_pin.sym} 3580 300 0 0 {name=l62 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3620 270 0 1 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 3620 300 0 1 {name=l64 sig_type=std_logic lab=VDDD}
T {a3 PMOS 18 um, a taper of 2 over M10} 3540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {output NMOS 16 um, drives 100 fF in about 25 ps at ss} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.13u w=36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l69 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 570 0 1 {name=l71 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=VDDD}
T {output PMOS 36 um, 2.25 times M13 for equal edges into 100 fF} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R5 w=0.5u l=6.66u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l73 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 800 630 0 0 {name=l74 sig_type=std_logic lab=avg}
T {duty sense low-pass 20 kOhm, 2 ns} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C5 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {duty sense low-pass 100 fF, ripple 50 mV} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 600 0 0 {name=R6 w=0.5u l=33.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l77 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1600 630 0 0 {name=l78 sig_type=std_logic lab=half}
T {VDDD/2 reference, 6 uA} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=R7 w=0.5u l=33.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l79 sig_type=std_logic lab=half}
C {lab_pin.sym} 2000 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {lower half of the VDDD/2 divider, equal to R6} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C6 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l81 sig_type=std_logic lab=half}
C {lab_pin.sym} 2400 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {200 fF holds the VDDD/2 reference against kicks from the amplifier} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l83 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2780 600 0 0 {name=l84 sig_type=std_logic lab=avg}
C {lab_pin.sym} 2820 630 0 1 {name=l85 sig_type=std_logic lab=ots}
C {lab_pin.sym} 2820 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {error amplifier pair, weak inversion for gain} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l87 sig_type=std_logic lab=otm}
C {lab_pin.sym} 3180 600 0 0 {name=l88 sig_type=std_logic lab=half}
C {lab_pin.sym} 3220 630 0 1 {name=l89 sig_type=std_logic lab=ots}
C {lab_pin.sym} 3220 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {reference side of the pair, 4/0.5 um like M15} 3140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l91 sig_type=std_logic lab=otm}
C {lab_pin.sym} 3580 600 0 0 {name=l92 sig_type=std_logic lab=otm}
C {lab_pin.sym} 3620 570 0 1 {name=l93 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 3620 600 0 1 {name=l94 sig_type=std_logic lab=VDDD}
T {diode of the mirror load, 2/0.5 um} 3540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=otm}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=VDDD}
T {mirror output, 2/0.5 um like M17 so the pair is balanced at lock} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=R8 w=0.5u l=20.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l99 sig_type=std_logic lab=ots}
C {lab_pin.sym} 400 930 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {amplifier tail about 2.5 uA} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C7 model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l101 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 800 930 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {dominant pole: loop crosses below 10 MHz} 740 950 0 0 0.2 0.2 {}
