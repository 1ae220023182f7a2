v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 150 -600 0 0 {name=p2 lab=VDDD}
C {iopin.sym} 300 -600 0 0 {name=p3 lab=VSS}
C {ipin.sym} 450 -600 0 0 {name=p4 lab=EN}
C {ipin.sym} 600 -600 0 0 {name=p5 lab=CLAMP}
C {ipin.sym} 750 -600 0 0 {name=p6 lab=MUTE}
C {ipin.sym} 900 -600 0 0 {name=p7 lab=OK_A}
C {iopin.sym} 1050 -600 0 0 {name=p8 lab=VDDI}
C {opin.sym} 1200 -600 0 0 {name=p9 lab=EN_A}
C {opin.sym} 1350 -600 0 0 {name=p10 lab=ENB_A}
C {opin.sym} 1500 -600 0 0 {name=p11 lab=CLAMP_A}
C {opin.sym} 1650 -600 0 0 {name=p12 lab=CLAMPB_A}
C {opin.sym} 1800 -600 0 0 {name=p13 lab=MUTE_A}
C {opin.sym} 1950 -600 0 0 {name=p14 lab=MUTEB_A}
C {opin.sym} 2100 -600 0 0 {name=p15 lab=VDDA_OK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=VDDI}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 20 -30 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=VDDA}
T {5 mV at 3 uA ss_cold, 1 nA off at ff_hot} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l20 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -30 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l23 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l24 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 380 150 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 180 0 0 {name=l26 sig_type=std_logic lab=ENB_A_S}
C {lab_pin.sym} 420 150 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l28 sig_type=std_logic lab=ENB_A_S}
C {lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 330 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l32 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 680 0 0 0 {name=l33 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 720 -30 0 0 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 0 0 0 {name=l35 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l36 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 680 150 0 0 {name=l37 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 720 180 0 0 {name=l38 sig_type=std_logic lab=EN_A_S}
C {lab_pin.sym} 720 150 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l40 sig_type=std_logic lab=EN_A_S}
C {lab_pin.sym} 680 300 0 0 {name=l41 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 720 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l44 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 980 0 0 0 {name=l45 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1020 -30 0 0 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l47 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l48 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 980 150 0 0 {name=l49 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1020 180 0 0 {name=l50 sig_type=std_logic lab=CLAMPB_A_S}
C {lab_pin.sym} 1020 150 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l52 sig_type=std_logic lab=CLAMPB_A_S}
C {lab_pin.sym} 980 300 0 0 {name=l53 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1020 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l56 sig_type=std_logic lab=CLAMP_A}
C {lab_pin.sym} 1280 0 0 0 {name=l57 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1320 -30 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 0 0 0 {name=l59 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l60 sig_type=std_logic lab=CLAMP_A}
C {lab_pin.sym} 1280 150 0 0 {name=l61 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1320 180 0 0 {name=l62 sig_type=std_logic lab=CLAMP_A_S}
C {lab_pin.sym} 1320 150 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 1340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l64 sig_type=std_logic lab=CLAMP_A_S}
C {lab_pin.sym} 1280 300 0 0 {name=l65 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1320 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l68 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1580 0 0 0 {name=l69 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} 1620 -30 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 0 0 0 {name=l71 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l72 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1580 150 0 0 {name=l73 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} 1620 180 0 0 {name=l74 sig_type=std_logic lab=MUTEB_A_S}
C {lab_pin.sym} 1620 150 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 1640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l76 sig_type=std_logic lab=MUTEB_A_S}
C {lab_pin.sym} 1580 300 0 0 {name=l77 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} 1620 330 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M17 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l80 sig_type=std_logic lab=MUTE_A}
C {lab_pin.sym} 1880 0 0 0 {name=l81 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1920 -30 0 0 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1920 0 0 0 {name=l83 sig_type=std_logic lab=VDDA}
T {L=1u, 60 pA off at ff_hot} 1940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l84 sig_type=std_logic lab=MUTE_A}
C {lab_pin.sym} 1880 150 0 0 {name=l85 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1920 180 0 0 {name=l86 sig_type=std_logic lab=MUTE_A_S}
C {lab_pin.sym} 1920 150 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 1940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l88 sig_type=std_logic lab=MUTE_A_S}
C {lab_pin.sym} 1880 300 0 0 {name=l89 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1920 330 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 300 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l92 sig_type=std_logic lab=OKB_D}
C {lab_pin.sym} 2280 0 0 0 {name=l93 sig_type=std_logic lab=OK_A}
C {lab_pin.sym} 2320 -30 0 0 {name=l94 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2320 0 0 0 {name=l95 sig_type=std_logic lab=VDDD}
T {L=1u, 60 pA off at ff_hot} 2340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l96 sig_type=std_logic lab=OKB_D}
C {lab_pin.sym} 2280 150 0 0 {name=l97 sig_type=std_logic lab=OK_A}
C {lab_pin.sym} 2320 180 0 0 {name=l98 sig_type=std_logic lab=OKB_D_S}
C {lab_pin.sym} 2320 150 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 2340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l100 sig_type=std_logic lab=OKB_D_S}
C {lab_pin.sym} 2280 300 0 0 {name=l101 sig_type=std_logic lab=OK_A}
C {lab_pin.sym} 2320 330 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 300 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M23 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l104 sig_type=std_logic lab=VDDA_OK}
C {lab_pin.sym} 2580 0 0 0 {name=l105 sig_type=std_logic lab=OKB_D}
C {lab_pin.sym} 2620 -30 0 0 {name=l106 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2620 0 0 0 {name=l107 sig_type=std_logic lab=VDDD}
T {L=1u, 60 pA off at ff_hot} 2640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 120 0 0 {name=l108 sig_type=std_logic lab=VDDA_OK}
C {lab_pin.sym} 2580 150 0 0 {name=l109 sig_type=std_logic lab=OKB_D}
C {lab_pin.sym} 2620 180 0 0 {name=l110 sig_type=std_logic lab=VDDA_OK_S}
C {lab_pin.sym} 2620 150 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {stacked minimum L, 80 pA off at ff_hot} 2640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l112 sig_type=std_logic lab=VDDA_OK_S}
C {lab_pin.sym} 2580 300 0 0 {name=l113 sig_type=std_logic lab=OKB_D}
C {lab_pin.sym} 2620 330 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 300 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l116 sig_type=std_logic lab=EN_A}
C {lab_pin.sym} 0 730 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l118 sig_type=std_logic lab=ENB_A}
C {lab_pin.sym} 300 730 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l120 sig_type=std_logic lab=CLAMP_A}
C {lab_pin.sym} 600 730 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l122 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 900 730 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l124 sig_type=std_logic lab=MUTE_A}
C {lab_pin.sym} 1200 730 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l126 sig_type=std_logic lab=MUTEB_A}
C {lab_pin.sym} 1500 730 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 700 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l128 sig_type=std_logic lab=VDDA_OK}
C {lab_pin.sym} 1800 730 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {Control lines fan out across the channel, about 30 fF each} 0 800 0 0 0.2 0.2 {}
