v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
dac_switch.sch  --  current-steering switches and their drivers
==========================================================} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -390 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -400 -330 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=CODE3}
C {ipin.sym} -400 -270 0 0 {name=p7 lab=CODE4}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=CODE5}
C {ipin.sym} -400 -210 0 0 {name=p9 lab=CODE6}
C {ipin.sym} -400 -180 0 0 {name=p10 lab=BIT0}
C {ipin.sym} -400 -150 0 0 {name=p11 lab=BIT1}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=BIT2}
C {ipin.sym} -400 -90 0 0 {name=p13 lab=BIT3}
C {ipin.sym} -400 -60 0 0 {name=p14 lab=BIT4}
C {ipin.sym} -400 -30 0 0 {name=p15 lab=BIT5}
C {ipin.sym} -400 0 0 0 {name=p16 lab=BIT6}
C {opin.sym} -400 40 0 0 {name=p17 lab=SUM}
C {opin.sym} -400 70 0 0 {name=p18 lab=DUMP}
T {bit 0} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPA0 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l20 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 20 -420 0 1 {name=l21 sig_type=std_logic lab=CODEN0}
C {lab_pin.sym} 20 -450 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MNA0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l23 sig_type=std_logic lab=CODEN0}
C {lab_pin.sym} -20 -350 0 0 {name=l24 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 20 -320 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {driver} 90 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB0 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l28 sig_type=std_logic lab=CODEN0}
C {lab_pin.sym} 20 -170 0 1 {name=l29 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 20 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {driver} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNB0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l31 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} -20 -100 0 0 {name=l32 sig_type=std_logic lab=CODEN0}
C {lab_pin.sym} 20 -70 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {driver} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MSS0 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l35 sig_type=std_logic lab=BIT0}
C {lab_pin.sym} 280 -200 0 0 {name=l36 sig_type=std_logic lab=CODEN0}
C {lab_pin.sym} 320 -170 0 1 {name=l37 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 320 -200 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 390 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MSD0 l=1.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l39 sig_type=std_logic lab=BIT0}
C {lab_pin.sym} 280 -50 0 0 {name=l40 sig_type=std_logic lab=CODEB0}
C {lab_pin.sym} 320 -20 0 1 {name=l41 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 320 -50 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 390 -60 0 0 0.2 0.2 {}
T {bit 1} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MPA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -450 0 0 {name=l44 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 620 -420 0 1 {name=l45 sig_type=std_logic lab=CODEN1}
C {lab_pin.sym} 620 -450 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MNA1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l47 sig_type=std_logic lab=CODEN1}
C {lab_pin.sym} 580 -350 0 0 {name=l48 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 620 -320 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -350 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {driver} 690 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l52 sig_type=std_logic lab=CODEN1}
C {lab_pin.sym} 620 -170 0 1 {name=l53 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 620 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {driver} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNB1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l55 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 580 -100 0 0 {name=l56 sig_type=std_logic lab=CODEN1}
C {lab_pin.sym} 620 -70 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {driver} 690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MSS1 l=1.2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l59 sig_type=std_logic lab=BIT1}
C {lab_pin.sym} 880 -200 0 0 {name=l60 sig_type=std_logic lab=CODEN1}
C {lab_pin.sym} 920 -170 0 1 {name=l61 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 -200 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 990 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=MSD1 l=1.2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l63 sig_type=std_logic lab=BIT1}
C {lab_pin.sym} 880 -50 0 0 {name=l64 sig_type=std_logic lab=CODEB1}
C {lab_pin.sym} 920 -20 0 1 {name=l65 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 920 -50 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 990 -60 0 0 0.2 0.2 {}
T {bit 2} 1200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=MPA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -450 0 0 {name=l68 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1220 -420 0 1 {name=l69 sig_type=std_logic lab=CODEN2}
C {lab_pin.sym} 1220 -450 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 1290 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MNA2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=l71 sig_type=std_logic lab=CODEN2}
C {lab_pin.sym} 1180 -350 0 0 {name=l72 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1220 -320 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -350 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {driver} 1290 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l76 sig_type=std_logic lab=CODEN2}
C {lab_pin.sym} 1220 -170 0 1 {name=l77 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 1220 -200 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {driver} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNB2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l79 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 1180 -100 0 0 {name=l80 sig_type=std_logic lab=CODEN2}
C {lab_pin.sym} 1220 -70 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {driver} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MSS2 l=1.2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l83 sig_type=std_logic lab=BIT2}
C {lab_pin.sym} 1480 -200 0 0 {name=l84 sig_type=std_logic lab=CODEN2}
C {lab_pin.sym} 1520 -170 0 1 {name=l85 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1520 -200 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 1590 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -50 0 0 {name=MSD2 l=1.2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l87 sig_type=std_logic lab=BIT2}
C {lab_pin.sym} 1480 -50 0 0 {name=l88 sig_type=std_logic lab=CODEB2}
C {lab_pin.sym} 1520 -20 0 1 {name=l89 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1520 -50 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 1590 -60 0 0 0.2 0.2 {}
T {bit 3} 1800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MPA3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -450 0 0 {name=l92 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1820 -420 0 1 {name=l93 sig_type=std_logic lab=CODEN3}
C {lab_pin.sym} 1820 -450 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 1890 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -350 0 0 {name=MNA3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l95 sig_type=std_logic lab=CODEN3}
C {lab_pin.sym} 1780 -350 0 0 {name=l96 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1820 -320 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -350 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {driver} 1890 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPB3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l100 sig_type=std_logic lab=CODEN3}
C {lab_pin.sym} 1820 -170 0 1 {name=l101 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 1820 -200 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {driver} 1890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MNB3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l103 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 1780 -100 0 0 {name=l104 sig_type=std_logic lab=CODEN3}
C {lab_pin.sym} 1820 -70 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {driver} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MSS3 l=1.2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l107 sig_type=std_logic lab=BIT3}
C {lab_pin.sym} 2080 -200 0 0 {name=l108 sig_type=std_logic lab=CODEN3}
C {lab_pin.sym} 2120 -170 0 1 {name=l109 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2120 -200 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 2190 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -50 0 0 {name=MSD3 l=1.2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -80 0 1 {name=l111 sig_type=std_logic lab=BIT3}
C {lab_pin.sym} 2080 -50 0 0 {name=l112 sig_type=std_logic lab=CODEB3}
C {lab_pin.sym} 2120 -20 0 1 {name=l113 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2120 -50 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 2190 -60 0 0 0.2 0.2 {}
T {bit 4} 2400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=MPA4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -480 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -450 0 0 {name=l116 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 2420 -420 0 1 {name=l117 sig_type=std_logic lab=CODEN4}
C {lab_pin.sym} 2420 -450 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 2490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -350 0 0 {name=MNA4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -380 0 1 {name=l119 sig_type=std_logic lab=CODEN4}
C {lab_pin.sym} 2380 -350 0 0 {name=l120 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 2420 -320 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -350 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {driver} 2490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPB4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l124 sig_type=std_logic lab=CODEN4}
C {lab_pin.sym} 2420 -170 0 1 {name=l125 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 2420 -200 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {driver} 2490 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MNB4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l127 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 2380 -100 0 0 {name=l128 sig_type=std_logic lab=CODEN4}
C {lab_pin.sym} 2420 -70 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {driver} 2490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=MSS4 l=1.2u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l131 sig_type=std_logic lab=BIT4}
C {lab_pin.sym} 2680 -200 0 0 {name=l132 sig_type=std_logic lab=CODEN4}
C {lab_pin.sym} 2720 -170 0 1 {name=l133 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2720 -200 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 2790 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -50 0 0 {name=MSD4 l=1.2u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 1 {name=l135 sig_type=std_logic lab=BIT4}
C {lab_pin.sym} 2680 -50 0 0 {name=l136 sig_type=std_logic lab=CODEB4}
C {lab_pin.sym} 2720 -20 0 1 {name=l137 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2720 -50 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 2790 -60 0 0 0.2 0.2 {}
T {bit 5} 3000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -450 0 0 {name=MPA5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -450 0 0 {name=l140 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 3020 -420 0 1 {name=l141 sig_type=std_logic lab=CODEN5}
C {lab_pin.sym} 3020 -450 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 3090 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -350 0 0 {name=MNA5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -380 0 1 {name=l143 sig_type=std_logic lab=CODEN5}
C {lab_pin.sym} 2980 -350 0 0 {name=l144 sig_type=std_logic lab=CODE5}
C {lab_pin.sym} 3020 -320 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -350 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {driver} 3090 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPB5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l148 sig_type=std_logic lab=CODEN5}
C {lab_pin.sym} 3020 -170 0 1 {name=l149 sig_type=std_logic lab=CODEB5}
C {lab_pin.sym} 3020 -200 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {driver} 3090 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MNB5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l151 sig_type=std_logic lab=CODEB5}
C {lab_pin.sym} 2980 -100 0 0 {name=l152 sig_type=std_logic lab=CODEN5}
C {lab_pin.sym} 3020 -70 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -100 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {driver} 3090 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MSS5 l=1.2u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l155 sig_type=std_logic lab=BIT5}
C {lab_pin.sym} 3280 -200 0 0 {name=l156 sig_type=std_logic lab=CODEN5}
C {lab_pin.sym} 3320 -170 0 1 {name=l157 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 3320 -200 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 3390 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -50 0 0 {name=MSD5 l=1.2u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -80 0 1 {name=l159 sig_type=std_logic lab=BIT5}
C {lab_pin.sym} 3280 -50 0 0 {name=l160 sig_type=std_logic lab=CODEB5}
C {lab_pin.sym} 3320 -20 0 1 {name=l161 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 3320 -50 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 3390 -60 0 0 0.2 0.2 {}
T {bit 6} 3600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -450 0 0 {name=MPA6 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -480 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -450 0 0 {name=l164 sig_type=std_logic lab=CODE6}
C {lab_pin.sym} 3620 -420 0 1 {name=l165 sig_type=std_logic lab=CODEN6}
C {lab_pin.sym} 3620 -450 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {driver, L 0.3 um for leakage} 3690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -350 0 0 {name=MNA6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -380 0 1 {name=l167 sig_type=std_logic lab=CODEN6}
C {lab_pin.sym} 3580 -350 0 0 {name=l168 sig_type=std_logic lab=CODE6}
C {lab_pin.sym} 3620 -320 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -350 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {driver} 3690 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MPB6 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=l172 sig_type=std_logic lab=CODEN6}
C {lab_pin.sym} 3620 -170 0 1 {name=l173 sig_type=std_logic lab=CODEB6}
C {lab_pin.sym} 3620 -200 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {driver} 3690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=MNB6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l175 sig_type=std_logic lab=CODEB6}
C {lab_pin.sym} 3580 -100 0 0 {name=l176 sig_type=std_logic lab=CODEN6}
C {lab_pin.sym} 3620 -70 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -100 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {driver} 3690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MSS6 l=1.2u w=1u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 1 {name=l179 sig_type=std_logic lab=BIT6}
C {lab_pin.sym} 3880 -200 0 0 {name=l180 sig_type=std_logic lab=CODEN6}
C {lab_pin.sym} 3920 -170 0 1 {name=l181 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 3920 -200 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {to SUM, IC 0.3 per unit} 3990 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -50 0 0 {name=MSD6 l=1.2u w=1u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -80 0 1 {name=l183 sig_type=std_logic lab=BIT6}
C {lab_pin.sym} 3880 -50 0 0 {name=l184 sig_type=std_logic lab=CODEB6}
C {lab_pin.sym} 3920 -20 0 1 {name=l185 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 3920 -50 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {to DUMP, same as its pair} 3990 -60 0 0 0.2 0.2 {}
