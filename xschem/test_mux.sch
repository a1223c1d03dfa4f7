v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
test_mux.sch  --  branch routing to the pins and the test pad
==========================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=TEST}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=SEL0}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=SEL1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=BRA}
C {iopin.sym} -400 -370 0 0 {name=p7 lab=BRB}
C {iopin.sym} -400 -340 0 0 {name=p8 lab=BRC}
C {iopin.sym} -400 -310 0 0 {name=p9 lab=IOUTA}
C {iopin.sym} -400 -280 0 0 {name=p10 lab=IOUTB}
C {iopin.sym} -400 -250 0 0 {name=p11 lab=IOUTC}
C {iopin.sym} -400 -220 0 0 {name=p12 lab=PAD}
T {decode} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=MPS0 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -550 0 0 {name=l2 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 -520 0 1 {name=l3 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} 20 -550 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {inverter} 90 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MNS0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=MPS1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -550 0 0 {name=l10 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 320 -520 0 1 {name=l11 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 320 -550 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {inverter} 390 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MNS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l13 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 280 -450 0 0 {name=l14 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 320 -420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -450 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {inverter} 390 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {nand, TEST high and SEL 00} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {nand} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l26 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} 20 -70 0 1 {name=l27 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {nand} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l29 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 20 30 0 1 {name=l31 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 20 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {nand, series stack} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 sig_type=std_logic lab=NA1}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 20 130 0 1 {name=l35 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {nand, series stack} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l37 sig_type=std_logic lab=NA2}
C {lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} 20 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {nand, series stack} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPA4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l42 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 -270 0 1 {name=l43 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 320 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {inverter} 390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNA4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l45 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 280 -200 0 0 {name=l46 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 -170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {inverter} 390 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l50 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 -270 0 1 {name=l51 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {nand, TEST high and SEL 01} 990 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l54 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 920 -170 0 1 {name=l55 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {nand} 990 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPB3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l58 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 920 -70 0 1 {name=l59 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {nand} 990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l61 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 880 0 0 0 {name=l62 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 30 0 1 {name=l63 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 920 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {nand, series stack} 990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l65 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 880 100 0 0 {name=l66 sig_type=std_logic lab=SEL1N}
C {lab_pin.sym} 920 130 0 1 {name=l67 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 920 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {nand, series stack} 990 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNB3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l69 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 880 200 0 0 {name=l70 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 920 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {nand, series stack} 990 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPB4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l74 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1220 -270 0 1 {name=l75 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1220 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {inverter} 1290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNB4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l77 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1180 -200 0 0 {name=l78 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1220 -170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {inverter} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPC1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l82 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1820 -270 0 1 {name=l83 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 1820 -300 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {nand, TEST high and SEL 10} 1890 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPC2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l86 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1820 -170 0 1 {name=l87 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 1820 -200 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {nand} 1890 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPC3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l90 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} 1820 -70 0 1 {name=l91 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 1820 -100 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {nand} 1890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNC1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 1780 0 0 0 {name=l94 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 1820 30 0 1 {name=l95 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1820 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {nand, series stack} 1890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNC2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l97 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1780 100 0 0 {name=l98 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1820 130 0 1 {name=l99 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1820 100 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {nand, series stack} 1890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNC3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l101 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1780 200 0 0 {name=l102 sig_type=std_logic lab=SEL0N}
C {lab_pin.sym} 1820 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {nand, series stack} 1890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPC4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l106 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 2120 -270 0 1 {name=l107 sig_type=std_logic lab=TESTC}
C {lab_pin.sym} 2120 -300 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {inverter} 2190 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MNC4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l109 sig_type=std_logic lab=TESTC}
C {lab_pin.sym} 2080 -200 0 0 {name=l110 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 2120 -170 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {inverter} 2190 -210 0 0 0.2 0.2 {}
T {branch A} 0 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNNA l=0.2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l113 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} -20 400 0 0 {name=l114 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 20 430 0 1 {name=l115 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 20 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {normal gate, 0.5 kohm at 0.3 V} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MPNA l=0.2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l117 sig_type=std_logic lab=BRA}
C {lab_pin.sym} -20 550 0 0 {name=l118 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 20 580 0 1 {name=l119 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 20 550 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {normal gate, carries it at 0.9 V} 90 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNTA l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l121 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 280 400 0 0 {name=l122 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 320 430 0 1 {name=l123 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 320 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {test gate, as the normal gate} 390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MPTA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l125 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 280 550 0 0 {name=l126 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 580 0 1 {name=l127 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 320 550 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {test gate} 390 540 0 0 0.2 0.2 {}
T {branch B} 900 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNNB l=0.2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l129 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 880 400 0 0 {name=l130 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 430 0 1 {name=l131 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 920 400 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {normal gate, 0.5 kohm at 0.3 V} 990 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 550 0 0 {name=MPNB l=0.2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l133 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 880 550 0 0 {name=l134 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 920 580 0 1 {name=l135 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 920 550 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {normal gate, carries it at 0.9 V} 990 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNTB l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l137 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 1180 400 0 0 {name=l138 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1220 430 0 1 {name=l139 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 1220 400 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {test gate, as the normal gate} 1290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 550 0 0 {name=MPTB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l141 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 1180 550 0 0 {name=l142 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1220 580 0 1 {name=l143 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 1220 550 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {test gate} 1290 540 0 0 0.2 0.2 {}
T {branch C} 1800 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNNC l=0.2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l145 sig_type=std_logic lab=IOUTC}
C {lab_pin.sym} 1780 400 0 0 {name=l146 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 1820 430 0 1 {name=l147 sig_type=std_logic lab=BRC}
C {lab_pin.sym} 1820 400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {normal gate, 0.5 kohm at 0.3 V} 1890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 550 0 0 {name=MPNC l=0.2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l149 sig_type=std_logic lab=BRC}
C {lab_pin.sym} 1780 550 0 0 {name=l150 sig_type=std_logic lab=TESTC}
C {lab_pin.sym} 1820 580 0 1 {name=l151 sig_type=std_logic lab=IOUTC}
C {lab_pin.sym} 1820 550 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {normal gate, carries it at 0.9 V} 1890 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNTC l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l153 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 2080 400 0 0 {name=l154 sig_type=std_logic lab=TESTC}
C {lab_pin.sym} 2120 430 0 1 {name=l155 sig_type=std_logic lab=BRC}
C {lab_pin.sym} 2120 400 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {test gate, as the normal gate} 2190 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 550 0 0 {name=MPTC l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 520 0 1 {name=l157 sig_type=std_logic lab=BRC}
C {lab_pin.sym} 2080 550 0 0 {name=l158 sig_type=std_logic lab=NORMC}
C {lab_pin.sym} 2120 580 0 1 {name=l159 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 2120 550 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {test gate} 2190 540 0 0 0.2 0.2 {}
