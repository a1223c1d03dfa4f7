v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
test_mux.sch  --  branch routing to the pins and the test pad
==========================================================} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -450 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -390 0 0 {name=p3 lab=TEST}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=SEL}
C {iopin.sym} -400 -330 0 0 {name=p5 lab=BRA}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=BRB}
C {iopin.sym} -400 -270 0 0 {name=p7 lab=IOUTA}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=IOUTB}
C {iopin.sym} -400 -210 0 0 {name=p9 lab=PAD}
T {decode} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPS l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=l11 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 -420 0 1 {name=l12 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 20 -450 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {inverter} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MNS l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l14 sig_type=std_logic lab=SELN}
C {lab_pin.sym} -20 -350 0 0 {name=l15 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 -320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {inverter} 90 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MPA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -450 0 0 {name=l19 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 320 -420 0 1 {name=l20 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 -450 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {nand, TEST and SEL low} 390 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=MPA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -350 0 0 {name=l23 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 320 -320 0 1 {name=l24 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 -350 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {nand} 390 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MNA1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l26 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 280 -250 0 0 {name=l27 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 320 -220 0 1 {name=l28 sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 -250 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {nand, series pair} 390 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MNA2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l30 sig_type=std_logic lab=NA}
C {lab_pin.sym} 280 -150 0 0 {name=l31 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 320 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {nand, series pair} 390 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MPA3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -450 0 0 {name=l35 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 620 -420 0 1 {name=l36 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 620 -450 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {inverter} 690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MNA3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l38 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 580 -350 0 0 {name=l39 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 620 -320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -350 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {inverter} 690 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=MPB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -450 0 0 {name=l43 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 -420 0 1 {name=l44 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 -450 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {nand, TEST and SEL high} 990 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -350 0 0 {name=MPB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -350 0 0 {name=l47 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 920 -320 0 1 {name=l48 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 920 -350 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {nand} 990 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MNB1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l50 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 880 -250 0 0 {name=l51 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 920 -220 0 1 {name=l52 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 -250 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {nand, series pair} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MNB2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 -150 0 0 {name=l55 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 920 -120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {nand, series pair} 990 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=MPB3 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -450 0 0 {name=l59 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1220 -420 0 1 {name=l60 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1220 -450 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {inverter} 1290 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MNB3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=l62 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1180 -350 0 0 {name=l63 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1220 -320 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -350 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {inverter} 1290 -360 0 0 0.2 0.2 {}
T {branch A} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNNA l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l66 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} -20 100 0 0 {name=l67 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 20 130 0 1 {name=l68 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 20 100 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {normal gate, under 1 kohm at 0.3 V} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPNA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l70 sig_type=std_logic lab=BRA}
C {lab_pin.sym} -20 250 0 0 {name=l71 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 20 280 0 1 {name=l72 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 20 250 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {normal gate, carries it at 0.9 V} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNTA l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l74 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 280 100 0 0 {name=l75 sig_type=std_logic lab=TESTA}
C {lab_pin.sym} 320 130 0 1 {name=l76 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 320 100 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {test gate, as the normal gate} 390 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPTA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l78 sig_type=std_logic lab=BRA}
C {lab_pin.sym} 280 250 0 0 {name=l79 sig_type=std_logic lab=NORMA}
C {lab_pin.sym} 320 280 0 1 {name=l80 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 320 250 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {test gate} 390 240 0 0 0.2 0.2 {}
T {branch B} 700 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNNB l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l82 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 680 100 0 0 {name=l83 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 720 130 0 1 {name=l84 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 720 100 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {normal gate, under 1 kohm at 0.3 V} 790 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPNB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l86 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 680 250 0 0 {name=l87 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 720 280 0 1 {name=l88 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 720 250 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {normal gate, carries it at 0.9 V} 790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNTB l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l90 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 980 100 0 0 {name=l91 sig_type=std_logic lab=TESTB}
C {lab_pin.sym} 1020 130 0 1 {name=l92 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 1020 100 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {test gate, as the normal gate} 1090 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPTB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l94 sig_type=std_logic lab=BRB}
C {lab_pin.sym} 980 250 0 0 {name=l95 sig_type=std_logic lab=NORMB}
C {lab_pin.sym} 1020 280 0 1 {name=l96 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 1020 250 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {test gate} 1090 240 0 0 0.2 0.2 {}
