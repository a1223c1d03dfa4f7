v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
reference.sch  --  trimmed beta-multiplier current reference
==========================================================} -700 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -700 -1250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -1220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -1190 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -700 -1160 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -700 -1130 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -700 -1100 0 0 {name=p6 lab=TRIM3}
C {iopin.sym} -700 -1070 0 0 {name=p7 lab=IREF_CB}
C {iopin.sym} -700 -1040 0 0 {name=p8 lab=IREF_DAC}
T {pmos mirror} 0 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1180 0 0 {name=MPL l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1150 0 1 {name=l1 sig_type=std_logic lab=PL}
C {lab_pin.sym} -20 -1180 0 0 {name=l2 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 -1210 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {IC 10 at 1 uA, L 8 um for ro} 90 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1180 0 0 {name=MPR l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1150 0 1 {name=l5 sig_type=std_logic lab=PR}
C {lab_pin.sym} 480 -1180 0 0 {name=l6 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 520 -1210 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -1180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {IC 10 at 1 uA, L 8 um for ro} 590 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1030 0 0 {name=MPLC l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1000 0 1 {name=l9 sig_type=std_logic lab=VNC}
C {lab_pin.sym} -20 -1030 0 0 {name=l10 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 20 -1060 0 1 {name=l11 sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 -1030 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {IC 1, holds VSD of MPL} 90 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1030 0 0 {name=MPRC l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1000 0 1 {name=l13 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 480 -1030 0 0 {name=l14 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 520 -1060 0 1 {name=l15 sig_type=std_logic lab=PR}
C {lab_pin.sym} 520 -1030 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {IC 1, diode through cascode} 590 -1040 0 0 0.2 0.2 {}
T {cascode bias for the pmos mirror} 1000 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1180 0 0 {name=MPB l=60u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1150 0 1 {name=l17 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 980 -1180 0 0 {name=l18 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1020 -1210 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -1180 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {IC 25, keeps VSD of MPL 0.1 V cold} 1090 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1030 0 0 {name=MNB l=4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1060 0 1 {name=l21 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 980 -1030 0 0 {name=l22 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1020 -1000 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -1030 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1/20 of MN1, about 30 nA} 1090 -1040 0 0 0.2 0.2 {}
T {1:8 pair} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MN1C l=10u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l25 sig_type=std_logic lab=VNC}
C {lab_pin.sym} -20 -800 0 0 {name=l26 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 20 -770 0 1 {name=l27 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {IC 4, stacked diode sets VNC} 90 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MN1 l=4u w=9u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l29 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -20 -650 0 0 {name=l30 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 -620 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -650 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {IC 0.14, weak inversion} 90 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=MN8C l=10u w=3.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l33 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 480 -800 0 0 {name=l34 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 520 -770 0 1 {name=l35 sig_type=std_logic lab=D8}
C {lab_pin.sym} 520 -800 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {8x MN1C, VDS of MN8 near VGN} 590 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -650 0 0 {name=MN8 l=4u w=9u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l37 sig_type=std_logic lab=D8}
C {lab_pin.sym} 480 -650 0 0 {name=l38 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 520 -620 0 1 {name=l39 sig_type=std_logic lab=S8}
C {lab_pin.sym} 520 -650 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {8x MN1, IC 0.02} 590 -660 0 0 0.2 0.2 {}
T {outputs} 1000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=MODC l=10u w=3.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l41 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 980 -800 0 0 {name=l42 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1020 -770 0 1 {name=l43 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1020 -800 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {half density, DD 18 mV over VGN} 1090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -650 0 0 {name=MOD l=4u w=9u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 1 {name=l45 sig_type=std_logic lab=DD}
C {lab_pin.sym} 980 -650 0 0 {name=l46 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1020 -620 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -650 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2x MN1 for 2 uA} 1090 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -800 0 0 {name=MOCC l=10u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l49 sig_type=std_logic lab=IREF_CB}
C {lab_pin.sym} 1480 -800 0 0 {name=l50 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1520 -770 0 1 {name=l51 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1520 -800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {quarter density} 1590 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -650 0 0 {name=MOC l=4u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -680 0 1 {name=l53 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1480 -650 0 0 {name=l54 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1520 -620 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -650 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {1/4 of MN1 for 0.25 uA} 1590 -660 0 0 0.2 0.2 {}
T {start-up} 2000 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1180 0 0 {name=MSU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1150 0 1 {name=l57 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1980 -1180 0 0 {name=l58 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 2020 -1210 0 1 {name=l59 sig_type=std_logic lab=SUS}
C {lab_pin.sym} 2020 -1180 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {weak pull-up, 30 nA once started} 2090 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1030 0 0 {name=MSU2 l=4u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1060 0 1 {name=l61 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1980 -1030 0 0 {name=l62 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 2020 -1000 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1030 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one MN1 unit, outpulls MSU1} 2090 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -1180 0 0 {name=MSU3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -1210 0 1 {name=l65 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 2480 -1180 0 0 {name=l66 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2520 -1150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -1180 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {small gate, low leakage hot} 2590 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -1030 0 0 {name=MSU4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -1060 0 1 {name=l69 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2480 -1030 0 0 {name=l70 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2520 -1000 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -1030 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {small gate, low leakage hot} 2590 -1040 0 0 0.2 0.2 {}
T {source resistor and trim} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -380 0 0 {name=RB0 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 1 {name=l73 sig_type=std_logic lab=S8}
C {lab_pin.sym} 0 -350 0 1 {name=l74 sig_type=std_logic lab=RB1}
T {unit, min L for head share} 20 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -380 0 0 {name=RB1 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -410 0 1 {name=l75 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 200 -350 0 1 {name=l76 sig_type=std_logic lab=RB2}
T {unit, min L for head share} 220 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 -380 0 0 {name=RB2 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -410 0 1 {name=l77 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 400 -350 0 1 {name=l78 sig_type=std_logic lab=RB3}
T {unit, min L for head share} 420 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 -380 0 0 {name=RB3 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -410 0 1 {name=l79 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 600 -350 0 1 {name=l80 sig_type=std_logic lab=RB4}
T {unit, min L for head share} 620 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 -380 0 0 {name=RB4 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -410 0 1 {name=l81 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 800 -350 0 1 {name=l82 sig_type=std_logic lab=RB5}
T {unit, min L for head share} 820 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 -380 0 0 {name=RB5 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -410 0 1 {name=l83 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 1000 -350 0 1 {name=l84 sig_type=std_logic lab=RB6}
T {unit, min L for head share} 1020 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -380 0 0 {name=RB6 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -410 0 1 {name=l85 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 1200 -350 0 1 {name=l86 sig_type=std_logic lab=RB7}
T {unit, min L for head share} 1220 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -380 0 0 {name=RB7 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -410 0 1 {name=l87 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 1400 -350 0 1 {name=l88 sig_type=std_logic lab=RB8}
T {unit, min L for head share} 1420 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 -380 0 0 {name=RB8 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -410 0 1 {name=l89 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 1600 -350 0 1 {name=l90 sig_type=std_logic lab=RB9}
T {unit, min L for head share} 1620 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 -380 0 0 {name=RB9 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -410 0 1 {name=l91 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 1800 -350 0 1 {name=l92 sig_type=std_logic lab=RB10}
T {unit, min L for head share} 1820 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 -380 0 0 {name=RB10 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -410 0 1 {name=l93 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 2000 -350 0 1 {name=l94 sig_type=std_logic lab=RB11}
T {unit, min L for head share} 2020 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 -230 0 0 {name=RB11 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 1 {name=l95 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 0 -200 0 1 {name=l96 sig_type=std_logic lab=RB12}
T {unit, min L for head share} 20 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 -230 0 0 {name=RB12 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -260 0 1 {name=l97 sig_type=std_logic lab=RB12}
C {lab_pin.sym} 200 -200 0 1 {name=l98 sig_type=std_logic lab=RB13}
T {unit, min L for head share} 220 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 -230 0 0 {name=RB13 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -260 0 1 {name=l99 sig_type=std_logic lab=RB13}
C {lab_pin.sym} 400 -200 0 1 {name=l100 sig_type=std_logic lab=RB14}
T {unit, min L for head share} 420 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 -230 0 0 {name=RB14 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -260 0 1 {name=l101 sig_type=std_logic lab=RB14}
C {lab_pin.sym} 600 -200 0 1 {name=l102 sig_type=std_logic lab=RB15}
T {unit, min L for head share} 620 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 -230 0 0 {name=RB15 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -260 0 1 {name=l103 sig_type=std_logic lab=RB15}
C {lab_pin.sym} 800 -200 0 1 {name=l104 sig_type=std_logic lab=RB16}
T {unit, min L for head share} 820 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 -230 0 0 {name=RB16 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -260 0 1 {name=l105 sig_type=std_logic lab=RB16}
C {lab_pin.sym} 1000 -200 0 1 {name=l106 sig_type=std_logic lab=RB17}
T {unit, min L for head share} 1020 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 -230 0 0 {name=RB17 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -260 0 1 {name=l107 sig_type=std_logic lab=RB17}
C {lab_pin.sym} 1200 -200 0 1 {name=l108 sig_type=std_logic lab=RB18}
T {unit, min L for head share} 1220 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 -230 0 0 {name=RB18 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -260 0 1 {name=l109 sig_type=std_logic lab=RB18}
C {lab_pin.sym} 1400 -200 0 1 {name=l110 sig_type=std_logic lab=RB19}
T {unit, min L for head share} 1420 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 -230 0 0 {name=RB19 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -260 0 1 {name=l111 sig_type=std_logic lab=RB19}
C {lab_pin.sym} 1600 -200 0 1 {name=l112 sig_type=std_logic lab=RB20}
T {unit, min L for head share} 1620 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 -230 0 0 {name=RB20 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -260 0 1 {name=l113 sig_type=std_logic lab=RB20}
C {lab_pin.sym} 1800 -200 0 1 {name=l114 sig_type=std_logic lab=RB21}
T {unit, min L for head share} 1820 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 -230 0 0 {name=RB21 w=0.725u l=1.38u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -260 0 1 {name=l115 sig_type=std_logic lab=RB21}
C {lab_pin.sym} 2000 -200 0 1 {name=l116 sig_type=std_logic lab=T0}
T {sets top step 4.8%} 2020 -190 0 0 0.15 0.15 {}
T {segment 0} -150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -50 0 0 {name=RS0_0 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 1 {name=l117 sig_type=std_logic lab=T0}
C {lab_pin.sym} 0 -20 0 1 {name=l118 sig_type=std_logic lab=T1}
T {LSB unit} 20 -10 0 0 0.15 0.15 {}
T {segment 1} -150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RS1_0 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l119 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 130 0 1 {name=l120 sig_type=std_logic lab=S1_1}
T {unit} 20 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RS1_1 w=0.725u l=1.0u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l121 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 200 130 0 1 {name=l122 sig_type=std_logic lab=T2}
T {stretches 13-14 step} 220 140 0 0 0.15 0.15 {}
T {segment 2} -150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=RS2_0 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l123 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 280 0 1 {name=l124 sig_type=std_logic lab=S2_1}
T {unit} 20 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 250 0 0 {name=RS2_1 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 1 {name=l125 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 200 280 0 1 {name=l126 sig_type=std_logic lab=S2_2}
T {unit} 220 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 250 0 0 {name=RS2_2 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 1 {name=l127 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 400 280 0 1 {name=l128 sig_type=std_logic lab=S2_3}
T {unit} 420 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 250 0 0 {name=RS2_3 w=0.725u l=1.125u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 1 {name=l129 sig_type=std_logic lab=S2_3}
C {lab_pin.sym} 600 280 0 1 {name=l130 sig_type=std_logic lab=T3}
T {stretches 11-12 step} 620 290 0 0 0.15 0.15 {}
T {segment 3} -150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RS3_0 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l131 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 430 0 1 {name=l132 sig_type=std_logic lab=S3_1}
T {unit} 20 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=RS3_1 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l133 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 200 430 0 1 {name=l134 sig_type=std_logic lab=S3_2}
T {unit} 220 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RS3_2 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l135 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 400 430 0 1 {name=l136 sig_type=std_logic lab=S3_3}
T {unit} 420 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=RS3_3 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l137 sig_type=std_logic lab=S3_3}
C {lab_pin.sym} 600 430 0 1 {name=l138 sig_type=std_logic lab=S3_4}
T {unit} 620 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RS3_4 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l139 sig_type=std_logic lab=S3_4}
C {lab_pin.sym} 800 430 0 1 {name=l140 sig_type=std_logic lab=S3_5}
T {unit} 820 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 400 0 0 {name=RS3_5 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=l141 sig_type=std_logic lab=S3_5}
C {lab_pin.sym} 1000 430 0 1 {name=l142 sig_type=std_logic lab=S3_6}
T {unit} 1020 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RS3_6 w=0.725u l=0.96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l143 sig_type=std_logic lab=S3_6}
C {lab_pin.sym} 1200 430 0 1 {name=l144 sig_type=std_logic lab=S3_7}
T {unit} 1220 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=RS3_7 w=0.725u l=1.46u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=l145 sig_type=std_logic lab=S3_7}
C {lab_pin.sym} 1400 430 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {stretches 7-8 step} 1420 440 0 0 0.15 0.15 {}
T {trim switches} 1800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -380 0 0 {name=MSW0 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -410 0 1 {name=l147 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2380 -380 0 0 {name=l148 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 2420 -350 0 1 {name=l149 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2420 -380 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {19 ohm, min L for low leakage} 2490 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -230 0 0 {name=MSW1 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -260 0 1 {name=l151 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2380 -230 0 0 {name=l152 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 2420 -200 0 1 {name=l153 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2420 -230 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {19 ohm, min L for low leakage} 2490 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=MSW2 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l155 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2380 -80 0 0 {name=l156 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2420 -50 0 1 {name=l157 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2420 -80 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {19 ohm, min L for low leakage} 2490 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 70 0 0 {name=MSW3 l=0.13u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 40 0 1 {name=l159 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2380 70 0 0 {name=l160 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2420 100 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 70 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {19 ohm, min L for low leakage} 2490 60 0 0 0.2 0.2 {}
C {ipin.sym} -700 -1010 0 0 {name=p9 lab=EN}
T {Power-down: EN low holds every line
-----------------------------------} 3100 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1180 0 0 {name=MEP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -1210 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3080 -1180 0 0 {name=l164 lab=EN}
C {lab_pin.sym} 3120 -1150 0 1 {name=l165 lab=ENB}
C {lab_pin.sym} 3120 -1180 0 1 {name=l166 lab=VDD}
T {EN inverter} 3140 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1030 0 0 {name=MEN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1060 0 1 {name=l167 lab=ENB}
C {lab_pin.sym} 3080 -1030 0 0 {name=l168 lab=EN}
C {lab_pin.sym} 3120 -1000 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3120 -1030 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -1180 0 0 {name=MSUE l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 -1210 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 3530 -1180 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} 3570 -1150 0 1 {name=l173 lab=SUS}
C {lab_pin.sym} 3570 -1180 0 1 {name=l174 lab=VDD}
T {cuts the sense path asleep} 3590 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 -1030 0 0 {name=MCSU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3570 -1060 0 1 {name=l175 lab=SU}
C {lab_pin.sym} 3530 -1030 0 0 {name=l176 lab=ENB}
C {lab_pin.sym} 3570 -1000 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 3570 -1030 0 1 {name=l178 lab=VSS}
T {start-up held off asleep} 3590 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -1180 0 0 {name=MCGN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -1210 0 1 {name=l179 lab=VGN}
C {lab_pin.sym} 3980 -1180 0 0 {name=l180 lab=ENB}
C {lab_pin.sym} 4020 -1150 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 4020 -1180 0 1 {name=l182 lab=VSS}
T {VGN from below} 4040 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -1030 0 0 {name=MCNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -1060 0 1 {name=l183 lab=VNC}
C {lab_pin.sym} 3980 -1030 0 0 {name=l184 lab=ENB}
C {lab_pin.sym} 4020 -1000 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 4020 -1030 0 1 {name=l186 lab=VSS}
T {VNC from below} 4040 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 -1180 0 0 {name=MCPG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4470 -1210 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 4430 -1180 0 0 {name=l188 lab=EN}
C {lab_pin.sym} 4470 -1150 0 1 {name=l189 lab=VPG}
C {lab_pin.sym} 4470 -1180 0 1 {name=l190 lab=VDD}
T {VPG from above} 4490 -1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 -1030 0 0 {name=MCPC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4470 -1060 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 4430 -1030 0 0 {name=l192 lab=EN}
C {lab_pin.sym} 4470 -1000 0 1 {name=l193 lab=VPC}
C {lab_pin.sym} 4470 -1030 0 1 {name=l194 lab=VDD}
T {VPC from above} 4490 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -1180 0 0 {name=MCDAC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -1210 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 4880 -1180 0 0 {name=l196 lab=EN}
C {lab_pin.sym} 4920 -1150 0 1 {name=l197 lab=IREF_DAC}
C {lab_pin.sym} 4920 -1180 0 1 {name=l198 lab=VDD}
T {VBP at VDD: every unit off} 4940 -1190 0 0 0.2 0.2 {}
