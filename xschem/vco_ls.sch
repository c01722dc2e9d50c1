v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 30 0 0 {name=p2 lab=out}
C {opin.sym} -400 60 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {input PMOS 1 um, twice M2 for a mid-rail trip} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input NMOS 0.5 um, it only drives the gate of M4} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 model=sg13_hv_nmos w=4u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down: must beat M5 at 1.14 V gate drive, ss 125 C} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 model=sg13_hv_nmos w=4u l=0.45u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down: must beat M6 at 1.14 V gate drive, ss 125 C} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {0.5/1 um, weak so that M3 flips the latch at ss} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {0.5/1 um, the twin of M5 for equal switching both ways} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M7 model=sg13_hv_pmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {output inverter, drives bank switch gates} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M8 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2820 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {output NMOS 1 um, half of M7: the switch gate is only a few fF of load} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M9 model=sg13_hv_pmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {complement PMOS 2 um, the same as M7 so both outputs switch together} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M10 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {complement NMOS 1 um, the same as M8} 440 340 0 0 0.2 0.2 {}
