v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
cascode_bias.sch  --  cascode gates, SUM level and OTA bias
==========================================================} -40 -260 0 0 0.35 0.35 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=IREF_CB}
C {opin.sym} -400 -100 0 0 {name=p4 lab=VBPC}
C {opin.sym} -400 -80 0 0 {name=p5 lab=VBNC}
C {opin.sym} -400 -60 0 0 {name=p6 lab=VSUM}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=IBOTA}
T {IBOTA sinks 100 nA (typical) from the OTA bias diode
of output_mirror. It scales with the reference current.} -400 20 0 0 0.2 0.2 {}
T {Input diode and mirrors
---------------------------} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=6u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IREF_CB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF_CB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {VSG 0.4-0.5 V at 0.25 uA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=6u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=VBNC}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF_CB}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {2 of 5: 0.1 uA to VBNC} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=VSUM}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IREF_CB}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {1 of 5: 50 nA to VSUM} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=nref}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IREF_CB}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {1 of 5: 50 nA to NMOS ref} 940 -10 0 0 0.2 0.2 {}
T {VBNC: cascode replica over source replica
---------------------------------------------} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.5u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VBNC}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=VBNC}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=yb}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {cascode at full-scale density} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M6 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l21 lab=yb}
C {lab_pin.sym} -20 340 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=yb1}
C {lab_pin.sym} 20 340 0 1 {name=l24 lab=VSS}
T {source replica in triode, sets NA} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M7 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=yb1}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=yb2}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
T {segment 2 of 6} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M8 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l29 lab=yb2}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=yb3}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=VSS}
T {segment 3 of 6} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M9 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=yb3}
C {lab_pin.sym} -20 580 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 20 610 0 1 {name=l35 lab=yb4}
C {lab_pin.sym} 20 580 0 1 {name=l36 lab=VSS}
T {segment 4 of 6} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M10 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=yb4}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 20 690 0 1 {name=l39 lab=yb5}
C {lab_pin.sym} 20 660 0 1 {name=l40 lab=VSS}
T {segment 5 of 6} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M11 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l41 lab=yb5}
C {lab_pin.sym} -20 740 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l44 lab=VSS}
T {segment 6 of 6} 40 730 0 0 0.2 0.2 {}
T {VSUM: same stack, wider bottom
----------------------------------} 450 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 260 0 0 {name=M13 l=0.5u w=0.425u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 1 {name=l49 lab=VSUM}
C {lab_pin.sym} 430 260 0 0 {name=l50 lab=VSUM}
C {lab_pin.sym} 470 290 0 1 {name=l51 lab=ys}
C {lab_pin.sym} 470 260 0 1 {name=l52 lab=VSS}
T {half the VBNC current} 490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 340 0 0 {name=M14 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 310 0 1 {name=l53 lab=ys}
C {lab_pin.sym} 430 340 0 0 {name=l54 lab=VSUM}
C {lab_pin.sym} 470 370 0 1 {name=l55 lab=ys1}
C {lab_pin.sym} 470 340 0 1 {name=l56 lab=VSS}
T {wider than VBNC stack: VSUM below VBNC} 490 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 420 0 0 {name=M15 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 390 0 1 {name=l57 lab=ys1}
C {lab_pin.sym} 430 420 0 0 {name=l58 lab=VSUM}
C {lab_pin.sym} 470 450 0 1 {name=l59 lab=ys2}
C {lab_pin.sym} 470 420 0 1 {name=l60 lab=VSS}
T {segment 2 of 7} 490 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=M16 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l61 lab=ys2}
C {lab_pin.sym} 430 500 0 0 {name=l62 lab=VSUM}
C {lab_pin.sym} 470 530 0 1 {name=l63 lab=ys3}
C {lab_pin.sym} 470 500 0 1 {name=l64 lab=VSS}
T {segment 3 of 7} 490 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 580 0 0 {name=M17 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 550 0 1 {name=l65 lab=ys3}
C {lab_pin.sym} 430 580 0 0 {name=l66 lab=VSUM}
C {lab_pin.sym} 470 610 0 1 {name=l67 lab=ys4}
C {lab_pin.sym} 470 580 0 1 {name=l68 lab=VSS}
T {segment 4 of 7} 490 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 660 0 0 {name=M18 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=l69 lab=ys4}
C {lab_pin.sym} 430 660 0 0 {name=l70 lab=VSUM}
C {lab_pin.sym} 470 690 0 1 {name=l71 lab=ys5}
C {lab_pin.sym} 470 660 0 1 {name=l72 lab=VSS}
T {segment 5 of 7} 490 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 740 0 0 {name=M19 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 710 0 1 {name=l73 lab=ys5}
C {lab_pin.sym} 430 740 0 0 {name=l74 lab=VSUM}
C {lab_pin.sym} 470 770 0 1 {name=l75 lab=ys6}
C {lab_pin.sym} 470 740 0 1 {name=l76 lab=VSS}
T {segment 6 of 7} 490 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 820 0 0 {name=M20 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 790 0 1 {name=l77 lab=ys6}
C {lab_pin.sym} 430 820 0 0 {name=l78 lab=VSUM}
C {lab_pin.sym} 470 850 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 470 820 0 1 {name=l80 lab=VSS}
T {segment 7 of 7} 490 810 0 0 0.2 0.2 {}
T {NMOS reference and sinks
----------------------------} 900 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M21 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l81 lab=nref}
C {lab_pin.sym} 880 260 0 0 {name=l82 lab=nref}
C {lab_pin.sym} 920 290 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l84 lab=VSS}
T {50 nA diode, long L} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M22 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l85 lab=VBPC}
C {lab_pin.sym} 880 380 0 0 {name=l86 lab=nref}
C {lab_pin.sym} 920 410 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 380 0 1 {name=l88 lab=VSS}
T {VBPC branch sink} 940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M23 l=8u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l89 lab=IBOTA}
C {lab_pin.sym} 880 500 0 0 {name=l90 lab=nref}
C {lab_pin.sym} 920 530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l92 lab=VSS}
T {IBOTA sink, 100 nA} 940 490 0 0 0.2 0.2 {}
T {VBPC: unit replica under cascode replica diode
--------------------------------------------------} 1300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M24 l=20.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l93 lab=xs1}
C {lab_pin.sym} 1280 0 0 0 {name=l94 lab=VBPC}
C {lab_pin.sym} 1320 -30 0 1 {name=l95 lab=xt}
C {lab_pin.sym} 1320 0 0 1 {name=l96 lab=VDD}
T {unit replica in triode, VSD 0.2 V slow: 3 x 20.6 um in series
stands for one 60 um device, whose model drives a weakly-on drain
to -2.4 V during the supply ramp (design failures, 3.10)} 1340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M26 l=20.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l103 lab=xs2}
C {lab_pin.sym} 1580 0 0 0 {name=l104 lab=VBPC}
C {lab_pin.sym} 1620 -30 0 1 {name=l105 lab=xs1}
C {lab_pin.sym} 1620 0 0 1 {name=l106 lab=VDD}
T {replica segment 2 of 3} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M27 l=20.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l107 lab=xb}
C {lab_pin.sym} 1880 0 0 0 {name=l108 lab=VBPC}
C {lab_pin.sym} 1920 -30 0 1 {name=l109 lab=xs2}
C {lab_pin.sym} 1920 0 0 1 {name=l110 lab=VDD}
T {replica segment 3 of 3} 1940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=M25 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l97 lab=VBPC}
C {lab_pin.sym} 1280 120 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 1320 90 0 1 {name=l99 lab=xb}
C {lab_pin.sym} 1320 120 0 1 {name=l100 lab=VDD}
T {cascode replica diode} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l101 lab=VBPC}
C {lab_pin.sym} 1300 290 0 1 {name=l102 lab=VSS}
T {0.6 pF to VSS: VBPC rises from below at power-up} 1330 250 0 0 0.2 0.2 {}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=EN}
T {Power-down: EN low holds every line
-----------------------------------} 2300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MEP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2280 0 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 2320 30 0 1 {name=l113 lab=ENB}
C {lab_pin.sym} 2320 0 0 1 {name=l114 lab=VDD}
T {EN inverter} 2340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MEN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l115 lab=ENB}
C {lab_pin.sym} 2280 150 0 0 {name=l116 lab=EN}
C {lab_pin.sym} 2320 180 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2320 150 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=MSE l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2730 0 0 0 {name=l120 lab=ENB}
C {lab_pin.sym} 2770 30 0 1 {name=l121 lab=xt}
C {lab_pin.sym} 2770 0 0 1 {name=l122 lab=VDD}
T {cuts the VBPC replica asleep} 2790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 150 0 0 {name=MCPC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 120 0 1 {name=l123 lab=VBPC}
C {lab_pin.sym} 2730 150 0 0 {name=l124 lab=ENB}
C {lab_pin.sym} 2770 180 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2770 150 0 1 {name=l126 lab=VSS}
T {VBPC from below} 2790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MCCB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l128 lab=EN}
C {lab_pin.sym} 3220 30 0 1 {name=l129 lab=IREF_CB}
C {lab_pin.sym} 3220 0 0 1 {name=l130 lab=VDD}
T {IREF_CB from above} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MCOT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 3180 150 0 0 {name=l132 lab=EN}
C {lab_pin.sym} 3220 180 0 1 {name=l133 lab=IBOTA}
C {lab_pin.sym} 3220 150 0 1 {name=l134 lab=VDD}
T {IBOTA from above} 3240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=MCNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -30 0 1 {name=l135 lab=VBNC}
C {lab_pin.sym} 3630 0 0 0 {name=l136 lab=ENB}
C {lab_pin.sym} 3670 30 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 3670 0 0 1 {name=l138 lab=VSS}
T {VBNC from below} 3690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 150 0 0 {name=MCSM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 120 0 1 {name=l139 lab=VSUM}
C {lab_pin.sym} 3630 150 0 0 {name=l140 lab=ENB}
C {lab_pin.sym} 3670 180 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 3670 150 0 1 {name=l142 lab=VSS}
T {VSUM from below} 3690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=MCRF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l143 lab=nref}
C {lab_pin.sym} 4080 0 0 0 {name=l144 lab=ENB}
C {lab_pin.sym} 4120 30 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 4120 0 0 1 {name=l146 lab=VSS}
T {nref from below} 4140 -10 0 0 0.2 0.2 {}
