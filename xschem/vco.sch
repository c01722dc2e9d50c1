v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vtune}
C {ipin.sym} -400 30 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 60 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 90 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 120 0 0 {name=p5 lab=en}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ib_vco}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ib_var}
C {iopin.sym} -400 210 0 0 {name=p8 lab=lp}
C {iopin.sym} -400 240 0 0 {name=p9 lab=ln}
C {iopin.sym} -400 270 0 0 {name=p10 lab=lc}
C {opin.sym} -400 300 0 0 {name=p11 lab=divp}
C {opin.sym} -400 330 0 0 {name=p12 lab=divn}
C {opin.sym} -400 360 0 0 {name=p13 lab=outp}
C {opin.sym} -400 390 0 0 {name=p14 lab=outn}
C {iopin.sym} -400 420 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 450 0 0 {name=p16 lab=VDDD}
C {iopin.sym} -400 480 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 Nx="4 selft=0" spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {core: bases DC-coupled, so Vce stays near one Vbe} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 Nx="4 selft=0" spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ln}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=lp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {core, Nx=4 for 4.8 mA switched. selft=0 on every npn13G2 here: the thermal node returned NaN in the joint gmin path} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1 model=sg13_hv_nmos w=2u l=1u ng=1 m=240 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail 4.8 mA at 27 C, takes the supply above the pair} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 model=rppd w=10.00u l=2.14u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=st}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {tail degeneration 62.5 Ohm, 0.30 V like the reference} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M2 model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {bias diode for the 20 uA from bgr} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 0 0 0 {name=R5 model=rsil w=0.50u l=1091.55u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {reference 15 kOhm rsil, 0.30 V: copies about +0.25 %/K, folded in layout} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1 model=rppd w=1.00u l=77.11u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 2400 30 0 0 {name=l22 sig_type=std_logic lab=nb}
T {bias filter 20 kOhm} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C1 model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2800 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bias filter 2 pF} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {shorts the 20 uA bias diode when en is low, 2/0.45 um is ample for 20 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {empties the 2 pF tail-bias filter when en is low, so the tail turns off at once} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R2 model=rppd w=10.00u l=2.04u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 330 0 0 {name=l34 sig_type=std_logic lab=lc}
T {centre-tap feed 60 Ohm, sets the output common mode} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C2 model=cap_cmim w=30.00u l=30.00u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 sig_type=std_logic lab=lc}
C {lab_pin.sym} 1200 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1.35 pF holds the centre tap against the tail current at twice the tank frequency} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C3 model=cap_cmim w=23.17u l=23.17u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l37 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1600 330 0 0 {name=l38 sig_type=std_logic lab=ln}
T {fixed tank 0.81 pF differential: with the bank extension, band 0 reaches 3.38 GHz at ss and band 7 3.03 GHz at ff} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R3 model=rppd w=10.00u l=5.27u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2000 330 0 0 {name=l40 sig_type=std_logic lab=vcf}
T {follower collectors 144 Ohm below VDDA: keeps their Vce under 1.3 V at ff} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C4 model=cap_cmim w=30.00u l=30.00u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l41 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2400 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1.35 pF: keeps vcf steady under the four followers' 3.2 GHz collector current} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q3 model=npn13G2 Nx="2 selft=0" spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l43 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2780 300 0 0 {name=l44 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2820 330 0 0 {name=l45 sig_type=std_logic lab=divp}
C {lab_pin.sym} 2820 300 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {divp follower, Nx=2: half a core device is enough for 0.8 mA into 60 fF} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M5 model=sg13_hv_nmos w=2u l=1u ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=divp}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=sf0}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {40 units copy the 20 uA reference to the 0.8 mA of the divp follower} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R6 model=rppd w=2.00u l=2.62u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=sf0}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {375 Ohm drops 0.30 V at 0.8 mA, the same as the reference degeneration} 440 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=C5 value=30f m=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 sig_type=std_logic lab=divp}
C {lab_pin.sym} 800 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {route of divp to the divider, 30 fF} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q4 model=npn13G2 Nx="2 selft=0" spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l55 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1180 600 0 0 {name=l56 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1220 630 0 0 {name=l57 sig_type=std_logic lab=divn}
C {lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {divn follower, Nx=2 to match Q3} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M6 model=sg13_hv_nmos w=2u l=1u ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l59 sig_type=std_logic lab=divn}
C {lab_pin.sym} 1580 600 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 630 0 0 {name=l61 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1620 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {40 units, the same 0.8 mA as M5 keeps divp and divn balanced} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R7 model=rppd w=2.00u l=2.62u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l63 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 2000 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {375 Ohm under M6, 0.30 V so it tracks R6} 2040 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 600 0 0 {name=C6 value=30f m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l65 sig_type=std_logic lab=divn}
C {lab_pin.sym} 2400 630 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {route of divn to the divider, 30 fF} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Q5 model=npn13G2 Nx="2 selft=0" spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l67 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2780 600 0 0 {name=l68 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2820 630 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2820 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {outp follower to obuf, Nx=2 carries 0.8 mA} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M7 model=sg13_hv_nmos w=2u l=1u ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l72 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 20 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {40 units for the 0.8 mA of the outp follower} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R8 model=rppd w=2.00u l=2.62u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l75 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 400 930 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {375 Ohm under M7, 0.30 V at 0.8 mA} 440 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 900 0 0 {name=C7 value=30f m=1}
C {lab_pin.sym} 800 870 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 930 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {route of outp to obuf, 30 fF} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q6 model=npn13G2 Nx="2 selft=0" spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l79 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 1180 900 0 0 {name=l80 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1220 930 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {outn follower, Nx=2 to match Q5} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=M8 model=sg13_hv_nmos w=2u l=1u ng=1 m=40 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 900 0 0 {name=l84 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 930 0 0 {name=l85 sig_type=std_logic lab=sf3}
C {lab_pin.sym} 1620 900 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {40 units, equal to M7 so obuf sees a balanced pair} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 model=rppd w=2.00u l=2.62u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l87 sig_type=std_logic lab=sf3}
C {lab_pin.sym} 2000 930 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {375 Ohm under M8, the twin of R8} 2040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 900 0 0 {name=C8 value=30f m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2400 930 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {route of outn to obuf, 30 fF} 2440 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 900 0 0 {name=C9 value=20f m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l91 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2800 930 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {lp route from the core to the coil, 20 fF} 2840 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=C10 value=20f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l93 sig_type=std_logic lab=ln}
C {lab_pin.sym} 0 1230 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {ln route from the core to the coil, 20 fF} 40 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=C11 value=20f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l95 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 400 1230 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {vtune route from the filter, 20 fF} 440 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 800 1200 0 0 {name=x1 }
C {lab_pin.sym} 720 1200 0 0 {name=l97 sig_type=std_logic lab=lp}
C {lab_pin.sym} 720 1220 0 0 {name=l98 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 1240 0 0 {name=l99 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 720 1260 0 0 {name=l100 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 720 1280 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {band0 unit, the smallest bank step (one unit)} 840 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 1200 1200 0 0 {name=x2 }
C {lab_pin.sym} 1120 1200 0 0 {name=l102 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 1220 0 0 {name=l103 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1120 1240 0 0 {name=l104 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1120 1260 0 0 {name=l105 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 1120 1280 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {band1, first of its two units} 1240 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 1600 1200 0 0 {name=x3 }
C {lab_pin.sym} 1520 1200 0 0 {name=l107 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1520 1220 0 0 {name=l108 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1520 1240 0 0 {name=l109 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1520 1260 0 0 {name=l110 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 1520 1280 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {band1, second of its two units} 1640 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 2000 1200 0 0 {name=x4 }
C {lab_pin.sym} 1920 1200 0 0 {name=l112 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1920 1220 0 0 {name=l113 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1920 1240 0 0 {name=l114 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1920 1260 0 0 {name=l115 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 1920 1280 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {band2, first of its four units} 2040 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 2400 1200 0 0 {name=x5 }
C {lab_pin.sym} 2320 1200 0 0 {name=l117 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2320 1220 0 0 {name=l118 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2320 1240 0 0 {name=l119 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 2320 1260 0 0 {name=l120 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 2320 1280 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {band2, second of its four units} 2440 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 2800 1200 0 0 {name=x6 }
C {lab_pin.sym} 2720 1200 0 0 {name=l122 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2720 1220 0 0 {name=l123 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2720 1240 0 0 {name=l124 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 2720 1260 0 0 {name=l125 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 2720 1280 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {band2, third of its four units} 2840 1240 0 0 0.2 0.2 {}
C {xschem/vco_bit.sym} 0 1500 0 0 {name=x7 }
C {lab_pin.sym} -80 1500 0 0 {name=l127 sig_type=std_logic lab=lp}
C {lab_pin.sym} -80 1520 0 0 {name=l128 sig_type=std_logic lab=ln}
C {lab_pin.sym} -80 1540 0 0 {name=l129 sig_type=std_logic lab=sw2}
C {lab_pin.sym} -80 1560 0 0 {name=l130 sig_type=std_logic lab=vkb}
C {lab_pin.sym} -80 1580 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {band2, fourth of its four units} 40 1540 0 0 0.2 0.2 {}
C {xschem/vco_ls.sym} 400 1500 0 0 {name=x20 }
C {lab_pin.sym} 320 1500 0 0 {name=l132 sig_type=std_logic lab=band0}
C {lab_pin.sym} 320 1520 0 0 {name=l133 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 320 1540 0 0 {name=l134 sig_type=std_logic lab=sw0b}
C {lab_pin.sym} 320 1560 0 0 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1580 0 0 {name=l136 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 320 1600 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {lifts band0 to VDDA so its switch gate turns fully on} 440 1540 0 0 0.2 0.2 {}
C {xschem/vco_ls.sym} 800 1500 0 0 {name=x21 }
C {lab_pin.sym} 720 1500 0 0 {name=l138 sig_type=std_logic lab=band1}
C {lab_pin.sym} 720 1520 0 0 {name=l139 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 720 1540 0 0 {name=l140 sig_type=std_logic lab=sw1b}
C {lab_pin.sym} 720 1560 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 1580 0 0 {name=l142 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 1600 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {lifts band1 to VDDA for its two switches} 840 1540 0 0 0.2 0.2 {}
C {xschem/vco_ls.sym} 1200 1500 0 0 {name=x22 }
C {lab_pin.sym} 1120 1500 0 0 {name=l144 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1120 1520 0 0 {name=l145 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1120 1540 0 0 {name=l146 sig_type=std_logic lab=sw2b}
C {lab_pin.sym} 1120 1560 0 0 {name=l147 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1580 0 0 {name=l148 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1120 1600 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {lifts band2 to VDDA for its four switches} 1240 1540 0 0 0.2 0.2 {}
C {xschem/vco_ls.sym} 1600 1500 0 0 {name=x23 }
C {lab_pin.sym} 1520 1500 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 1520 0 0 {name=l151 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 1520 1540 0 0 {name=l152 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1560 0 0 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 1580 0 0 {name=l154 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1520 1600 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {lifts en to VDDA, enb gates the bias, the tail and the ladder} 1640 1540 0 0 0.2 0.2 {}
C {xschem/vco_var.sym} 2000 1500 0 0 {name=x30 }
C {lab_pin.sym} 1920 1500 0 0 {name=l156 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1920 1520 0 0 {name=l157 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1920 1540 0 0 {name=l158 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1920 1560 0 0 {name=l159 sig_type=std_logic lab=vk1}
C {lab_pin.sym} 1920 1580 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1600 0 0 {name=l401 sig_type=std_logic lab=VDDA}
T {fifth of the varactor on vk1 (1.65 V), tunes the bottom of vtune} 2040 1540 0 0 0.2 0.2 {}
C {xschem/vco_var.sym} 2400 1500 0 0 {name=x31 }
C {lab_pin.sym} 2320 1500 0 0 {name=l161 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2320 1520 0 0 {name=l162 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2320 1540 0 0 {name=l163 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2320 1560 0 0 {name=l164 sig_type=std_logic lab=vk2}
C {lab_pin.sym} 2320 1580 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1600 0 0 {name=l402 sig_type=std_logic lab=VDDA}
T {fifth of the varactor on vk2 (2.11 V)} 2440 1540 0 0 0.2 0.2 {}
C {xschem/vco_var.sym} 2800 1500 0 0 {name=x32 }
C {lab_pin.sym} 2720 1500 0 0 {name=l166 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2720 1520 0 0 {name=l167 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2720 1540 0 0 {name=l168 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2720 1560 0 0 {name=l169 sig_type=std_logic lab=vk3}
C {lab_pin.sym} 2720 1580 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1600 0 0 {name=l403 sig_type=std_logic lab=VDDA}
T {fifth of the varactor on vk3 (2.37 V), mid-range} 2840 1540 0 0 0.2 0.2 {}
C {xschem/vco_var.sym} 0 1800 0 0 {name=x33 }
C {lab_pin.sym} -80 1800 0 0 {name=l171 sig_type=std_logic lab=lp}
C {lab_pin.sym} -80 1820 0 0 {name=l172 sig_type=std_logic lab=ln}
C {lab_pin.sym} -80 1840 0 0 {name=l173 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -80 1860 0 0 {name=l174 sig_type=std_logic lab=vk4}
C {lab_pin.sym} -80 1880 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1900 0 0 {name=l404 sig_type=std_logic lab=VDDA}
T {fifth of the varactor on vk4, one rppd square below x34's tap: the oxide limit keeps the top tap low, so two segments share it to hold the gain up to vt_hi} 40 1840 0 0 0.2 0.2 {}
C {xschem/vco_var.sym} 400 1800 0 0 {name=x34 }
C {lab_pin.sym} 320 1800 0 0 {name=l176 sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 1820 0 0 {name=l177 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 1840 0 0 {name=l178 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 320 1860 0 0 {name=l179 sig_type=std_logic lab=vk5}
C {lab_pin.sym} 320 1880 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1900 0 0 {name=l405 sig_type=std_logic lab=VDDA}
T {fifth of the varactor on vk5 (2.79 V), tunes the top of vtune} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=M9 model=sg13_hv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l181 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 780 1800 0 0 {name=l182 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 820 1830 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {sink for ib_var, kept as the bgr's load} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=M13 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l185 sig_type=std_logic lab=ib_var}
C {lab_pin.sym} 1180 1800 0 0 {name=l186 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1830 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {shorts the ib_var diode when en is low, 2/0.45 um for 20 uA} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=M12 model=sg13_hv_pmos w=10u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l189 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 1800 0 0 {name=l190 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 1830 0 0 {name=l191 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1620 1800 0 0 {name=l192 sig_type=std_logic lab=VDDA}
T {ladder switch, 1 kOhm on: 1 % of the string} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R10 model=rppd w=1.00u l=106.13u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l500 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 2000 1830 0 0 {name=l501 sig_type=std_logic lab=VSS}
T {ladder bottom 27.50 kOhm: vkb = 1.10 V at 3.3 V for the bank switches} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=C20 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l502 sig_type=std_logic lab=vkb}
C {lab_pin.sym} 2400 1830 0 0 {name=l503 sig_type=std_logic lab=VSS}
T {0.5 pF keeps vkb quiet against the bank switches' ripple} 2440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=R11 model=rppd w=1.00u l=52.92u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l504 sig_type=std_logic lab=vk1}
C {lab_pin.sym} 2800 1830 0 0 {name=l505 sig_type=std_logic lab=vkb}
T {ladder 13.75 kOhm: vk1 = 1.65 V, knee of the first segment near 0.5 V} 2840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C21 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l506 sig_type=std_logic lab=vk1}
C {lab_pin.sym} 0 2130 0 0 {name=l507 sig_type=std_logic lab=VSS}
T {0.5 pF keeps vk1 quiet against the channel ripple of its segment} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=R12 model=rppd w=1.00u l=43.75u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l508 sig_type=std_logic lab=vk2}
C {lab_pin.sym} 400 2130 0 0 {name=l509 sig_type=std_logic lab=vk1}
T {ladder 11.38 kOhm: vk2 = 2.11 V} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=C22 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l510 sig_type=std_logic lab=vk2}
C {lab_pin.sym} 800 2130 0 0 {name=l511 sig_type=std_logic lab=VSS}
T {0.5 pF on vk2, corner well below the reference frequency} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=R13 model=rppd w=1.00u l=25.17u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l512 sig_type=std_logic lab=vk3}
C {lab_pin.sym} 1200 2130 0 0 {name=l513 sig_type=std_logic lab=vk2}
T {ladder 6.58 kOhm: vk3 = 2.37 V} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2100 0 0 {name=C23 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l514 sig_type=std_logic lab=vk3}
C {lab_pin.sym} 1600 2130 0 0 {name=l515 sig_type=std_logic lab=VSS}
T {0.5 pF on vk3, equal to the other taps so every segment settles alike} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=R14 model=rppd w=1.00u l=39.84u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l516 sig_type=std_logic lab=vk4}
C {lab_pin.sym} 2000 2130 0 0 {name=l517 sig_type=std_logic lab=vk3}
T {ladder 10.37 kOhm to vk4; with R15, vk5 = 2.79 V. Higher, the top segments' gate to channel passes 3.3 V at ff (VDDA 3.465 V, vtune 0.05 V, 0.42 V of channel swing)} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2100 0 0 {name=C24 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l518 sig_type=std_logic lab=vk4}
C {lab_pin.sym} 2400 2130 0 0 {name=l519 sig_type=std_logic lab=VSS}
T {0.5 pF on vk4 against coupling from the 8 kOhm channel feeds} 2440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2100 0 0 {name=R15 model=rppd w=1.00u l=1.00u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=l520 sig_type=std_logic lab=vk5}
C {lab_pin.sym} 2800 2130 0 0 {name=l521 sig_type=std_logic lab=vk4}
T {one square, 0.26 kOhm: with vk4 and vk5 on one node the whole top lost its operating point at ff} 2840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C25 model=cap_cmim w=18.26u l=18.26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l522 sig_type=std_logic lab=vk5}
C {lab_pin.sym} 0 2430 0 0 {name=l523 sig_type=std_logic lab=VSS}
T {0.5 pF on vk5, the tap nearest the supply noise of the switch and the load of two segments} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=R16 model=rppd w=1.00u l=48.70u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l524 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 400 2430 0 0 {name=l525 sig_type=std_logic lab=vk5}
T {ladder top 12.66 kOhm: the 0.5 V between vk5 and VDDA} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C40 model=cap_cmim w=4.32u l=4.32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l600 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 2730 0 0 {name=l601 sig_type=std_logic lab=e0p}
T {band0 extension 28 fF: each unit's step grows by about 30 %, so the bank covers 3 % past both ends at ss and ff} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=C41 model=cap_cmim w=4.32u l=4.32u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l602 sig_type=std_logic lab=ln}
C {lab_pin.sym} 400 2730 0 0 {name=l603 sig_type=std_logic lab=e0n}
T {n-side 28 fF, equal to C40} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=M40 model=sg13_hv_nmos w=12u l=0.45u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l604 sig_type=std_logic lab=e0p}
C {lab_pin.sym} 780 2700 0 0 {name=l605 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 820 2730 0 0 {name=l606 sig_type=std_logic lab=e0n}
C {lab_pin.sym} 820 2700 0 0 {name=l607 sig_type=std_logic lab=VSS}
T {band0 extension switch, 12 um: the unit's 40 um per 100 fF} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2700 0 0 {name=R40 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l608 sig_type=std_logic lab=e0p}
C {lab_pin.sym} 1200 2730 0 0 {name=l609 sig_type=std_logic lab=vkb}
T {holds the switch ends at vkb like the units' bias} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2700 0 0 {name=R41 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 2670 0 0 {name=l610 sig_type=std_logic lab=e0n}
C {lab_pin.sym} 1600 2730 0 0 {name=l611 sig_type=std_logic lab=vkb}
T {bias of the n end, as R40} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2700 0 0 {name=C42 model=cap_cmim w=6.11u l=6.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l612 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2000 2730 0 0 {name=l613 sig_type=std_logic lab=e1p}
T {band1 extension 56 fF: each unit's step grows by about 30 %, so the bank covers 3 % past both ends at ss and ff} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2700 0 0 {name=C43 model=cap_cmim w=6.11u l=6.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l614 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2400 2730 0 0 {name=l615 sig_type=std_logic lab=e1n}
T {n-side 56 fF, equal to C42} 2440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2700 0 0 {name=M41 model=sg13_hv_nmos w=24u l=0.45u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 0 {name=l616 sig_type=std_logic lab=e1p}
C {lab_pin.sym} 2780 2700 0 0 {name=l617 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 2820 2730 0 0 {name=l618 sig_type=std_logic lab=e1n}
C {lab_pin.sym} 2820 2700 0 0 {name=l619 sig_type=std_logic lab=VSS}
T {band1 extension switch, 24 um: the unit's 40 um per 100 fF} 2840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 2700 0 0 {name=R42 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 3200 2670 0 0 {name=l620 sig_type=std_logic lab=e1p}
C {lab_pin.sym} 3200 2730 0 0 {name=l621 sig_type=std_logic lab=vkb}
T {holds the switch ends at vkb like the units' bias} 3240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 2700 0 0 {name=R43 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 3600 2670 0 0 {name=l622 sig_type=std_logic lab=e1n}
C {lab_pin.sym} 3600 2730 0 0 {name=l623 sig_type=std_logic lab=vkb}
T {bias of the n end, as R42} 3640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C44 model=cap_cmim w=8.64u l=8.64u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l624 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 3030 0 0 {name=l625 sig_type=std_logic lab=e2p}
T {band2 extension 112 fF: each unit's step grows by about 30 %, so the bank covers 3 % past both ends at ss and ff} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3000 0 0 {name=C45 model=cap_cmim w=8.64u l=8.64u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l626 sig_type=std_logic lab=ln}
C {lab_pin.sym} 400 3030 0 0 {name=l627 sig_type=std_logic lab=e2n}
T {n-side 112 fF, equal to C44} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3000 0 0 {name=M42 model=sg13_hv_nmos w=48u l=0.45u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l628 sig_type=std_logic lab=e2p}
C {lab_pin.sym} 780 3000 0 0 {name=l629 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 820 3030 0 0 {name=l630 sig_type=std_logic lab=e2n}
C {lab_pin.sym} 820 3000 0 0 {name=l631 sig_type=std_logic lab=VSS}
T {band2 extension switch, 48 um: the unit's 40 um per 100 fF} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 3000 0 0 {name=R44 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l632 sig_type=std_logic lab=e2p}
C {lab_pin.sym} 1200 3030 0 0 {name=l633 sig_type=std_logic lab=vkb}
T {holds the switch ends at vkb like the units' bias} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 3000 0 0 {name=R45 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l634 sig_type=std_logic lab=e2n}
C {lab_pin.sym} 1600 3030 0 0 {name=l635 sig_type=std_logic lab=vkb}
T {bias of the n end, as R44} 1640 3040 0 0 0.2 0.2 {}
