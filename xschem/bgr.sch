v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbg}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p4 lab=vt_lo}
C {opin.sym} -400 160 0 0 {name=p5 lab=vt_mid}
C {opin.sym} -400 200 0 0 {name=p6 lab=vt_hi}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_pfd}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_opa}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_vco}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_var}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib_div}
C {opin.sym} -400 440 0 0 {name=p12 lab=ib_buf}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {en shift: wins over the 3 uA pull-up from 1.14 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {en shift pull-up: 3 uA, only while enabled} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 540 -30 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {en_h pull-up, 1 um drives the M5 gate} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {en_h pull-down, half of M3} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {off: mirror gates to VDDA} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {off: NMOS gates to VSS} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1580 -30 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {start-up pull-up: 3 uA, only while enabled} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 sig_type=std_logic lab=s_sense}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {sense copy: one unit} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 230 0 0 {name=l34 sig_type=std_logic lab=s_sense}
T {degeneration, one unit} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R2 w=0.5u l=233u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l35 sig_type=std_logic lab=sense}
C {lab_pin.sym} 260 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Rs 120 kOhm: 1.2 V at full current} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l37 sig_type=std_logic lab=kick}
C {lab_pin.sym} 540 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {sense: releases the kick near 60% of the unit current} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 800 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l43 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 800 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {off: start-up held low} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M11 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l47 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1060 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {kick: about 50 uA into pb until the sense trips} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R3 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1300 170 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 230 0 0 {name=l50 sig_type=std_logic lab=s1}
T {ncg-side degeneration, 0.15 V at 80 uA against mirror offset} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=M12 l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 170 0 0 {name=l52 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1540 200 0 0 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=VDDA}
T {ncg-side mirror, 8 units of 10 uA, 80 um2 against offset} 1500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=M13 l=0.4u w=16u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l55 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1840 170 0 0 {name=l56 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1800 200 0 0 {name=l57 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1840 200 0 0 {name=l58 sig_type=std_logic lab=VDDA}
T {ncg-side cascode, 4x the unit W/L to keep d1 near d2} 1760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 0 370 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 430 0 0 {name=l60 sig_type=std_logic lab=s2}
T {pb-side degeneration, equal to R3} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=M14 l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 370 0 0 {name=l62 sig_type=std_logic lab=s2}
C {lab_pin.sym} 240 400 0 0 {name=l63 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 400 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {pb-side mirror diode leg, same 8 units as M12} 200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=M15 l=0.4u w=16u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l65 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 370 0 0 {name=l66 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 400 0 0 {name=l67 sig_type=std_logic lab=pc}
C {lab_pin.sym} 540 400 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {pb-side cascode, equal to M13} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=R5 w=1u l=14.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 430 0 0 {name=l70 sig_type=std_logic lab=pc}
T {Rb 3.75 kOhm: 0.3 V cascode bias at 80 uA} 720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R6 w=1u l=11.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l71 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1040 430 0 0 {name=l72 sig_type=std_logic lab=ng}
T {Rn 3.1 kOhm: 0.25 V cascode bias at 80 uA} 980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=M16 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l73 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 430 0 0 {name=l74 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 400 0 0 {name=l75 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1320 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {cascode over M18, keeps x1 at the drain voltage of x2} 1240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=M17 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l77 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 430 0 0 {name=l78 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1540 400 0 0 {name=l79 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1580 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {cascode over M19, twin of M16} 1500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=M18 l=4u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l81 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1840 430 0 0 {name=l82 sig_type=std_logic lab=va}
C {lab_pin.sym} 1800 400 0 0 {name=l83 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1840 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {core pair on va, 256 um2 for 0.6 mV offset} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M19 l=4u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l85 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 630 0 0 {name=l86 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l87 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {core pair on vb, matches M18} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 260 600 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=5u m=1}
C {lab_pin.sym} 280 570 0 0 {name=l89 sig_type=std_logic lab=va}
C {lab_pin.sym} 240 600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {Q1: 10 um2, carries the 27 uA PTAT share} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 520 600 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2u l=5u m=8}
C {lab_pin.sym} 540 570 0 0 {name=l92 sig_type=std_logic lab=vq}
C {lab_pin.sym} 500 600 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {Q2: 8 x Q1 for 54 mV dVbe} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R7 w=1u l=7.52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l95 sig_type=std_logic lab=vb}
C {lab_pin.sym} 780 630 0 0 {name=l96 sig_type=std_logic lab=vq}
T {R1 2.0 kOhm: PTAT part of the core current} 720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=R8 w=1u l=57.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 1040 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {va to VSS, 15 kOhm CTAT share, ratio to R7 sets the zero TC} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R9 w=1u l=57.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l99 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1300 630 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {vb to VSS, equal to R8 so both branches carry the same CTAT current} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=R10 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1560 570 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 630 0 0 {name=l102 sig_type=std_logic lab=sl}
T {degeneration: 16 units} 1500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 600 0 0 {name=M20 l=1u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l103 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1840 570 0 0 {name=l104 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1800 600 0 0 {name=l105 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1840 600 0 0 {name=l106 sig_type=std_logic lab=VDDA}
T {16 units, 160 uA into the ladder} 1760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M21 l=0.4u w=16u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l107 sig_type=std_logic lab=vt_hi}
C {lab_pin.sym} 20 770 0 0 {name=l108 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 800 0 0 {name=l109 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 800 0 0 {name=l110 sig_type=std_logic lab=VDDA}
T {ladder cascode} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=R11 w=1u l=15.539u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l111 sig_type=std_logic lab=vt_hi}
C {lab_pin.sym} 260 830 0 0 {name=l112 sig_type=std_logic lab=vt_mid}
T {13 steps, 1.55 to 2.2 V} 200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=R12 w=1u l=4.594u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 520 770 0 0 {name=l113 sig_type=std_logic lab=vt_mid}
C {lab_pin.sym} 520 830 0 0 {name=l114 sig_type=std_logic lab=vcm}
T {1 step as 4 in parallel, 1.5 to 1.55 V} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=R13 w=1u l=7.026u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l115 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 780 830 0 0 {name=l116 sig_type=std_logic lab=vbg}
T {6 steps, 1.2 to 1.5 V} 720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R14 w=1u l=7.026u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l117 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1040 830 0 0 {name=l118 sig_type=std_logic lab=vt_lo}
T {6 steps, 0.9 to 1.2 V} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=R15 w=1u l=21.621u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l119 sig_type=std_logic lab=vt_lo}
C {lab_pin.sym} 1300 830 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {18 steps, 0 to 0.9 V} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=R16 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1560 770 0 0 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 830 0 0 {name=l122 sig_type=std_logic lab=s_ib_pfd}
T {ib_pfd degeneration, two core units in parallel} 1500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 800 0 0 {name=M22 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 830 0 0 {name=l123 sig_type=std_logic lab=d_ib_pfd}
C {lab_pin.sym} 1840 770 0 0 {name=l124 sig_type=std_logic lab=s_ib_pfd}
C {lab_pin.sym} 1800 800 0 0 {name=l125 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1840 800 0 0 {name=l126 sig_type=std_logic lab=VDDA}
T {ib_pfd: 2 units, 20 uA} 1760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M23 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l127 sig_type=std_logic lab=ib_pfd}
C {lab_pin.sym} 20 970 0 0 {name=l128 sig_type=std_logic lab=d_ib_pfd}
C {lab_pin.sym} -20 1000 0 0 {name=l129 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1000 0 0 {name=l130 sig_type=std_logic lab=VDDA}
T {ib_pfd cascode, holds 20 uA from 0.3 to 2.5 V} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=R17 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 260 970 0 0 {name=l131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 1030 0 0 {name=l132 sig_type=std_logic lab=s_ib_opa}
T {ib_opa degeneration, 0.15 V like the core legs} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=M24 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l133 sig_type=std_logic lab=d_ib_opa}
C {lab_pin.sym} 540 970 0 0 {name=l134 sig_type=std_logic lab=s_ib_opa}
C {lab_pin.sym} 500 1000 0 0 {name=l135 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 1000 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {ib_opa: 2 units, 20 uA} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=M25 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l137 sig_type=std_logic lab=ib_opa}
C {lab_pin.sym} 800 970 0 0 {name=l138 sig_type=std_logic lab=d_ib_opa}
C {lab_pin.sym} 760 1000 0 0 {name=l139 sig_type=std_logic lab=pc}
C {lab_pin.sym} 800 1000 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {ib_opa cascode, the pump bias sees up to 2.5 V} 720 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=R18 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1040 970 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 1030 0 0 {name=l142 sig_type=std_logic lab=s_ib_vco}
T {ib_vco degeneration, keeps the tail bias matched to the core} 980 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=M26 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l143 sig_type=std_logic lab=d_ib_vco}
C {lab_pin.sym} 1320 970 0 0 {name=l144 sig_type=std_logic lab=s_ib_vco}
C {lab_pin.sym} 1280 1000 0 0 {name=l145 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 1000 0 0 {name=l146 sig_type=std_logic lab=VDDA}
T {ib_vco: 2 units, 20 uA} 1240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1000 0 0 {name=M27 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 0 {name=l147 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 1580 970 0 0 {name=l148 sig_type=std_logic lab=d_ib_vco}
C {lab_pin.sym} 1540 1000 0 0 {name=l149 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 1000 0 0 {name=l150 sig_type=std_logic lab=VDDA}
T {ib_vco cascode, flat current over the oscillator bias range} 1500 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=R19 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1820 970 0 0 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 1030 0 0 {name=l152 sig_type=std_logic lab=s_ib_var}
T {ib_var degeneration, two units for 20 uA} 1760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M28 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l153 sig_type=std_logic lab=d_ib_var}
C {lab_pin.sym} 20 1170 0 0 {name=l154 sig_type=std_logic lab=s_ib_var}
C {lab_pin.sym} -20 1200 0 0 {name=l155 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1200 0 0 {name=l156 sig_type=std_logic lab=VDDA}
T {ib_var: 2 units, 20 uA} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=M29 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 0 {name=l157 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 280 1170 0 0 {name=l158 sig_type=std_logic lab=d_ib_var}
C {lab_pin.sym} 240 1200 0 0 {name=l159 sig_type=std_logic lab=pc}
C {lab_pin.sym} 280 1200 0 0 {name=l160 sig_type=std_logic lab=VDDA}
T {ib_var cascode, 0.3 to 2.5 V like M23} 200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=R20 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 520 1170 0 0 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 1230 0 0 {name=l162 sig_type=std_logic lab=s_ib_div}
T {ib_div degeneration, same drop as R16} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=M30 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l163 sig_type=std_logic lab=d_ib_div}
C {lab_pin.sym} 800 1170 0 0 {name=l164 sig_type=std_logic lab=s_ib_div}
C {lab_pin.sym} 760 1200 0 0 {name=l165 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 1200 0 0 {name=l166 sig_type=std_logic lab=VDDA}
T {ib_div: 2 units, 20 uA} 720 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=M31 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l167 sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 1060 1170 0 0 {name=l168 sig_type=std_logic lab=d_ib_div}
C {lab_pin.sym} 1020 1200 0 0 {name=l169 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1060 1200 0 0 {name=l170 sig_type=std_logic lab=VDDA}
T {ib_div cascode, holds 20 uA into the divider diode} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=R21 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1300 1170 0 0 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 1230 0 0 {name=l172 sig_type=std_logic lab=s_ib_buf}
T {ib_buf degeneration, same drop as R16} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=M32 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 0 {name=l173 sig_type=std_logic lab=d_ib_buf}
C {lab_pin.sym} 1580 1170 0 0 {name=l174 sig_type=std_logic lab=s_ib_buf}
C {lab_pin.sym} 1540 1200 0 0 {name=l175 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 1200 0 0 {name=l176 sig_type=std_logic lab=VDDA}
T {ib_buf: 2 units, 20 uA} 1500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1200 0 0 {name=M33 l=0.4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 0 {name=l177 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1840 1170 0 0 {name=l178 sig_type=std_logic lab=d_ib_buf}
C {lab_pin.sym} 1800 1200 0 0 {name=l179 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1840 1200 0 0 {name=l180 sig_type=std_logic lab=VDDA}
T {ib_buf cascode, checked by the compliance sweep} 1760 1245 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=C1 m=1 value=60f}
C {lab_pin.sym} 0 1370 0 0 {name=l181 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 1430 0 0 {name=l182 sig_type=std_logic lab=VDDA}
T {wire estimate: pb runs to every mirror} -60 1445 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=C2 m=1 value=60f}
C {lab_pin.sym} 260 1370 0 0 {name=l183 sig_type=std_logic lab=pc}
C {lab_pin.sym} 260 1430 0 0 {name=l184 sig_type=std_logic lab=VDDA}
T {wire estimate: pc runs to every cascode} 200 1445 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 520 1370 0 0 {name=l185 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 520 1430 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {wire estimate: vbg tap} 460 1445 0 0 0.2 0.2 {}
