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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDET l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RBLB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DET}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {wide, so det rises within about 40 ps of rblb falling past the threshold} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNDET l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=DET}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=RBLB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {weak, so det trips as soon as mpdet conducts, and resets det once rblb is restored} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPSLOW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=RBLB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=SLOW}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {a third of mpdet: slow rises one trim step after det} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNSLOW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=SLOW}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=RBLB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {resets slow and the switched steps once rblb is restored} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNFAST l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=SAEB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=DET}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=NA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {code 0: det pulls saeb down, wide so det needs little swing} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNENA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=T1B}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {static enable at code 0, wide so it adds little to the stack} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNSLOWA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=SAEB}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=SLOW}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {code 1 and up: slow pulls saeb down} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPFAST l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=DET}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=PA}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDD}
T {restores saeb after the read} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPENA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=T1B}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=PA}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VDD}
T {restores saeb at code 1 and up} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPSLOWA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=PA}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=SLOW}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=SAEB}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VDD}
T {in series with the restore pair, off once slow has risen} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPDRV l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=SAEB}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=VDD}
T {16 sense amplifiers, their wire and the control, near 100 fF} 1660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNDRV l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=SAE}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=SAEB}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSW2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=SLOW}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=T2}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=LOAD2}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
T {switch, small so its junction adds little to slow at code 1} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CSTEP2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l53 lab=LOAD2}
C {lab_pin.sym} 400 430 0 0 {name=l54 lab=VSS}
T {54 fF, about 70 ps of sense delay a step at tt} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSW3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l55 lab=SLOW}
C {lab_pin.sym} 780 400 0 0 {name=l56 lab=T3}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=LOAD3}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CSTEP3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l59 lab=LOAD3}
C {lab_pin.sym} 1200 430 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSW4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l61 lab=SLOW}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=T4}
C {lab_pin.sym} 1620 430 0 0 {name=l63 lab=LOAD4}
C {lab_pin.sym} 1620 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CSTEP4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l65 lab=LOAD4}
C {lab_pin.sym} 2000 430 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSW5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=SLOW}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=T5}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=LOAD5}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CSTEP5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l71 lab=LOAD5}
C {lab_pin.sym} 400 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MSW6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=SLOW}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=T6}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=LOAD6}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CSTEP6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l77 lab=LOAD6}
C {lab_pin.sym} 1200 630 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSW7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l79 lab=SLOW}
C {lab_pin.sym} 1580 600 0 0 {name=l80 lab=T7}
C {lab_pin.sym} 1620 630 0 0 {name=l81 lab=LOAD7}
C {lab_pin.sym} 1620 600 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CSTEP7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l83 lab=LOAD7}
C {lab_pin.sym} 2000 630 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPT1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=TRIM0}
C {lab_pin.sym} 20 830 0 0 {name=l87 lab=T1P1}
C {lab_pin.sym} 20 800 0 0 {name=l88 lab=VDD}
T {t1, code 1 and up: static decode, minimum sizes} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPT1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l89 lab=T1P1}
C {lab_pin.sym} 380 800 0 0 {name=l90 lab=TRIM1}
C {lab_pin.sym} 420 830 0 0 {name=l91 lab=T1P2}
C {lab_pin.sym} 420 800 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPT1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l93 lab=T1P2}
C {lab_pin.sym} 780 800 0 0 {name=l94 lab=TRIM2}
C {lab_pin.sym} 820 830 0 0 {name=l95 lab=T1B}
C {lab_pin.sym} 820 800 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNT1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l97 lab=T1B}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=TRIM0}
C {lab_pin.sym} 1220 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNT1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l101 lab=T1B}
C {lab_pin.sym} 1580 800 0 0 {name=l102 lab=TRIM1}
C {lab_pin.sym} 1620 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNT1C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l105 lab=T1B}
C {lab_pin.sym} 1980 800 0 0 {name=l106 lab=TRIM2}
C {lab_pin.sym} 2020 830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=T1B}
C {lab_pin.sym} 20 1030 0 0 {name=l111 lab=T1}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l113 lab=T1}
C {lab_pin.sym} 380 1000 0 0 {name=l114 lab=T1B}
C {lab_pin.sym} 420 1030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPT2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l118 lab=TRIM1}
C {lab_pin.sym} 820 1030 0 0 {name=l119 lab=T2P1}
C {lab_pin.sym} 820 1000 0 0 {name=l120 lab=VDD}
T {t2, code 2 and up} 860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPT2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l121 lab=T2P1}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=TRIM2}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=T2B}
C {lab_pin.sym} 1220 1000 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNT2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l125 lab=T2B}
C {lab_pin.sym} 1580 1000 0 0 {name=l126 lab=TRIM1}
C {lab_pin.sym} 1620 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNT2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l129 lab=T2B}
C {lab_pin.sym} 1980 1000 0 0 {name=l130 lab=TRIM2}
C {lab_pin.sym} 2020 1030 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=T2B}
C {lab_pin.sym} 20 1230 0 0 {name=l135 lab=T2}
C {lab_pin.sym} 20 1200 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l137 lab=T2}
C {lab_pin.sym} 380 1200 0 0 {name=l138 lab=T2B}
C {lab_pin.sym} 420 1230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPT3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l142 lab=TRIM2}
C {lab_pin.sym} 820 1230 0 0 {name=l143 lab=T3P1}
C {lab_pin.sym} 820 1200 0 0 {name=l144 lab=VDD}
T {t3, code 3 and up} 860 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPT3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=T3P1}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=TRIM1}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=T3B}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPT3C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l149 lab=T3P1}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 lab=TRIM0}
C {lab_pin.sym} 1620 1230 0 0 {name=l151 lab=T3B}
C {lab_pin.sym} 1620 1200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNT3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l153 lab=T3B}
C {lab_pin.sym} 1980 1200 0 0 {name=l154 lab=TRIM2}
C {lab_pin.sym} 2020 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNT3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l157 lab=T3B}
C {lab_pin.sym} -20 1400 0 0 {name=l158 lab=TRIM1}
C {lab_pin.sym} 20 1430 0 0 {name=l159 lab=T3N1}
C {lab_pin.sym} 20 1400 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNT3C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l161 lab=T3N1}
C {lab_pin.sym} 380 1400 0 0 {name=l162 lab=TRIM0}
C {lab_pin.sym} 420 1430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l166 lab=T3B}
C {lab_pin.sym} 820 1430 0 0 {name=l167 lab=T3}
C {lab_pin.sym} 820 1400 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l169 lab=T3}
C {lab_pin.sym} 1180 1400 0 0 {name=l170 lab=T3B}
C {lab_pin.sym} 1220 1430 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPT4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l174 lab=TRIM2}
C {lab_pin.sym} 1620 1430 0 0 {name=l175 lab=T4B}
C {lab_pin.sym} 1620 1400 0 0 {name=l176 lab=VDD}
T {t4, code 4 and up} 1660 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNT4A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l177 lab=T4B}
C {lab_pin.sym} 1980 1400 0 0 {name=l178 lab=TRIM2}
C {lab_pin.sym} 2020 1430 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l182 lab=T4B}
C {lab_pin.sym} 20 1630 0 0 {name=l183 lab=T4}
C {lab_pin.sym} 20 1600 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l185 lab=T4}
C {lab_pin.sym} 380 1600 0 0 {name=l186 lab=T4B}
C {lab_pin.sym} 420 1630 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNT5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l189 lab=T5B}
C {lab_pin.sym} 780 1600 0 0 {name=l190 lab=TRIM2}
C {lab_pin.sym} 820 1630 0 0 {name=l191 lab=T5N1}
C {lab_pin.sym} 820 1600 0 0 {name=l192 lab=VSS}
T {t5, code 5 and up} 860 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNT5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l193 lab=T5N1}
C {lab_pin.sym} 1180 1600 0 0 {name=l194 lab=TRIM1}
C {lab_pin.sym} 1220 1630 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MNT5C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l197 lab=T5N1}
C {lab_pin.sym} 1580 1600 0 0 {name=l198 lab=TRIM0}
C {lab_pin.sym} 1620 1630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MPT5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l202 lab=TRIM2}
C {lab_pin.sym} 2020 1630 0 0 {name=l203 lab=T5B}
C {lab_pin.sym} 2020 1600 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPT5B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l205 lab=T5P1}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=TRIM1}
C {lab_pin.sym} 20 1830 0 0 {name=l207 lab=T5B}
C {lab_pin.sym} 20 1800 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPT5C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l210 lab=TRIM0}
C {lab_pin.sym} 420 1830 0 0 {name=l211 lab=T5P1}
C {lab_pin.sym} 420 1800 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l214 lab=T5B}
C {lab_pin.sym} 820 1830 0 0 {name=l215 lab=T5}
C {lab_pin.sym} 820 1800 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNT5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l217 lab=T5}
C {lab_pin.sym} 1180 1800 0 0 {name=l218 lab=T5B}
C {lab_pin.sym} 1220 1830 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNT6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l221 lab=T6B}
C {lab_pin.sym} 1580 1800 0 0 {name=l222 lab=TRIM2}
C {lab_pin.sym} 1620 1830 0 0 {name=l223 lab=T6N1}
C {lab_pin.sym} 1620 1800 0 0 {name=l224 lab=VSS}
T {t6, code 6 and up} 1660 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MNT6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l225 lab=T6N1}
C {lab_pin.sym} 1980 1800 0 0 {name=l226 lab=TRIM1}
C {lab_pin.sym} 2020 1830 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPT6A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l230 lab=TRIM2}
C {lab_pin.sym} 20 2030 0 0 {name=l231 lab=T6B}
C {lab_pin.sym} 20 2000 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPT6B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=l234 lab=TRIM1}
C {lab_pin.sym} 420 2030 0 0 {name=l235 lab=T6B}
C {lab_pin.sym} 420 2000 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPT6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 780 2000 0 0 {name=l238 lab=T6B}
C {lab_pin.sym} 820 2030 0 0 {name=l239 lab=T6}
C {lab_pin.sym} 820 2000 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNT6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l241 lab=T6}
C {lab_pin.sym} 1180 2000 0 0 {name=l242 lab=T6B}
C {lab_pin.sym} 1220 2030 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MNT7A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l245 lab=T7B}
C {lab_pin.sym} 1580 2000 0 0 {name=l246 lab=TRIM2}
C {lab_pin.sym} 1620 2030 0 0 {name=l247 lab=T7N1}
C {lab_pin.sym} 1620 2000 0 0 {name=l248 lab=VSS}
T {t7, code 7} 1660 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MNT7B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l249 lab=T7N1}
C {lab_pin.sym} 1980 2000 0 0 {name=l250 lab=TRIM1}
C {lab_pin.sym} 2020 2030 0 0 {name=l251 lab=T7N2}
C {lab_pin.sym} 2020 2000 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNT7C l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l253 lab=T7N2}
C {lab_pin.sym} -20 2200 0 0 {name=l254 lab=TRIM0}
C {lab_pin.sym} 20 2230 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MPT7A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 380 2200 0 0 {name=l258 lab=TRIM2}
C {lab_pin.sym} 420 2230 0 0 {name=l259 lab=T7B}
C {lab_pin.sym} 420 2200 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPT7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 780 2200 0 0 {name=l262 lab=TRIM1}
C {lab_pin.sym} 820 2230 0 0 {name=l263 lab=T7B}
C {lab_pin.sym} 820 2200 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MPT7C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l266 lab=TRIM0}
C {lab_pin.sym} 1220 2230 0 0 {name=l267 lab=T7B}
C {lab_pin.sym} 1220 2200 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPT7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 1580 2200 0 0 {name=l270 lab=T7B}
C {lab_pin.sym} 1620 2230 0 0 {name=l271 lab=T7}
C {lab_pin.sym} 1620 2200 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MNT7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=l273 lab=T7}
C {lab_pin.sym} 1980 2200 0 0 {name=l274 lab=T7B}
C {lab_pin.sym} 2020 2230 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 2020 2200 0 0 {name=l276 lab=VSS}
