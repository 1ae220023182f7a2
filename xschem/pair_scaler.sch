v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Zero current pairs} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p2 lab=IZ}
C {iopin.sym} -300 120 0 0 {name=p3 lab=SU}
C {iopin.sym} -300 160 0 0 {name=p4 lab=SL}
C {iopin.sym} -300 200 0 0 {name=p5 lab=AU}
C {iopin.sym} -300 240 0 0 {name=p6 lab=AL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=NZK l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p7 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 180 100 0 0 {name=p8 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 220 130 0 1 {name=p9 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 220 100 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {cascode diode} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=NZD l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p11 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 580 100 0 0 {name=p12 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 620 130 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {W/L 1/160 for 0.23 nA at ff_hot} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=NZUK l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p15 sig_type=std_logic lab=SU}
C {lab_pin.sym} 980 100 0 0 {name=p16 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1020 130 0 1 {name=p17 sig_type=std_logic lab=ZU}
C {lab_pin.sym} 1020 100 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {cascode holds Vds equal to the diode} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=NZU l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=p19 sig_type=std_logic lab=ZU}
C {lab_pin.sym} 1380 100 0 0 {name=p20 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 1420 130 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {takes IZ from the first loss} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=NZLK l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p23 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1780 100 0 0 {name=p24 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1820 130 0 1 {name=p25 sig_type=std_logic lab=ZL}
C {lab_pin.sym} 1820 100 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {cascode holds Vds equal to the diode} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=NZL l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=p27 sig_type=std_logic lab=ZL}
C {lab_pin.sym} 2180 100 0 0 {name=p28 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 2220 130 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {takes IZ from the first loss} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=NZPK l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=p31 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 2580 100 0 0 {name=p32 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 2620 130 0 1 {name=p33 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2620 100 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {cascode holds Vds equal to the diode} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=NZP l=80u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=p35 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2980 100 0 0 {name=p36 sig_type=std_logic lab=ZM}
C {lab_pin.sym} 3020 130 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {IZ into the pMOS diode} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=PZD l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=p39 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 180 300 0 0 {name=p40 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 220 270 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 1 {name=p42 sig_type=std_logic lab=VDD}
T {long diode saturated at 0.23 nA} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=PZU l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=p43 sig_type=std_logic lab=AU}
C {lab_pin.sym} 580 300 0 0 {name=p44 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 620 270 0 1 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=p46 sig_type=std_logic lab=VDD}
T {adds IZ to the second loss} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=PZL l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=p47 sig_type=std_logic lab=AL}
C {lab_pin.sym} 980 300 0 0 {name=p48 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 1020 270 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 300 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {adds IZ to the second loss} 1040 340 0 0 0.2 0.2 {}
