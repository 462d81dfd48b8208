v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=RBLB}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=TRIM2}
C {opin.sym} -600 -480 0 0 {name=p4 lab=SAE}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDET l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RBLB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DET}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {detector, wide so det rises fast once rblb falls} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNDET l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=DET}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=RBLB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {weak, so det trips early, and resets det once rblb is restored} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPDRV0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=DET}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=SAEB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {sae driver, taper of about 4} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNDRV0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=SAEB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=DET}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPDRV1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=SAEB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=SAE}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {16 sense amplifiers, their wire and the control, near 100 fF} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNDRV1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=SAE}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=SAEB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=DET}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=T1}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=LOAD1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {switch, small so its junction adds little to det at code 0} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CSTEP1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l29 lab=LOAD1}
C {lab_pin.sym} 400 230 0 0 {name=l30 lab=VSS}
T {24 fF, about 23 ps of delay a step at tt} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l31 lab=DET}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=T2}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=LOAD2}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CSTEP2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l35 lab=LOAD2}
C {lab_pin.sym} 1200 230 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MSW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 lab=DET}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=T3}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=LOAD3}
C {lab_pin.sym} 1620 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CSTEP3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l41 lab=LOAD3}
C {lab_pin.sym} 2000 230 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSW4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=DET}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=T4}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=LOAD4}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CSTEP4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=LOAD4}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSW5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=DET}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=T5}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=LOAD5}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CSTEP5 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l53 lab=LOAD5}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSW6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l55 lab=DET}
C {lab_pin.sym} 1580 400 0 0 {name=l56 lab=T6}
C {lab_pin.sym} 1620 430 0 0 {name=l57 lab=LOAD6}
C {lab_pin.sym} 1620 400 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CSTEP6 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l59 lab=LOAD6}
C {lab_pin.sym} 2000 430 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSW7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=DET}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=T7}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=LOAD7}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CSTEP7 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=LOAD7}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPT1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=TRIM0}
C {lab_pin.sym} 820 630 0 0 {name=l69 lab=T1P1}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=VDD}
T {t1, code 1 and up: static decode, minimum sizes} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPT1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=T1P1}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=TRIM1}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=T1P2}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPT1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=T1P2}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=TRIM2}
C {lab_pin.sym} 1620 630 0 0 {name=l77 lab=T1B}
C {lab_pin.sym} 1620 600 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNT1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=T1B}
C {lab_pin.sym} 1980 600 0 0 {name=l80 lab=TRIM0}
C {lab_pin.sym} 2020 630 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNT1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=T1B}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=TRIM1}
C {lab_pin.sym} 20 830 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNT1C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l87 lab=T1B}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=TRIM2}
C {lab_pin.sym} 420 830 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l92 lab=T1B}
C {lab_pin.sym} 820 830 0 0 {name=l93 lab=T1}
C {lab_pin.sym} 820 800 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l95 lab=T1}
C {lab_pin.sym} 1180 800 0 0 {name=l96 lab=T1B}
C {lab_pin.sym} 1220 830 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPT2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l100 lab=TRIM1}
C {lab_pin.sym} 1620 830 0 0 {name=l101 lab=T2P1}
C {lab_pin.sym} 1620 800 0 0 {name=l102 lab=VDD}
T {t2, code 2 and up} 1660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPT2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l103 lab=T2P1}
C {lab_pin.sym} 1980 800 0 0 {name=l104 lab=TRIM2}
C {lab_pin.sym} 2020 830 0 0 {name=l105 lab=T2B}
C {lab_pin.sym} 2020 800 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNT2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l107 lab=T2B}
C {lab_pin.sym} -20 1000 0 0 {name=l108 lab=TRIM1}
C {lab_pin.sym} 20 1030 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNT2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l111 lab=T2B}
C {lab_pin.sym} 380 1000 0 0 {name=l112 lab=TRIM2}
C {lab_pin.sym} 420 1030 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l116 lab=T2B}
C {lab_pin.sym} 820 1030 0 0 {name=l117 lab=T2}
C {lab_pin.sym} 820 1000 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l119 lab=T2}
C {lab_pin.sym} 1180 1000 0 0 {name=l120 lab=T2B}
C {lab_pin.sym} 1220 1030 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPT3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l124 lab=TRIM2}
C {lab_pin.sym} 1620 1030 0 0 {name=l125 lab=T3P1}
C {lab_pin.sym} 1620 1000 0 0 {name=l126 lab=VDD}
T {t3, code 3 and up} 1660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPT3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l127 lab=T3P1}
C {lab_pin.sym} 1980 1000 0 0 {name=l128 lab=TRIM1}
C {lab_pin.sym} 2020 1030 0 0 {name=l129 lab=T3B}
C {lab_pin.sym} 2020 1000 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPT3C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l131 lab=T3P1}
C {lab_pin.sym} -20 1200 0 0 {name=l132 lab=TRIM0}
C {lab_pin.sym} 20 1230 0 0 {name=l133 lab=T3B}
C {lab_pin.sym} 20 1200 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNT3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l135 lab=T3B}
C {lab_pin.sym} 380 1200 0 0 {name=l136 lab=TRIM2}
C {lab_pin.sym} 420 1230 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNT3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l139 lab=T3B}
C {lab_pin.sym} 780 1200 0 0 {name=l140 lab=TRIM1}
C {lab_pin.sym} 820 1230 0 0 {name=l141 lab=T3N1}
C {lab_pin.sym} 820 1200 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNT3C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l143 lab=T3N1}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 lab=TRIM0}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l148 lab=T3B}
C {lab_pin.sym} 1620 1230 0 0 {name=l149 lab=T3}
C {lab_pin.sym} 1620 1200 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l151 lab=T3}
C {lab_pin.sym} 1980 1200 0 0 {name=l152 lab=T3B}
C {lab_pin.sym} 2020 1230 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPT4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l156 lab=TRIM2}
C {lab_pin.sym} 20 1430 0 0 {name=l157 lab=T4B}
C {lab_pin.sym} 20 1400 0 0 {name=l158 lab=VDD}
T {t4, code 4 and up} 60 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNT4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l159 lab=T4B}
C {lab_pin.sym} 380 1400 0 0 {name=l160 lab=TRIM2}
C {lab_pin.sym} 420 1430 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l164 lab=T4B}
C {lab_pin.sym} 820 1430 0 0 {name=l165 lab=T4}
C {lab_pin.sym} 820 1400 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l167 lab=T4}
C {lab_pin.sym} 1180 1400 0 0 {name=l168 lab=T4B}
C {lab_pin.sym} 1220 1430 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNT5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l171 lab=T5B}
C {lab_pin.sym} 1580 1400 0 0 {name=l172 lab=TRIM2}
C {lab_pin.sym} 1620 1430 0 0 {name=l173 lab=T5N1}
C {lab_pin.sym} 1620 1400 0 0 {name=l174 lab=VSS}
T {t5, code 5 and up} 1660 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNT5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l175 lab=T5N1}
C {lab_pin.sym} 1980 1400 0 0 {name=l176 lab=TRIM1}
C {lab_pin.sym} 2020 1430 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNT5C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l179 lab=T5N1}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=TRIM0}
C {lab_pin.sym} 20 1630 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPT5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l184 lab=TRIM2}
C {lab_pin.sym} 420 1630 0 0 {name=l185 lab=T5B}
C {lab_pin.sym} 420 1600 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPT5B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l187 lab=T5P1}
C {lab_pin.sym} 780 1600 0 0 {name=l188 lab=TRIM1}
C {lab_pin.sym} 820 1630 0 0 {name=l189 lab=T5B}
C {lab_pin.sym} 820 1600 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPT5C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l192 lab=TRIM0}
C {lab_pin.sym} 1220 1630 0 0 {name=l193 lab=T5P1}
C {lab_pin.sym} 1220 1600 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l196 lab=T5B}
C {lab_pin.sym} 1620 1630 0 0 {name=l197 lab=T5}
C {lab_pin.sym} 1620 1600 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MNT5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l199 lab=T5}
C {lab_pin.sym} 1980 1600 0 0 {name=l200 lab=T5B}
C {lab_pin.sym} 2020 1630 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2020 1600 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNT6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l203 lab=T6B}
C {lab_pin.sym} -20 1800 0 0 {name=l204 lab=TRIM2}
C {lab_pin.sym} 20 1830 0 0 {name=l205 lab=T6N1}
C {lab_pin.sym} 20 1800 0 0 {name=l206 lab=VSS}
T {t6, code 6 and up} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNT6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l207 lab=T6N1}
C {lab_pin.sym} 380 1800 0 0 {name=l208 lab=TRIM1}
C {lab_pin.sym} 420 1830 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPT6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l212 lab=TRIM2}
C {lab_pin.sym} 820 1830 0 0 {name=l213 lab=T6B}
C {lab_pin.sym} 820 1800 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPT6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l216 lab=TRIM1}
C {lab_pin.sym} 1220 1830 0 0 {name=l217 lab=T6B}
C {lab_pin.sym} 1220 1800 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPT6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l220 lab=T6B}
C {lab_pin.sym} 1620 1830 0 0 {name=l221 lab=T6}
C {lab_pin.sym} 1620 1800 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MNT6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l223 lab=T6}
C {lab_pin.sym} 1980 1800 0 0 {name=l224 lab=T6B}
C {lab_pin.sym} 2020 1830 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNT7A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l227 lab=T7B}
C {lab_pin.sym} -20 2000 0 0 {name=l228 lab=TRIM2}
C {lab_pin.sym} 20 2030 0 0 {name=l229 lab=T7N1}
C {lab_pin.sym} 20 2000 0 0 {name=l230 lab=VSS}
T {t7, code 7} 60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MNT7B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l231 lab=T7N1}
C {lab_pin.sym} 380 2000 0 0 {name=l232 lab=TRIM1}
C {lab_pin.sym} 420 2030 0 0 {name=l233 lab=T7N2}
C {lab_pin.sym} 420 2000 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNT7C l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l235 lab=T7N2}
C {lab_pin.sym} 780 2000 0 0 {name=l236 lab=TRIM0}
C {lab_pin.sym} 820 2030 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPT7A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l240 lab=TRIM2}
C {lab_pin.sym} 1220 2030 0 0 {name=l241 lab=T7B}
C {lab_pin.sym} 1220 2000 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MPT7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 1580 2000 0 0 {name=l244 lab=TRIM1}
C {lab_pin.sym} 1620 2030 0 0 {name=l245 lab=T7B}
C {lab_pin.sym} 1620 2000 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPT7C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l248 lab=TRIM0}
C {lab_pin.sym} 2020 2030 0 0 {name=l249 lab=T7B}
C {lab_pin.sym} 2020 2000 0 0 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPT7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l252 lab=T7B}
C {lab_pin.sym} 20 2230 0 0 {name=l253 lab=T7}
C {lab_pin.sym} 20 2200 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNT7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l255 lab=T7}
C {lab_pin.sym} 380 2200 0 0 {name=l256 lab=T7B}
C {lab_pin.sym} 420 2230 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 420 2200 0 0 {name=l258 lab=VSS}
