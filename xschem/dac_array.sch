v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
dac_array.sch  --  binary-weighted cascoded PMOS unit array
==========================================================} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=VBP}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=VBPC}
C {opin.sym} -400 -260 0 0 {name=p4 lab=BIT0}
C {opin.sym} -400 -230 0 0 {name=p5 lab=BIT1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=BIT2}
C {opin.sym} -400 -170 0 0 {name=p7 lab=BIT3}
C {opin.sym} -400 -140 0 0 {name=p8 lab=BIT4}
C {opin.sym} -400 -110 0 0 {name=p9 lab=BIT5}
C {opin.sym} -400 -80 0 0 {name=p10 lab=BIT6}
T {master, 40 units under a low-voltage cascode diode} 0 -420 0 0 0.3 0.3 {}
T {One source and one cascode for every site, as drawn, so that each
unit draws its own mismatch and LVS matches site for site.} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MMS[39:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -270 0 1 {name=l13 sig_type=std_logic lab=MASTER[39:0]}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {unit sources, 40 sites, fed 2 uA} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MMC[39:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l15 sig_type=std_logic lab=MASTER[39:0]}
C {lab_pin.sym} -20 -150 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 -120 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -150 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {unit cascodes, 40 sites} 90 -160 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MU0 l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -270 0 1 {name=l21 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 520 -300 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {unit source, IC 3, WL 6.2 um2 for 1.6% sigma} 590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MC0 l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l23 sig_type=std_logic lab=MID0}
C {lab_pin.sym} 480 -150 0 0 {name=l24 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 -120 0 1 {name=l25 sig_type=std_logic lab=BIT0}
C {lab_pin.sym} 520 -150 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 590 -160 0 0 0.2 0.2 {}
T {bit 1, 2 units} 950 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -300 0 0 {name=MU1[1:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -330 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -300 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 970 -270 0 1 {name=l29 sig_type=std_logic lab=MID1[1:0]}
C {lab_pin.sym} 970 -300 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -150 0 0 {name=MC1[1:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -180 0 1 {name=l31 sig_type=std_logic lab=MID1[1:0]}
C {lab_pin.sym} 930 -150 0 0 {name=l32 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 970 -120 0 1 {name=l33 sig_type=std_logic lab=BIT1}
C {lab_pin.sym} 970 -150 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 1040 -160 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MU2[3:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -270 0 1 {name=l37 sig_type=std_logic lab=MID2[3:0]}
C {lab_pin.sym} 1420 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 1490 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MC2[3:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l39 sig_type=std_logic lab=MID2[3:0]}
C {lab_pin.sym} 1380 -150 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1420 -120 0 1 {name=l41 sig_type=std_logic lab=BIT2}
C {lab_pin.sym} 1420 -150 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 1490 -160 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1850 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -300 0 0 {name=MU3[7:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1830 -300 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1870 -270 0 1 {name=l45 sig_type=std_logic lab=MID3[7:0]}
C {lab_pin.sym} 1870 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 1940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -150 0 0 {name=MC3[7:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -180 0 1 {name=l47 sig_type=std_logic lab=MID3[7:0]}
C {lab_pin.sym} 1830 -150 0 0 {name=l48 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1870 -120 0 1 {name=l49 sig_type=std_logic lab=BIT3}
C {lab_pin.sym} 1870 -150 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 1940 -160 0 0 0.2 0.2 {}
T {bit 4, 16 units} 2300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MU4[15:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l52 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320 -270 0 1 {name=l53 sig_type=std_logic lab=MID4[15:0]}
C {lab_pin.sym} 2320 -300 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 2390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MC4[15:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l55 sig_type=std_logic lab=MID4[15:0]}
C {lab_pin.sym} 2280 -150 0 0 {name=l56 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320 -120 0 1 {name=l57 sig_type=std_logic lab=BIT4}
C {lab_pin.sym} 2320 -150 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 2390 -160 0 0 0.2 0.2 {}
T {bit 5, 32 units} 2750 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -300 0 0 {name=MU5[31:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -330 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2730 -300 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2770 -270 0 1 {name=l61 sig_type=std_logic lab=MID5[31:0]}
C {lab_pin.sym} 2770 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 2840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -150 0 0 {name=MC5[31:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -180 0 1 {name=l63 sig_type=std_logic lab=MID5[31:0]}
C {lab_pin.sym} 2730 -150 0 0 {name=l64 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2770 -120 0 1 {name=l65 sig_type=std_logic lab=BIT5}
C {lab_pin.sym} 2770 -150 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 2840 -160 0 0 0.2 0.2 {}
T {bit 6, 64 units} 3200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MU6[63:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3220 -270 0 1 {name=l69 sig_type=std_logic lab=MID6[63:0]}
C {lab_pin.sym} 3220 -300 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {unit sources, one each, IC 3, WL 6.2 um2 for 1.6% sigma} 3290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -150 0 0 {name=MC6[63:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 1 {name=l71 sig_type=std_logic lab=MID6[63:0]}
C {lab_pin.sym} 3180 -150 0 0 {name=l72 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3220 -120 0 1 {name=l73 sig_type=std_logic lab=BIT6}
C {lab_pin.sym} 3220 -150 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {unit cascode, IC 0.2, under 1 um2} 3290 -160 0 0 0.2 0.2 {}
T {dummy ring, 56 sites, and the spare site of the core} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MDS[56:0] l=8.6u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {dummy sources, shorted} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MDC[56:0] l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {dummy cascodes, shorted} 90 240 0 0 0.2 0.2 {}
