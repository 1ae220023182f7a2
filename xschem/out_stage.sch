v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output stage} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p2 lab=INU}
C {iopin.sym} -300 120 0 0 {name=p3 lab=INL}
C {iopin.sym} -300 160 0 0 {name=p4 lab=GU}
C {iopin.sym} -300 200 0 0 {name=p5 lab=GL}
C {iopin.sym} -300 240 0 0 {name=p6 lab=IOUT}
C {iopin.sym} -300 280 0 0 {name=p7 lab=IENV}
C {ipin.sym} -300 320 0 0 {name=p8 lab=MUTE}
C {ipin.sym} -300 360 0 0 {name=p9 lab=MUTEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=NLD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p10 sig_type=std_logic lab=INL}
C {lab_pin.sym} 180 100 0 0 {name=p11 sig_type=std_logic lab=INL}
C {lab_pin.sym} 220 130 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {thick oxide: V_GS 0.27 to 0.82 V from 1 nA to 1.5 uA keeps the diode saturated like its copy (lv 4/2 copied 1.18 to 4.9 times at 6.5 nA)} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=NLC l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p14 sig_type=std_logic lab=DL}
C {lab_pin.sym} 580 100 0 0 {name=p15 sig_type=std_logic lab=INL}
C {lab_pin.sym} 620 130 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {pulls the lower state from IOUT, within 2.5% of NLD for IOUT at 0.3 to 0.9 V} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=SUO l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=p18 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 980 100 0 0 {name=p19 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} 1020 70 0 1 {name=p20 sig_type=std_logic lab=INU}
C {lab_pin.sym} 1020 100 0 1 {name=p21 sig_type=std_logic lab=INU}
T {open while muted} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=SUD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=p23 sig_type=std_logic lab=MUTEB}
C {lab_pin.sym} 1420 70 0 1 {name=p24 sig_type=std_logic lab=INU}
C {lab_pin.sym} 1420 100 0 1 {name=p25 sig_type=std_logic lab=INU}
T {dumps the upper copy while muted} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=SLO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p26 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1780 100 0 0 {name=p27 sig_type=std_logic lab=MUTEB}
C {lab_pin.sym} 1820 130 0 1 {name=p28 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1820 100 0 1 {name=p29 sig_type=std_logic lab=VSS}
T {open while muted} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=SLD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=p30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=p31 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} 2220 130 0 1 {name=p32 sig_type=std_logic lab=DL}
C {lab_pin.sym} 2220 100 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {feeds the lower copy while muted} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MEU l=0.5u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=p34 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 2580 100 0 0 {name=p35 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2620 70 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 100 0 1 {name=p37 sig_type=std_logic lab=VDD}
T {7.5 um of 60 um, x_u/8} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MEL l=0.5u w=7.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=p38 sig_type=std_logic lab=ED}
C {lab_pin.sym} 2980 100 0 0 {name=p39 sig_type=std_logic lab=GL}
C {lab_pin.sym} 3020 70 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 100 0 1 {name=p41 sig_type=std_logic lab=VDD}
T {7.5 um of 60 um, x_l/8} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=NED l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p42 sig_type=std_logic lab=ED}
C {lab_pin.sym} 180 300 0 0 {name=p43 sig_type=std_logic lab=ED}
C {lab_pin.sym} 220 330 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {diode for the lower envelope copy} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=NEC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p46 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 580 300 0 0 {name=p47 sig_type=std_logic lab=ED}
C {lab_pin.sym} 620 330 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p49 sig_type=std_logic lab=VSS}
T {pulls the lower copy from IENV} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CWO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=p50 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1000 330 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {estimated wire load} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CWE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=p52 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 1400 330 0 1 {name=p53 sig_type=std_logic lab=VSS}
T {estimated wire load} 1440 340 0 0 0.2 0.2 {}
