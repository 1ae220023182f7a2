v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} 150 -500 0 0 {name=p2 lab=VSS}
C {ipin.sym} 300 -500 0 0 {name=p3 lab=EN_A}
C {ipin.sym} 450 -500 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} 600 -500 0 0 {name=p5 lab=NCAS}
C {opin.sym} 750 -500 0 0 {name=p6 lab=I0_1}
C {opin.sym} 900 -500 0 0 {name=p7 lab=I0_2}
C {opin.sym} 1050 -500 0 0 {name=p8 lab=I0_3}
C {opin.sym} 1200 -500 0 0 {name=p9 lab=I0_4}
C {opin.sym} 1350 -500 0 0 {name=p10 lab=IZ}
C {opin.sym} 1500 -500 0 0 {name=p11 lab=IB_0}
C {opin.sym} 1650 -500 0 0 {name=p12 lab=IB_1}
C {opin.sym} 1800 -500 0 0 {name=p13 lab=IB_2}
C {opin.sym} 1950 -500 0 0 {name=p14 lab=IB_3}
C {opin.sym} 2100 -500 0 0 {name=p15 lab=IB_4}
C {opin.sym} 2250 -500 0 0 {name=p16 lab=IBE}
C {opin.sym} 2400 -500 0 0 {name=p17 lab=ILPF}
C {opin.sym} 2550 -500 0 0 {name=p18 lab=I0C}
C {opin.sym} 2700 -500 0 0 {name=p19 lab=ITH}
C {opin.sym} 2850 -500 0 0 {name=p20 lab=ITAIL}
C {opin.sym} 3000 -500 0 0 {name=p21 lab=IOFS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=28u w=10.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=I0_1}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 20 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {304 um2 for 0.5% sigma of I0, 70 us gate time constant} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 120 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l26 sig_type=std_logic lab=I0_1}
C {lab_pin.sym} 100 150 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=28u w=10.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l28 sig_type=std_logic lab=I0_2}
C {lab_pin.sym} 280 0 0 0 {name=l29 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 320 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {304 um2 for 0.5% sigma of I0, 70 us gate time constant} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 120 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l32 sig_type=std_logic lab=I0_2}
C {lab_pin.sym} 400 150 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=28u w=4.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l34 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 580 0 0 0 {name=l35 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 620 -30 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {7/16 of I0, same L, near-equal finger} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 120 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 90 0 0 {name=l38 sig_type=std_logic lab=ITAIL}
C {lab_pin.sym} 700 150 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=28u w=6.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l40 sig_type=std_logic lab=IOFS}
C {lab_pin.sym} 880 0 0 0 {name=l41 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 920 -30 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {9/16 of I0, same L, near-equal finger} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 120 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=l44 sig_type=std_logic lab=IOFS}
C {lab_pin.sym} 1000 150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=28u w=10.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l46 sig_type=std_logic lab=I0_3}
C {lab_pin.sym} 1180 0 0 0 {name=l47 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1220 -30 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {304 um2 for 0.5% sigma of I0, 70 us gate time constant} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 120 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 90 0 0 {name=l50 sig_type=std_logic lab=I0_3}
C {lab_pin.sym} 1300 150 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=28u w=10.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l52 sig_type=std_logic lab=I0_4}
C {lab_pin.sym} 1480 0 0 0 {name=l53 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1520 -30 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {304 um2 for 0.5% sigma of I0, 70 us gate time constant} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 120 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=l56 sig_type=std_logic lab=I0_4}
C {lab_pin.sym} 1600 150 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=28u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l58 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1780 0 0 0 {name=l59 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1820 -30 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {I0/10, width trimmed for narrow-channel gain} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 120 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1900 90 0 0 {name=l62 sig_type=std_logic lab=IZ}
C {lab_pin.sym} 1900 150 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l64 sig_type=std_logic lab=IB_0}
C {lab_pin.sym} 2080 0 0 0 {name=l65 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 2120 -30 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 120 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 90 0 0 {name=l68 sig_type=std_logic lab=IB_0}
C {lab_pin.sym} 2200 150 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l70 sig_type=std_logic lab=IB_1}
C {lab_pin.sym} -20 400 0 0 {name=l71 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 20 370 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 520 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 100 490 0 0 {name=l74 sig_type=std_logic lab=IB_1}
C {lab_pin.sym} 100 550 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M10 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l76 sig_type=std_logic lab=IB_2}
C {lab_pin.sym} 280 400 0 0 {name=l77 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 320 370 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 520 0 0 {name=C10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l80 sig_type=std_logic lab=IB_2}
C {lab_pin.sym} 400 550 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M11 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l82 sig_type=std_logic lab=IB_3}
C {lab_pin.sym} 580 400 0 0 {name=l83 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 620 370 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 520 0 0 {name=C11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l86 sig_type=std_logic lab=IB_3}
C {lab_pin.sym} 700 550 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M12 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l88 sig_type=std_logic lab=IB_4}
C {lab_pin.sym} 880 400 0 0 {name=l89 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 920 370 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 520 0 0 {name=C12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l92 sig_type=std_logic lab=IB_4}
C {lab_pin.sym} 1000 550 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M13 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l94 sig_type=std_logic lab=IBE}
C {lab_pin.sym} 1180 400 0 0 {name=l95 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1220 370 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 520 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l98 sig_type=std_logic lab=IBE}
C {lab_pin.sym} 1300 550 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M14 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l100 sig_type=std_logic lab=ILPF}
C {lab_pin.sym} 1480 400 0 0 {name=l101 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1520 370 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 520 0 0 {name=C14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l104 sig_type=std_logic lab=ILPF}
C {lab_pin.sym} 1600 550 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M15 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l106 sig_type=std_logic lab=I0C}
C {lab_pin.sym} 1780 400 0 0 {name=l107 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 1820 370 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 1840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 520 0 0 {name=C15 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l110 sig_type=std_logic lab=I0C}
C {lab_pin.sym} 1900 550 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M16 l=28u w=25.76u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l112 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 2080 400 0 0 {name=l113 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} 2120 370 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 0 {name=l115 sig_type=std_logic lab=VDD}
T {5 nA, same density as I0, 70 us gate time constant} 2140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 520 0 0 {name=C16 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 490 0 0 {name=l116 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 2200 550 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 0 0 0 {name=M17 l=28u w=211.3u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 30 0 0 {name=l118 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} -720 0 0 0 {name=l119 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} -680 -30 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 0 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {bank master, same L and finger as the slaves} -660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 300 0 0 {name=M18 l=32u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 0 {name=l122 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} -720 300 0 0 {name=l123 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -680 330 0 0 {name=l124 sig_type=std_logic lab=NSINK}
C {lab_pin.sym} -680 300 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {copy of M5 in ptat_ref} -660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=M19 l=160u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l126 sig_type=std_logic lab=NSINK}
C {lab_pin.sym} -720 600 0 0 {name=l127 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -680 630 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 600 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {copy of M4, 2560 um2 for 0.33% sigma} -660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l130 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} -420 0 0 0 {name=l131 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} -380 -30 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 0 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {holds PBANK off in power-down} -360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 300 0 0 {name=C17 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -400 270 0 0 {name=l134 sig_type=std_logic lab=PBANK}
C {lab_pin.sym} -400 330 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {PBANK bus along the bank} -380 250 0 0 0.2 0.2 {}
T {Each line runs about 500 um to its consumer, hence 50 fF} 0 700 0 0 0.2 0.2 {}
