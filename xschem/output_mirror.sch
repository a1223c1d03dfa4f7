v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
output_mirror.sch  --  regulated input, three cascoded 1:1 branches
==========================================================} -40 -260 0 0 0.35 0.35 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=SUM}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=VBNC}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=VSUM}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=IBOTA}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=BRA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=BRB}
C {iopin.sym} -400 0 0 0 {name=p9 lab=BRC}
T {Mirror: input and branches A, B, C
-----------------------------------} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SUM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input cascode, IC 0.1 at 8.7 uA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=nin}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=nins1}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {input source, 63 um2 for INL; five instances of two
fingers a segment, each with its own length draw;
single fingers add 0.12 pF of fringe a stack} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=nins1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=nins2}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {segment 2 of 5} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M4[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=nins2}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=nins3}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=VSS}
T {segment 3 of 5} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M5[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=nins3}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=nins4}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VSS}
T {segment 4 of 5} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M6[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l21 lab=nins4}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 20 470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=VSS}
T {segment 5 of 5} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=M9 l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l33 lab=BRA}
C {lab_pin.sym} 430 0 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 470 30 0 1 {name=l35 lab=na}
C {lab_pin.sym} 470 0 0 1 {name=l36 lab=VSS}
T {branch A cascode, IC 0.1 at 8.7 uA} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 120 0 0 {name=M10[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 90 0 1 {name=l37 lab=na}
C {lab_pin.sym} 430 120 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 470 150 0 1 {name=l39 lab=nas1}
C {lab_pin.sym} 470 120 0 1 {name=l40 lab=VSS}
T {branch A source, 63 um2 for INL; five instances of two
fingers a segment, each with its own length draw;
single fingers add 0.12 pF of fringe a stack} 490 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M11[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l41 lab=nas1}
C {lab_pin.sym} 430 200 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 470 230 0 1 {name=l43 lab=nas2}
C {lab_pin.sym} 470 200 0 1 {name=l44 lab=VSS}
T {segment 2 of 5} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 280 0 0 {name=M12[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 250 0 1 {name=l45 lab=nas2}
C {lab_pin.sym} 430 280 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 470 310 0 1 {name=l47 lab=nas3}
C {lab_pin.sym} 470 280 0 1 {name=l48 lab=VSS}
T {segment 3 of 5} 490 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 360 0 0 {name=M13[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l49 lab=nas3}
C {lab_pin.sym} 430 360 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 470 390 0 1 {name=l51 lab=nas4}
C {lab_pin.sym} 470 360 0 1 {name=l52 lab=VSS}
T {segment 4 of 5} 490 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 440 0 0 {name=M14[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 410 0 1 {name=l53 lab=nas4}
C {lab_pin.sym} 430 440 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 470 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 470 440 0 1 {name=l56 lab=VSS}
T {segment 5 of 5} 490 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M17 l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l65 lab=BRB}
C {lab_pin.sym} 880 0 0 0 {name=l66 lab=VBNC}
C {lab_pin.sym} 920 30 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 920 0 0 1 {name=l68 lab=VSS}
T {branch B cascode, IC 0.1 at 8.7 uA} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M18[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l69 lab=nb}
C {lab_pin.sym} 880 120 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 920 150 0 1 {name=l71 lab=nbs1}
C {lab_pin.sym} 920 120 0 1 {name=l72 lab=VSS}
T {branch B source, 63 um2 for INL; five instances of two
fingers a segment, each with its own length draw;
single fingers add 0.12 pF of fringe a stack} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M19[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l73 lab=nbs1}
C {lab_pin.sym} 880 200 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 920 230 0 1 {name=l75 lab=nbs2}
C {lab_pin.sym} 920 200 0 1 {name=l76 lab=VSS}
T {segment 2 of 5} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=M20[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l77 lab=nbs2}
C {lab_pin.sym} 880 280 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 920 310 0 1 {name=l79 lab=nbs3}
C {lab_pin.sym} 920 280 0 1 {name=l80 lab=VSS}
T {segment 3 of 5} 940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=M21[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l81 lab=nbs3}
C {lab_pin.sym} 880 360 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 920 390 0 1 {name=l83 lab=nbs4}
C {lab_pin.sym} 920 360 0 1 {name=l84 lab=VSS}
T {segment 4 of 5} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=M22[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l85 lab=nbs4}
C {lab_pin.sym} 880 440 0 0 {name=l86 lab=ng}
C {lab_pin.sym} 920 470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 440 0 1 {name=l88 lab=VSS}
T {segment 5 of 5} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=M57 l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l1065 lab=BRC}
C {lab_pin.sym} 1330 0 0 0 {name=l1066 lab=VBNC}
C {lab_pin.sym} 1370 30 0 1 {name=l1067 lab=nc}
C {lab_pin.sym} 1370 0 0 1 {name=l1068 lab=VSS}
T {branch C cascode, IC 0.1 at 8.7 uA} 1390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 120 0 0 {name=M58[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 90 0 1 {name=l1069 lab=nc}
C {lab_pin.sym} 1330 120 0 0 {name=l1070 lab=ng}
C {lab_pin.sym} 1370 150 0 1 {name=l1071 lab=ncs1}
C {lab_pin.sym} 1370 120 0 1 {name=l1072 lab=VSS}
T {branch C source, 63 um2 for INL; five instances of two
fingers a segment, each with its own length draw;
single fingers add 0.12 pF of fringe a stack} 1390 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 200 0 0 {name=M59[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 170 0 1 {name=l1073 lab=ncs1}
C {lab_pin.sym} 1330 200 0 0 {name=l1074 lab=ng}
C {lab_pin.sym} 1370 230 0 1 {name=l1075 lab=ncs2}
C {lab_pin.sym} 1370 200 0 1 {name=l1076 lab=VSS}
T {segment 2 of 5} 1390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 280 0 0 {name=M60[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 250 0 1 {name=l1077 lab=ncs2}
C {lab_pin.sym} 1330 280 0 0 {name=l1078 lab=ng}
C {lab_pin.sym} 1370 310 0 1 {name=l1079 lab=ncs3}
C {lab_pin.sym} 1370 280 0 1 {name=l1080 lab=VSS}
T {segment 3 of 5} 1390 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 360 0 0 {name=M61[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l1081 lab=ncs3}
C {lab_pin.sym} 1330 360 0 0 {name=l1082 lab=ng}
C {lab_pin.sym} 1370 390 0 1 {name=l1083 lab=ncs4}
C {lab_pin.sym} 1370 360 0 1 {name=l1084 lab=VSS}
T {segment 4 of 5} 1390 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 440 0 0 {name=M62[4:0] l=0.18u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 410 0 1 {name=l1085 lab=ncs4}
C {lab_pin.sym} 1330 440 0 0 {name=l1086 lab=ng}
C {lab_pin.sym} 1370 470 0 1 {name=l1087 lab=VSS}
C {lab_pin.sym} 1370 440 0 1 {name=l1088 lab=VSS}
T {segment 5 of 5} 1390 430 0 0 0.2 0.2 {}
T {OTA: split tails, rhigh degeneration
----------------------------------------} 1400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M25 l=1u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l97 lab=IBOTA}
C {lab_pin.sym} 1380 0 0 0 {name=l98 lab=IBOTA}
C {lab_pin.sym} 1420 -30 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l100 lab=VDD}
T {bias diode, small gate area} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M26 l=1u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l101 lab=s1}
C {lab_pin.sym} 1680 0 0 0 {name=l102 lab=IBOTA}
C {lab_pin.sym} 1720 -30 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l104 lab=VDD}
T {tail, 100 nA} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M27 l=1u w=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l105 lab=s2}
C {lab_pin.sym} 1980 0 0 0 {name=l106 lab=IBOTA}
C {lab_pin.sym} 2020 -30 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l108 lab=VDD}
T {tail, 100 nA} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1850 120 0 0 {name=R1 w=0.5u l=1200u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1850 90 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 1850 150 0 1 {name=l110 lab=s2}
T {3.3 Mohm: OTA gm near 0.5 uS} 1880 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=M28 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l111 lab=d1}
C {lab_pin.sym} 1680 240 0 0 {name=l112 lab=SUM}
C {lab_pin.sym} 1720 210 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 1720 240 0 1 {name=l114 lab=VDD}
T {pair, weak inversion} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l115 lab=ng}
C {lab_pin.sym} 1980 240 0 0 {name=l116 lab=VSUM}
C {lab_pin.sym} 2020 210 0 1 {name=l117 lab=s2}
C {lab_pin.sym} 2020 240 0 1 {name=l118 lab=VDD}
T {pair, weak inversion} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M30 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l119 lab=d1}
C {lab_pin.sym} 1680 400 0 0 {name=l120 lab=d1}
C {lab_pin.sym} 1720 430 0 1 {name=l121 lab=n3_1}
C {lab_pin.sym} 1720 400 0 1 {name=l122 lab=VSS}
T {load diode, 4 x 0.3 um: OTA gain at code 0} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=M31 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l123 lab=n3_1}
C {lab_pin.sym} 1680 480 0 0 {name=l124 lab=d1}
C {lab_pin.sym} 1720 510 0 1 {name=l125 lab=n3_2}
C {lab_pin.sym} 1720 480 0 1 {name=l126 lab=VSS}
T {segment 2 of 4} 1740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 560 0 0 {name=M32 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 1 {name=l127 lab=n3_2}
C {lab_pin.sym} 1680 560 0 0 {name=l128 lab=d1}
C {lab_pin.sym} 1720 590 0 1 {name=l129 lab=n3_3}
C {lab_pin.sym} 1720 560 0 1 {name=l130 lab=VSS}
T {segment 3 of 4} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=M33 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l131 lab=n3_3}
C {lab_pin.sym} 1680 640 0 0 {name=l132 lab=d1}
C {lab_pin.sym} 1720 670 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1720 640 0 1 {name=l134 lab=VSS}
T {segment 4 of 4} 1740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M34 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l135 lab=ng}
C {lab_pin.sym} 1980 400 0 0 {name=l136 lab=d1}
C {lab_pin.sym} 2020 430 0 1 {name=l137 lab=n4_1}
C {lab_pin.sym} 2020 400 0 1 {name=l138 lab=VSS}
T {load output, matches diode} 2040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=M35 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l139 lab=n4_1}
C {lab_pin.sym} 1980 480 0 0 {name=l140 lab=d1}
C {lab_pin.sym} 2020 510 0 1 {name=l141 lab=n4_2}
C {lab_pin.sym} 2020 480 0 1 {name=l142 lab=VSS}
T {segment 2 of 4} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=M36 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l143 lab=n4_2}
C {lab_pin.sym} 1980 560 0 0 {name=l144 lab=d1}
C {lab_pin.sym} 2020 590 0 1 {name=l145 lab=n4_3}
C {lab_pin.sym} 2020 560 0 1 {name=l146 lab=VSS}
T {segment 3 of 4} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M37 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l147 lab=n4_3}
C {lab_pin.sym} 1980 640 0 0 {name=l148 lab=d1}
C {lab_pin.sym} 2020 670 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2020 640 0 1 {name=l150 lab=VSS}
T {segment 4 of 4} 2040 630 0 0 0.2 0.2 {}
T {Pull-up aid: on when SUM is far above VSUM
----------------------------------------------} 2400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M38 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l151 lab=wu}
C {lab_pin.sym} 2380 0 0 0 {name=l152 lab=IBOTA}
C {lab_pin.sym} 2420 -30 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l154 lab=VDD}
T {5 nA threshold} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M39 l=1u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l155 lab=bu}
C {lab_pin.sym} 2680 0 0 0 {name=l156 lab=IBOTA}
C {lab_pin.sym} 2720 -30 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2720 0 0 1 {name=l158 lab=VDD}
T {limits the aid to 200 nA} 2740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=M40 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l159 lab=wu}
C {lab_pin.sym} 2380 160 0 0 {name=l160 lab=d1}
C {lab_pin.sym} 2420 190 0 1 {name=l161 lab=n5_1}
C {lab_pin.sym} 2420 160 0 1 {name=l162 lab=VSS}
T {quarter copy of pair current} 2440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=M41 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l163 lab=n5_1}
C {lab_pin.sym} 2380 240 0 0 {name=l164 lab=d1}
C {lab_pin.sym} 2420 270 0 1 {name=l165 lab=n5_2}
C {lab_pin.sym} 2420 240 0 1 {name=l166 lab=VSS}
T {segment 2 of 4} 2440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=M42 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l167 lab=n5_2}
C {lab_pin.sym} 2380 320 0 0 {name=l168 lab=d1}
C {lab_pin.sym} 2420 350 0 1 {name=l169 lab=n5_3}
C {lab_pin.sym} 2420 320 0 1 {name=l170 lab=VSS}
T {segment 3 of 4} 2440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M43 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l171 lab=n5_3}
C {lab_pin.sym} 2380 400 0 0 {name=l172 lab=d1}
C {lab_pin.sym} 2420 430 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l174 lab=VSS}
T {segment 4 of 4} 2440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l175 lab=bu}
C {lab_pin.sym} 2680 160 0 0 {name=l176 lab=wu}
C {lab_pin.sym} 2720 190 0 1 {name=l177 lab=bf1}
C {lab_pin.sym} 2720 160 0 1 {name=l178 lab=VSS}
T {follower, short L: off when idle} 2740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 240 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 210 0 1 {name=l179 lab=bf1}
C {lab_pin.sym} 2680 240 0 0 {name=l180 lab=wu}
C {lab_pin.sym} 2720 270 0 1 {name=l181 lab=bf2}
C {lab_pin.sym} 2720 240 0 1 {name=l182 lab=VSS}
T {segment 2 of 3} 2740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l183 lab=bf2}
C {lab_pin.sym} 2680 320 0 0 {name=l184 lab=wu}
C {lab_pin.sym} 2720 350 0 1 {name=l185 lab=ng}
C {lab_pin.sym} 2720 320 0 1 {name=l186 lab=VSS}
T {segment 3 of 3} 2740 310 0 0 0.2 0.2 {}
T {Pull-down aid: on when SUM is far below VSUM
------------------------------------------------} 3100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=M47 l=1u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l187 lab=wd}
C {lab_pin.sym} 3080 0 0 0 {name=l188 lab=IBOTA}
C {lab_pin.sym} 3120 -30 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 3120 0 0 1 {name=l190 lab=VDD}
T {80 nA threshold: 3.2 times what the quarter-size
d1 replica sinks at balance, so the pull-down aid
stays off at fast with mismatch (design failures, 3.11)} 3140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M48 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l191 lab=gd}
C {lab_pin.sym} 3380 0 0 0 {name=l192 lab=wd}
C {lab_pin.sym} 3420 -30 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3420 0 0 1 {name=l194 lab=VDD}
T {weak, stays off when idle} 3440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 160 0 0 {name=M49 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 130 0 1 {name=l195 lab=gd}
C {lab_pin.sym} 3380 160 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 3420 190 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 3420 160 0 1 {name=l198 lab=VSS}
T {keeps gd low when idle} 3440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 160 0 0 {name=M50 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l199 lab=wd}
C {lab_pin.sym} 3080 160 0 0 {name=l200 lab=d1}
C {lab_pin.sym} 3120 190 0 1 {name=l201 lab=n6_1}
C {lab_pin.sym} 3120 160 0 1 {name=l202 lab=VSS}
T {quarter copy of pair current} 3140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 240 0 0 {name=M51 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 210 0 1 {name=l203 lab=n6_1}
C {lab_pin.sym} 3080 240 0 0 {name=l204 lab=d1}
C {lab_pin.sym} 3120 270 0 1 {name=l205 lab=n6_2}
C {lab_pin.sym} 3120 240 0 1 {name=l206 lab=VSS}
T {segment 2 of 4} 3140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 320 0 0 {name=M52 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l207 lab=n6_2}
C {lab_pin.sym} 3080 320 0 0 {name=l208 lab=d1}
C {lab_pin.sym} 3120 350 0 1 {name=l209 lab=n6_3}
C {lab_pin.sym} 3120 320 0 1 {name=l210 lab=VSS}
T {segment 3 of 4} 3140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=M53 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l211 lab=n6_3}
C {lab_pin.sym} 3080 400 0 0 {name=l212 lab=d1}
C {lab_pin.sym} 3120 430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3120 400 0 1 {name=l214 lab=VSS}
T {segment 4 of 4} 3140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 160 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 130 0 1 {name=l215 lab=ng}
C {lab_pin.sym} 3680 160 0 0 {name=l216 lab=gd}
C {lab_pin.sym} 3720 190 0 1 {name=l217 lab=bd1}
C {lab_pin.sym} 3720 160 0 1 {name=l218 lab=VSS}
T {pulls ng low, short L} 3740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 240 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 210 0 1 {name=l219 lab=bd1}
C {lab_pin.sym} 3680 240 0 0 {name=l220 lab=gd}
C {lab_pin.sym} 3720 270 0 1 {name=l221 lab=bd2}
C {lab_pin.sym} 3720 240 0 1 {name=l222 lab=VSS}
T {segment 2 of 3} 3740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 320 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 290 0 1 {name=l223 lab=bd2}
C {lab_pin.sym} 3680 320 0 0 {name=l224 lab=gd}
C {lab_pin.sym} 3720 350 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 3720 320 0 1 {name=l226 lab=VSS}
T {segment 3 of 3} 3740 310 0 0 0.2 0.2 {}
T {Miller compensation
-----------------------} 1400 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=l227 lab=SUM}
C {lab_pin.sym} 1400 930 0 1 {name=l228 lab=cz}
T {0.15 pF} 1430 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1040 0 0 {name=R2 w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1010 0 1 {name=l229 lab=cz}
C {lab_pin.sym} 1400 1070 0 1 {name=l230 lab=ng}
T {1.1 Mohm, cancels the code-1 RHP zero} 1430 1030 0 0 0.2 0.2 {}
T {SUM keeper
-------------} 2000 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2000 900 0 0 {name=R3 w=0.5u l=1820u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l231 lab=SUM}
C {lab_pin.sym} 2000 930 0 1 {name=l232 lab=VSUM}
T {5 Mohm: holds SUM at VSUM at code 0} 2030 890 0 0 0.2 0.2 {}
T {Pedestal: keeps every stack at 3 LSB or more
-----------------------------------} 2500 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=M65 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l5000 lab=VDD}
C {lab_pin.sym} 2480 900 0 0 {name=l5001 lab=IBOTA}
C {lab_pin.sym} 2520 930 0 1 {name=l5002 lab=SUM}
C {lab_pin.sym} 2520 900 0 1 {name=l5003 lab=VDD}
T {into the input, 160 nA} 2540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M66 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l5004 lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l5005 lab=IBOTA}
C {lab_pin.sym} 2820 930 0 1 {name=l5006 lab=BRA}
C {lab_pin.sym} 2820 900 0 1 {name=l5007 lab=VDD}
T {returned at branch A, matches the input} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 900 0 0 {name=M67 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 1 {name=l5008 lab=VDD}
C {lab_pin.sym} 3080 900 0 0 {name=l5009 lab=IBOTA}
C {lab_pin.sym} 3120 930 0 1 {name=l5010 lab=BRB}
C {lab_pin.sym} 3120 900 0 1 {name=l5011 lab=VDD}
T {returned at branch B, matches the input} 3140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 900 0 0 {name=M68 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 1 {name=l5012 lab=VDD}
C {lab_pin.sym} 3380 900 0 0 {name=l5013 lab=IBOTA}
C {lab_pin.sym} 3420 930 0 1 {name=l5014 lab=BRC}
C {lab_pin.sym} 3420 900 0 1 {name=l5015 lab=VDD}
T {returned at branch C, matches the input} 3440 940 0 0 0.2 0.2 {}
T {SUM clamp: returns the input stack's excess as a pull-down
-----------------------------------} 2500 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1250 0 0 {name=M69 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1220 0 1 {name=l6000 lab=VDD}
C {lab_pin.sym} 2480 1250 0 0 {name=l6001 lab=IBOTA}
C {lab_pin.sym} 2520 1280 0 1 {name=l6002 lab=vcl}
C {lab_pin.sym} 2520 1250 0 1 {name=l6003 lab=VDD}
T {replica feed, 10 nA} 2540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=M70 l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l6004 lab=vcl}
C {lab_pin.sym} 2480 1400 0 0 {name=l6005 lab=vcl}
C {lab_pin.sym} 2520 1430 0 1 {name=l6006 lab=VSUM}
C {lab_pin.sym} 2520 1400 0 1 {name=l6007 lab=VSS}
T {replica on VSUM: sets the clamp 4x weaker} 2540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=M71 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l6008 lab=kk}
C {lab_pin.sym} 2780 1400 0 0 {name=l6009 lab=vcl}
C {lab_pin.sym} 2820 1430 0 1 {name=l6010 lab=SUM}
C {lab_pin.sym} 2820 1400 0 1 {name=l6011 lab=VSS}
T {clamp: on when SUM falls 40 mV below VSUM} 2840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1250 0 0 {name=M72 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1220 0 1 {name=l6012 lab=VDD}
C {lab_pin.sym} 2780 1250 0 0 {name=l6013 lab=kk}
C {lab_pin.sym} 2820 1280 0 1 {name=l6014 lab=kk}
C {lab_pin.sym} 2820 1250 0 1 {name=l6015 lab=VDD}
T {clamp current sense} 2840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1250 0 0 {name=M73 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1220 0 1 {name=l6016 lab=VDD}
C {lab_pin.sym} 3080 1250 0 0 {name=l6017 lab=kk}
C {lab_pin.sym} 3120 1280 0 1 {name=l6018 lab=kd}
C {lab_pin.sym} 3120 1250 0 1 {name=l6019 lab=VDD}
T {copy} 3140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1400 0 0 {name=M74 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1370 0 1 {name=l6020 lab=kd}
C {lab_pin.sym} 3080 1400 0 0 {name=l6021 lab=kd}
C {lab_pin.sym} 3120 1430 0 1 {name=l6022 lab=VSS}
C {lab_pin.sym} 3120 1400 0 1 {name=l6023 lab=VSS}
T {diode} 3140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1400 0 0 {name=M75 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1370 0 1 {name=l6024 lab=ng}
C {lab_pin.sym} 3380 1400 0 0 {name=l6025 lab=kd}
C {lab_pin.sym} 3420 1430 0 1 {name=l6026 lab=VSS}
C {lab_pin.sym} 3420 1400 0 1 {name=l6027 lab=VSS}
T {pulls ng down by half the clamp current} 3440 1440 0 0 0.2 0.2 {}
C {ipin.sym} -400 20 0 0 {name=p10 lab=EN}
T {Power-down: EN low holds every line
-----------------------------------} 4100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 0 0 0 {name=MEP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l6028 lab=VDD}
C {lab_pin.sym} 4080 0 0 0 {name=l6029 lab=EN}
C {lab_pin.sym} 4120 30 0 1 {name=l6030 lab=ENB}
C {lab_pin.sym} 4120 0 0 1 {name=l6031 lab=VDD}
T {EN inverter} 4140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 150 0 0 {name=MEN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 120 0 1 {name=l6032 lab=ENB}
C {lab_pin.sym} 4080 150 0 0 {name=l6033 lab=EN}
C {lab_pin.sym} 4120 180 0 1 {name=l6034 lab=VSS}
C {lab_pin.sym} 4120 150 0 1 {name=l6035 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 0 0 0 {name=MCNG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 -30 0 1 {name=l6036 lab=ng}
C {lab_pin.sym} 4530 0 0 0 {name=l6037 lab=ENB}
C {lab_pin.sym} 4570 30 0 1 {name=l6038 lab=VSS}
C {lab_pin.sym} 4570 0 0 1 {name=l6039 lab=VSS}
T {mirror gate from below} 4590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 150 0 0 {name=MCSM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 120 0 1 {name=l6040 lab=SUM}
C {lab_pin.sym} 4530 150 0 0 {name=l6041 lab=ENB}
C {lab_pin.sym} 4570 180 0 1 {name=l6042 lab=VSS}
C {lab_pin.sym} 4570 150 0 1 {name=l6043 lab=VSS}
T {SUM from below} 4590 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MCD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l6044 lab=d1}
C {lab_pin.sym} 4980 0 0 0 {name=l6045 lab=ENB}
C {lab_pin.sym} 5020 30 0 1 {name=l6046 lab=VSS}
C {lab_pin.sym} 5020 0 0 1 {name=l6047 lab=VSS}
T {OTA load held} 5040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 150 0 0 {name=MCWU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 120 0 1 {name=l6048 lab=wu}
C {lab_pin.sym} 4980 150 0 0 {name=l6049 lab=ENB}
C {lab_pin.sym} 5020 180 0 1 {name=l6050 lab=VSS}
C {lab_pin.sym} 5020 150 0 1 {name=l6051 lab=VSS}
T {pull-up aid held off} 5040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 0 0 0 {name=MCWD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5470 -30 0 1 {name=l6052 lab=VDD}
C {lab_pin.sym} 5430 0 0 0 {name=l6053 lab=EN}
C {lab_pin.sym} 5470 30 0 1 {name=l6054 lab=wd}
C {lab_pin.sym} 5470 0 0 1 {name=l6055 lab=VDD}
T {pull-down aid held off} 5490 -10 0 0 0.2 0.2 {}
