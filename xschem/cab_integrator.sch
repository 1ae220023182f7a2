v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Class-AB log-domain integrator} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p2 lab=INA}
C {iopin.sym} -300 120 0 0 {name=p3 lab=INB}
C {iopin.sym} -300 160 0 0 {name=p4 lab=I0}
C {iopin.sym} -300 200 0 0 {name=p5 lab=IB}
C {iopin.sym} -300 240 0 0 {name=p6 lab=IQU}
C {iopin.sym} -300 280 0 0 {name=p7 lab=IQL}
C {iopin.sym} -300 320 0 0 {name=p8 lab=CLAMPB}
C {iopin.sym} -300 360 0 0 {name=p9 lab=OU1}
C {iopin.sym} -300 400 0 0 {name=p10 lab=OU2}
C {iopin.sym} -300 440 0 0 {name=p11 lab=OL1}
C {iopin.sym} -300 480 0 0 {name=p12 lab=OL2}
C {iopin.sym} -300 520 0 0 {name=p13 lab=GU}
C {iopin.sym} -300 560 0 0 {name=p14 lab=GL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=PI0 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=p15 sig_type=std_logic lab=I0}
C {lab_pin.sym} 180 100 0 0 {name=p16 sig_type=std_logic lab=I0}
C {lab_pin.sym} 220 70 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {I0 line diode, 2/32 holds 4 VT at ff_hot} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=PIM l=32u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=p19 sig_type=std_logic lab=IM}
C {lab_pin.sym} 580 100 0 0 {name=p20 sig_type=std_logic lab=I0}
C {lab_pin.sym} 620 70 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=p22 sig_type=std_logic lab=VDD}
T {two units: the cell's half of I0, doubled} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=NIM l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p23 sig_type=std_logic lab=IM}
C {lab_pin.sym} 980 100 0 0 {name=p24 sig_type=std_logic lab=IM}
C {lab_pin.sym} 1020 130 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {sink master, L = 160 for a low floor} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=NIL l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=p27 sig_type=std_logic lab=QL}
C {lab_pin.sym} 1380 100 0 0 {name=p28 sig_type=std_logic lab=IM}
C {lab_pin.sym} 1420 130 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {I0 sink of the lower divider} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=NIU l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p31 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1780 100 0 0 {name=p32 sig_type=std_logic lab=IM}
C {lab_pin.sym} 1820 130 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {I0 sink of the upper divider} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=PGF1 l=32u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=p35 sig_type=std_logic lab=N1G}
C {lab_pin.sym} 2180 100 0 0 {name=p36 sig_type=std_logic lab=I0}
C {lab_pin.sym} 2220 70 0 1 {name=p37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=p38 sig_type=std_logic lab=VDD}
T {I0 into the stack follower} 2240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=PGF2 l=32u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=p39 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2580 100 0 0 {name=p40 sig_type=std_logic lab=I0}
C {lab_pin.sym} 2620 70 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 100 0 1 {name=p42 sig_type=std_logic lab=VDD}
T {three I0 into the SB follower, for phase margin at ff_hot} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=PB l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=p43 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2980 100 0 0 {name=p44 sig_type=std_logic lab=IB}
C {lab_pin.sym} 3020 70 0 1 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 100 0 1 {name=p46 sig_type=std_logic lab=VDD}
T {IB line diode} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=PBM l=32u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=p47 sig_type=std_logic lab=BM}
C {lab_pin.sym} 180 300 0 0 {name=p48 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 270 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {IB into the stack sink master} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=NBM l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p51 sig_type=std_logic lab=BM}
C {lab_pin.sym} 580 300 0 0 {name=p52 sig_type=std_logic lab=BM}
C {lab_pin.sym} 620 330 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {stack sink master at IB} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=NBS l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p55 sig_type=std_logic lab=D2}
C {lab_pin.sym} 980 300 0 0 {name=p56 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1020 330 0 1 {name=p57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=p58 sig_type=std_logic lab=VSS}
T {stack current IB} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=PBL l=32u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=p59 sig_type=std_logic lab=XG}
C {lab_pin.sym} 1380 300 0 0 {name=p60 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1420 270 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 1 {name=p62 sig_type=std_logic lab=VDD}
T {follower bias, four units stay well above the I0 that MDL draws} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=PBU l=32u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=p63 sig_type=std_logic lab=XUG}
C {lab_pin.sym} 1780 300 0 0 {name=p64 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 270 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 1 {name=p66 sig_type=std_logic lab=VDD}
T {as PBL, for the upper follower} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=PQDU l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=p67 sig_type=std_logic lab=IQU}
C {lab_pin.sym} 2180 300 0 0 {name=p68 sig_type=std_logic lab=IQU}
C {lab_pin.sym} 2220 270 0 1 {name=p69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=p70 sig_type=std_logic lab=VDD}
T {IQ line diode, each of two cells takes half} 2240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=PQU l=32u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=p71 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2580 300 0 0 {name=p72 sig_type=std_logic lab=IQU}
C {lab_pin.sym} 2620 270 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 300 0 1 {name=p74 sig_type=std_logic lab=VDD}
T {loss IQ/2 a half; 12% extra covers the divider lag at Q-min and keeps ss_cold Q-max below 10} 2640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=PQDL l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 1 {name=p75 sig_type=std_logic lab=IQL}
C {lab_pin.sym} 2980 300 0 0 {name=p76 sig_type=std_logic lab=IQL}
C {lab_pin.sym} 3020 270 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 300 0 1 {name=p78 sig_type=std_logic lab=VDD}
T {IQ line diode} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=PQL l=32u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=p79 sig_type=std_logic lab=GL}
C {lab_pin.sym} 180 500 0 0 {name=p80 sig_type=std_logic lab=IQL}
C {lab_pin.sym} 220 470 0 1 {name=p81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=p82 sig_type=std_logic lab=VDD}
T {as PQU} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MG1 l=0.5u w=60u ng=30 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=p83 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 580 500 0 0 {name=p84 sig_type=std_logic lab=N1G}
C {lab_pin.sym} 620 470 0 1 {name=p85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=p86 sig_type=std_logic lab=VDD}
T {twice MU: product (IB/2) squared} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MGF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=p88 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 1020 470 0 1 {name=p89 sig_type=std_logic lab=N1G}
C {lab_pin.sym} 1020 500 0 1 {name=p90 sig_type=std_logic lab=N1G}
T {follower makes MG1 a diode} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MG2 l=0.5u w=60u ng=30 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=p91 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 500 0 0 {name=p92 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1420 470 0 1 {name=p93 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 1420 500 0 1 {name=p94 sig_type=std_logic lab=N1D}
T {as MG1} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MG2F l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=p96 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1820 470 0 1 {name=p97 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1820 500 0 1 {name=p98 sig_type=std_logic lab=SB}
T {follower makes MG2 a diode} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 500 0 0 {name=CD2 model=cap_cmim w=44.72u l=44.72u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=p99 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2200 530 0 1 {name=p100 sig_type=std_logic lab=VSS}
T {3 pF dominant pole, since the leak replica lifts the stack current tenfold at ff_hot} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 500 0 0 {name=CN1 model=cap_cmim w=44.72u l=44.72u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 1 {name=p101 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 2600 530 0 1 {name=p102 sig_type=std_logic lab=VSS}
T {as CD2} 2640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MU l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 1 {name=p103 sig_type=std_logic lab=INA}
C {lab_pin.sym} 2980 500 0 0 {name=p104 sig_type=std_logic lab=XG}
C {lab_pin.sym} 3020 470 0 1 {name=p105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 500 0 1 {name=p106 sig_type=std_logic lab=VDD}
T {splitter upper device, IC below 0.1 at 2 uA} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=p108 sig_type=std_logic lab=INA}
C {lab_pin.sym} 220 670 0 1 {name=p109 sig_type=std_logic lab=XG}
C {lab_pin.sym} 220 700 0 1 {name=p110 sig_type=std_logic lab=XG}
T {follower makes MU a diode} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=ML l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=p111 sig_type=std_logic lab=YM}
C {lab_pin.sym} 580 700 0 0 {name=p112 sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 670 0 1 {name=p113 sig_type=std_logic lab=INA}
C {lab_pin.sym} 620 700 0 1 {name=p114 sig_type=std_logic lab=INA}
T {splitter lower device} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=NSK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=p115 sig_type=std_logic lab=INBC}
C {lab_pin.sym} 980 700 0 0 {name=p116 sig_type=std_logic lab=INBC}
C {lab_pin.sym} 1020 730 0 1 {name=p117 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1020 700 0 1 {name=p118 sig_type=std_logic lab=VSS}
T {INB mirror, cascode diode} 1040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=NSD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=p119 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1380 700 0 0 {name=p120 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1420 730 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=p122 sig_type=std_logic lab=VSS}
T {INB mirror diode} 1440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=NSCK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=p123 sig_type=std_logic lab=INA}
C {lab_pin.sym} 1780 700 0 0 {name=p124 sig_type=std_logic lab=INBC}
C {lab_pin.sym} 1820 730 0 1 {name=p125 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1820 700 0 1 {name=p126 sig_type=std_logic lab=VSS}
T {cascode holds Vds equal to the diode} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=NSC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=p127 sig_type=std_logic lab=SC}
C {lab_pin.sym} 2180 700 0 0 {name=p128 sig_type=std_logic lab=SM}
C {lab_pin.sym} 2220 730 0 1 {name=p129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 700 0 1 {name=p130 sig_type=std_logic lab=VSS}
T {takes INB out of INA} 2240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=NRK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=p131 sig_type=std_logic lab=YM}
C {lab_pin.sym} 2580 700 0 0 {name=p132 sig_type=std_logic lab=YM}
C {lab_pin.sym} 2620 730 0 1 {name=p133 sig_type=std_logic lab=RM}
C {lab_pin.sym} 2620 700 0 1 {name=p134 sig_type=std_logic lab=VSS}
T {lower splitter current, cascode diode} 2640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=NRD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=p135 sig_type=std_logic lab=RM}
C {lab_pin.sym} 2980 700 0 0 {name=p136 sig_type=std_logic lab=RM}
C {lab_pin.sym} 3020 730 0 1 {name=p137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 700 0 1 {name=p138 sig_type=std_logic lab=VSS}
T {mirror diode} 3040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=NRCK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=p139 sig_type=std_logic lab=XU}
C {lab_pin.sym} 180 900 0 0 {name=p140 sig_type=std_logic lab=YM}
C {lab_pin.sym} 220 930 0 1 {name=p141 sig_type=std_logic lab=RC}
C {lab_pin.sym} 220 900 0 1 {name=p142 sig_type=std_logic lab=VSS}
T {cascode holds Vds equal to the diode} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=NRC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p143 sig_type=std_logic lab=RC}
C {lab_pin.sym} 580 900 0 0 {name=p144 sig_type=std_logic lab=RM}
C {lab_pin.sym} 620 930 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=p146 sig_type=std_logic lab=VSS}
T {copies it to the upper divider} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MAU l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=p147 sig_type=std_logic lab=XU}
C {lab_pin.sym} 980 900 0 0 {name=p148 sig_type=std_logic lab=XUG}
C {lab_pin.sym} 1020 870 0 1 {name=p149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 900 0 1 {name=p150 sig_type=std_logic lab=VDD}
T {carries the lower splitter current, matched to the states} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MFU l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=p151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 900 0 0 {name=p152 sig_type=std_logic lab=XU}
C {lab_pin.sym} 1420 870 0 1 {name=p153 sig_type=std_logic lab=XUG}
C {lab_pin.sym} 1420 900 0 1 {name=p154 sig_type=std_logic lab=XUG}
T {follower makes MAU a diode} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MDU l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=p155 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1780 900 0 0 {name=p156 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1820 870 0 1 {name=p157 sig_type=std_logic lab=XUG}
C {lab_pin.sym} 1820 900 0 1 {name=p158 sig_type=std_logic lab=XUG}
T {I0 drop, matched to MBU} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MBU l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=p159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 900 0 0 {name=p160 sig_type=std_logic lab=QU}
C {lab_pin.sym} 2220 870 0 1 {name=p161 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2220 900 0 1 {name=p162 sig_type=std_logic lab=GU}
T {draws I0 I_l/x_u, small gate for little feedthrough} 2240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=MDL l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=p163 sig_type=std_logic lab=QL}
C {lab_pin.sym} 2580 900 0 0 {name=p164 sig_type=std_logic lab=QL}
C {lab_pin.sym} 2620 870 0 1 {name=p165 sig_type=std_logic lab=XG}
C {lab_pin.sym} 2620 900 0 1 {name=p166 sig_type=std_logic lab=XG}
T {I0 drop, matched to MBL} 2640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MBL l=1.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=p167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 900 0 0 {name=p168 sig_type=std_logic lab=QL}
C {lab_pin.sym} 3020 870 0 1 {name=p169 sig_type=std_logic lab=GL}
C {lab_pin.sym} 3020 900 0 1 {name=p170 sig_type=std_logic lab=GL}
T {draws I0 I_u/x_l} 3040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CU model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 1 {name=p171 sig_type=std_logic lab=GU}
C {lab_pin.sym} 200 1130 0 1 {name=p172 sig_type=std_logic lab=VDD}
T {10 pF upper state} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CL model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=p173 sig_type=std_logic lab=GL}
C {lab_pin.sym} 600 1130 0 1 {name=p174 sig_type=std_logic lab=VDD}
T {10 pF lower state} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MO1U l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=p175 sig_type=std_logic lab=OU1}
C {lab_pin.sym} 980 1100 0 0 {name=p176 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1020 1070 0 1 {name=p177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1100 0 1 {name=p178 sig_type=std_logic lab=VDD}
T {upper state copy} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MO2U l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 1 {name=p179 sig_type=std_logic lab=OU2}
C {lab_pin.sym} 1380 1100 0 0 {name=p180 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1420 1070 0 1 {name=p181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1100 0 1 {name=p182 sig_type=std_logic lab=VDD}
T {upper state copy} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MO1L l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=p183 sig_type=std_logic lab=OL1}
C {lab_pin.sym} 1780 1100 0 0 {name=p184 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1820 1070 0 1 {name=p185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1100 0 1 {name=p186 sig_type=std_logic lab=VDD}
T {lower state copy} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1100 0 0 {name=MO2L l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 1 {name=p187 sig_type=std_logic lab=OL2}
C {lab_pin.sym} 2180 1100 0 0 {name=p188 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2220 1070 0 1 {name=p189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1100 0 1 {name=p190 sig_type=std_logic lab=VDD}
T {lower state copy} 2240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=SW l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1130 0 1 {name=p191 sig_type=std_logic lab=GU}
C {lab_pin.sym} 2580 1100 0 0 {name=p192 sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 2620 1070 0 1 {name=p193 sig_type=std_logic lab=GL}
C {lab_pin.sym} 2620 1100 0 1 {name=p194 sig_type=std_logic lab=VDD}
T {equalises the halves while CLAMP is high} 2640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1100 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1070 0 1 {name=p195 sig_type=std_logic lab=INA}
C {lab_pin.sym} 3000 1130 0 1 {name=p196 sig_type=std_logic lab=VSS}
T {estimated wire load} 3040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1300 0 0 {name=CWB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=p197 sig_type=std_logic lab=INB}
C {lab_pin.sym} 200 1330 0 1 {name=p198 sig_type=std_logic lab=VSS}
T {estimated wire load} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MGL l=0.5u w=60u ng=30 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=p199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1300 0 0 {name=p200 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 1270 0 1 {name=p201 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 1300 0 1 {name=p202 sig_type=std_logic lab=D2}
T {leak replica, three units a stack unit: the stack carries IB above its own floor} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MCI l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1330 0 1 {name=p203 sig_type=std_logic lab=INBC}
C {lab_pin.sym} 980 1300 0 0 {name=p204 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1020 1270 0 1 {name=p205 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1020 1300 0 1 {name=p206 sig_type=std_logic lab=INB}
T {INB cascode: keeps the state copies' drains near their gates, so their gate current stays far below IQ/2} 1040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=PC1 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=p207 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1380 1300 0 0 {name=p208 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1420 1270 0 1 {name=p209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1300 0 1 {name=p210 sig_type=std_logic lab=VDD}
T {cascode bias, two IB diodes below VDD} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=PC2 l=32u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=p211 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1780 1300 0 0 {name=p212 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1820 1270 0 1 {name=p213 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1820 1300 0 1 {name=p214 sig_type=std_logic lab=VC1}
T {as PC1} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=NCS l=160u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=p215 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2180 1300 0 0 {name=p216 sig_type=std_logic lab=BM}
C {lab_pin.sym} 2220 1330 0 1 {name=p217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=p218 sig_type=std_logic lab=VSS}
T {IB sink of the cascode bias} 2240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1300 0 0 {name=CVB model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1270 0 1 {name=p219 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2600 1330 0 1 {name=p220 sig_type=std_logic lab=VSS}
T {100 fF holds the cascode gate} 2640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1300 0 0 {name=CWC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1270 0 1 {name=p221 sig_type=std_logic lab=INBC}
C {lab_pin.sym} 3000 1330 0 1 {name=p222 sig_type=std_logic lab=VSS}
T {estimated wire load} 3040 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=p223 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 200 1530 0 1 {name=p224 sig_type=std_logic lab=VSS}
T {estimated wire load} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=SXU l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=p225 sig_type=std_logic lab=GU}
C {lab_pin.sym} 580 1500 0 0 {name=p226 sig_type=std_logic lab=GL}
C {lab_pin.sym} 620 1470 0 1 {name=p227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=p228 sig_type=std_logic lab=VDD}
T {one finger of a state device: x_l/30 into the upper state, a loss x_u x_l/30 equal in both halves} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=SXL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=p229 sig_type=std_logic lab=GL}
C {lab_pin.sym} 980 1500 0 0 {name=p230 sig_type=std_logic lab=GU}
C {lab_pin.sym} 1020 1470 0 1 {name=p231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1500 0 1 {name=p232 sig_type=std_logic lab=VDD}
T {as SXU the other way round: the state common mode decays, the difference does not see it} 1040 1540 0 0 0.2 0.2 {}
