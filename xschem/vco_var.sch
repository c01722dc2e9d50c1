v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {iopin.sym} -400 30 0 0 {name=p2 lab=n}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vt}
C {ipin.sym} -400 90 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14.61u l=14.61u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {coupling 320 fF, about 4x the varactor's largest C, so the channel node keeps 0.8 of the tank swing} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=14.61u l=14.61u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=gn}
T {n-side 320 fF, equal to C1} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 800 0 0 0 {name=M1 model=sg13_hv_pmos w=25.5u l=0.4u ng=4 m=1 spiceprefix=X rfmode=1}
C {lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=gp}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=vt}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {PMOS varactor with its gate on vtune: the knee lands at vtune = vb - |Vth| and vtune adds no body effect. The well on VDDA keeps the gate out of accumulation, and 6.4 um fingers balance well and gate resistance} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_pmos.sym} 1200 0 0 0 {name=M2 model=sg13_hv_pmos w=25.5u l=0.4u ng=4 m=1 spiceprefix=X rfmode=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {n-side varactor, the same 25.5 um as M1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R1 model=rhigh w=0.50u l=2.60u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1600 30 0 0 {name=l14 sig_type=std_logic lab=vb}
T {channel bias 8 kOhm: tank loss small, settles in a few ns} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=R2 model=rhigh w=0.50u l=2.60u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=vb}
T {n-side channel feed, 8 kOhm like R1} 2040 40 0 0 0.2 0.2 {}
