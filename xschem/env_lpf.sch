v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=ISUM}
C {ipin.sym} -400 20 0 0 {name=p4 lab=ILPF}
C {ipin.sym} -400 60 0 0 {name=p5 lab=CLAMPB_A}
C {opin.sym} -400 100 0 0 {name=p6 lab=ENV}
C {opin.sym} -400 140 0 0 {name=p7 lab=ENV_OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSUM_IN l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l8 sig_type=std_logic lab=sum_gate}
C {lab_pin.sym} 20 670 2 0 {name=l9 sig_type=std_logic lab=sum_gate}
C {lab_pin.sym} 20 730 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {rectifier sum diode} 70 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSUM_INC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 570 2 0 {name=l13 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 630 2 0 {name=l14 sig_type=std_logic lab=sum_gate}
C {lab_pin.sym} 20 600 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {cascode diode on top} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MSUM_OUT l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l16 sig_type=std_logic lab=sum_gate}
C {lab_pin.sym} 420 670 2 0 {name=l17 sig_type=std_logic lab=sum_out_mid}
C {lab_pin.sym} 420 730 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 700 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {unit copy into the log input} 470 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MSUM_OUTC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l20 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 420 570 2 0 {name=l21 sig_type=std_logic lab=log_in}
C {lab_pin.sym} 420 630 2 0 {name=l22 sig_type=std_logic lab=sum_out_mid}
C {lab_pin.sym} 420 600 2 0 {name=l23 sig_type=std_logic lab=VSS}
T {cascode holds VDS at the diode's} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLOG_IN l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=log_in}
C {lab_pin.sym} 20 30 2 0 {name=l25 sig_type=std_logic lab=log_in}
C {lab_pin.sym} 20 -30 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l27 sig_type=std_logic lab=VDD}
T {long against DIBL, IC below 0.1 at 50 nA} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MLOG_CHARGE l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=log_in}
C {lab_pin.sym} 20 230 2 0 {name=l29 sig_type=std_logic lab=charge_drain}
C {lab_pin.sym} 20 170 2 0 {name=l30 sig_type=std_logic lab=env_cap}
C {lab_pin.sym} 20 200 2 0 {name=l31 sig_type=std_logic lab=env_cap}
T {half of MLOG_IN: 0.16 V on MPUSH at the floor} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MLOG_REF l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=log_ref}
C {lab_pin.sym} 420 230 2 0 {name=l33 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 420 170 2 0 {name=l34 sig_type=std_logic lab=env_cap}
C {lab_pin.sym} 420 200 2 0 {name=l35 sig_type=std_logic lab=env_cap}
T {same as MLOG_CHARGE} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCHARGE_CASC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 20 430 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l38 sig_type=std_logic lab=charge_drain}
C {lab_pin.sym} 20 400 2 0 {name=l39 sig_type=std_logic lab=VDD}
T {same as MREF_CASC: equal VSD on both} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MREF_CASC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l40 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 2420 230 2 0 {name=l41 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 2420 170 2 0 {name=l42 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2420 200 2 0 {name=l43 sig_type=std_logic lab=VDD}
T {cascode, VGD = 0 on ref_drain} 2470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MREF_FOLLOW l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 820 230 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 170 2 0 {name=l46 sig_type=std_logic lab=log_ref}
C {lab_pin.sym} 820 200 2 0 {name=l47 sig_type=std_logic lab=log_ref}
T {narrow: gate leakage onto ref_drain} 870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MFOLLOW_PUSH l=20u w=0.15u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l48 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 430 2 0 {name=l49 sig_type=std_logic lab=log_ref}
C {lab_pin.sym} 1620 370 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 2 0 {name=l51 sig_type=std_logic lab=VDD}
T {20 units: log_ref pole above the loop} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 130 0 0 {name=l53 sig_type=std_logic lab=ref_drain}
T {1 pF sets the dominant pole} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MLOG_OUT l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l54 sig_type=std_logic lab=log_ref}
C {lab_pin.sym} 420 30 2 0 {name=l55 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 420 -30 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 2 0 {name=l57 sig_type=std_logic lab=VDD}
T {envelope to the Q control} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MLOG_COPY l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l58 sig_type=std_logic lab=log_ref}
C {lab_pin.sym} 820 30 2 0 {name=l59 sig_type=std_logic lab=ENV_OUT}
C {lab_pin.sym} 820 -30 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l61 sig_type=std_logic lab=VDD}
T {envelope copy for neighbours} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MBIAS_IN l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l62 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 20 1070 2 0 {name=l63 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 20 1130 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {ILPF diode} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MBIAS_INC l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=ILPF}
C {lab_pin.sym} 20 970 2 0 {name=l67 sig_type=std_logic lab=ILPF}
C {lab_pin.sym} 20 1030 2 0 {name=l68 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 20 1000 2 0 {name=l69 sig_type=std_logic lab=VSS}
T {cascode diode on top} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MBIAS_OUT l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l70 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 420 1070 2 0 {name=l71 sig_type=std_logic lab=bias_out_mid}
C {lab_pin.sym} 420 1130 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1100 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {unit copy of ILPF} 470 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MBIAS_OUTC l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l74 sig_type=std_logic lab=ILPF}
C {lab_pin.sym} 420 970 2 0 {name=l75 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 420 1030 2 0 {name=l76 sig_type=std_logic lab=bias_out_mid}
C {lab_pin.sym} 420 1000 2 0 {name=l77 sig_type=std_logic lab=VSS}
T {cascode holds VDS at the diode's} 470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MBIAS_P l=20u w=0.15u ng=1 m=280 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l78 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 820 830 2 0 {name=l79 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 820 770 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 2 0 {name=l81 sig_type=std_logic lab=VDD}
T {280 units: 18 pA per unit} 870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MBIAS_PN l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1220 830 2 0 {name=l83 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 770 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 2 0 {name=l85 sig_type=std_logic lab=VDD}
T {one unit} 1270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MBIAS_N l=500u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l86 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 1070 2 0 {name=l87 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 1130 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1100 2 0 {name=l89 sig_type=std_logic lab=VSS}
T {smallest W/L: still 5x at ff_hot} 1270 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MREF_SINK l=500u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l90 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 420 370 2 0 {name=l91 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 420 430 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 2 0 {name=l93 sig_type=std_logic lab=VSS}
T {I_ref, sets the corner} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MPUSH_N l=500u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=l94 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1620 1070 2 0 {name=l95 sig_type=std_logic lab=push_p}
C {lab_pin.sym} 1620 1130 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1100 2 0 {name=l97 sig_type=std_logic lab=VSS}
T {2 I_ref with the same error} 1670 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPUSH_P l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l98 sig_type=std_logic lab=push_p}
C {lab_pin.sym} 1620 830 2 0 {name=l99 sig_type=std_logic lab=push_p}
C {lab_pin.sym} 1620 770 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 800 2 0 {name=l101 sig_type=std_logic lab=VDD}
T {push master} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPUSH l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l102 sig_type=std_logic lab=push_p}
C {lab_pin.sym} 820 430 2 0 {name=l103 sig_type=std_logic lab=env_cap}
C {lab_pin.sym} 820 370 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 2 0 {name=l105 sig_type=std_logic lab=VDD}
T {2 I_ref into the capacitor} 870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MCLAMP_TOP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l106 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1220 230 2 0 {name=l107 sig_type=std_logic lab=clamp_mid1}
C {lab_pin.sym} 1220 170 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 2 0 {name=l109 sig_type=std_logic lab=VDD}
T {three long devices in series} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MCLAMP_MID l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l110 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1220 330 2 0 {name=l111 sig_type=std_logic lab=clamp_mid2}
C {lab_pin.sym} 1220 270 2 0 {name=l112 sig_type=std_logic lab=clamp_mid1}
C {lab_pin.sym} 1220 300 2 0 {name=l113 sig_type=std_logic lab=VDD}
T {stack keeps ff_hot leakage low} 1270 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MCLAMP_BOT l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l114 sig_type=std_logic lab=CLAMPB_A}
C {lab_pin.sym} 1220 430 2 0 {name=l115 sig_type=std_logic lab=env_cap}
C {lab_pin.sym} 1220 370 2 0 {name=l116 sig_type=std_logic lab=clamp_mid2}
C {lab_pin.sym} 1220 400 2 0 {name=l117 sig_type=std_logic lab=VDD}
T {pulls env_cap to VDD} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CENV model=cap_cmim w=40.8u l=40.8u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 330 0 0 {name=l119 sig_type=std_logic lab=env_cap}
T {40 pF, leakage budget 0.3 pA at tt} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=CWIRE_ENV_OUT model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l120 sig_type=std_logic lab=ENV_OUT}
C {lab_pin.sym} 2000 730 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {wire load estimate} 2040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 700 0 0 {name=CWIRE_ENV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l122 sig_type=std_logic lab=ENV}
C {lab_pin.sym} 2200 730 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {wire load estimate} 2240 690 0 0 0.2 0.2 {}
T {Envelope lowpass} 0 -200 0 0 0.6 0.6 {}
