v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {iopin.sym} -400 30 0 0 {name=p2 lab=n}
C {ipin.sym} -400 60 0 0 {name=p3 lab=sw}
C {ipin.sym} -400 90 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a}
T {unit 100 fF: band steps of 45 to 55 MHz, 30 % overlap at ss} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=b}
T {n-side 100 fF, equal to C1 so the unit stays balanced} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M1 model=sg13_hv_nmos w=40u l=0.45u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=sw}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {switch: 40 um for low on-resistance against the unit capacitor} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R1 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vb}
T {keeps switch ends near 1.1 V: junctions reverse biased, no oxide stress} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R2 model=rhigh w=0.50u l=16.80u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 1600 30 0 0 {name=l12 sig_type=std_logic lab=vb}
T {bias of the n end, 16.8 um like R1} 1640 40 0 0 0.2 0.2 {}
