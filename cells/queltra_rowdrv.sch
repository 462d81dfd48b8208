v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=A0}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=A1}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=A2}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=A3}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=WLEN}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=RDEN}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=WREN}
C {opin.sym} -600 -190 0 0 {name=p7 lab=WL}
C {opin.sym} -600 -160 0 0 {name=p8 lab=RWL}
C {opin.sym} -600 -130 0 0 {name=p9 lab=FB}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -70 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=A0}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {row select, loads only the sel inverter} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=A1}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=SELB}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=A2}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=A3}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=SELB}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=A0}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
T {four in series, so twice the pmos width} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=S1}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=S2}
C {lab_pin.sym} -20 100 0 0 {name=l23 lab=A1}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=S2}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=S3}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=A2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=S3}
C {lab_pin.sym} 20 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=A3}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l34 lab=SEL}
C {lab_pin.sym} 380 -400 0 0 {name=l35 lab=SELB}
C {lab_pin.sym} 420 -400 0 0 {name=l36 lab=VDD}
T {drives three nand2 inputs} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 420 -270 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l39 lab=SELB}
C {lab_pin.sym} 420 -300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -370 0 0 {name=l42 lab=WLB}
C {lab_pin.sym} 780 -400 0 0 {name=l43 lab=SEL}
C {lab_pin.sym} 820 -400 0 0 {name=l44 lab=VDD}
T {wl gate} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l46 lab=WLB}
C {lab_pin.sym} 780 -300 0 0 {name=l47 lab=WLEN}
C {lab_pin.sym} 820 -300 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l49 lab=WLB}
C {lab_pin.sym} 820 -170 0 0 {name=l50 lab=S4}
C {lab_pin.sym} 780 -200 0 0 {name=l51 lab=SEL}
C {lab_pin.sym} 820 -200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l53 lab=S4}
C {lab_pin.sym} 820 -70 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l55 lab=WLEN}
C {lab_pin.sym} 820 -100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MP8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l58 lab=WL}
C {lab_pin.sym} 1180 -400 0 0 {name=l59 lab=WLB}
C {lab_pin.sym} 1220 -400 0 0 {name=l60 lab=VDD}
T {wl driver: 16 long n3 gates and 80 um of metal3, near 200 fF} 1260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l61 lab=WL}
C {lab_pin.sym} 1220 -270 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=l63 lab=WLB}
C {lab_pin.sym} 1220 -300 0 0 {name=l64 lab=VSS}
T {fast fall ends the write before fb rises} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l66 lab=RWLB}
C {lab_pin.sym} 780 0 0 0 {name=l67 lab=SEL}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=VDD}
T {rwl gate} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l70 lab=RWLB}
C {lab_pin.sym} 780 100 0 0 {name=l71 lab=RDEN}
C {lab_pin.sym} 820 100 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l73 lab=RWLB}
C {lab_pin.sym} 820 230 0 0 {name=l74 lab=S5}
C {lab_pin.sym} 780 200 0 0 {name=l75 lab=SEL}
C {lab_pin.sym} 820 200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l77 lab=S5}
C {lab_pin.sym} 820 330 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l79 lab=RDEN}
C {lab_pin.sym} 820 300 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l82 lab=RWL}
C {lab_pin.sym} 1180 0 0 0 {name=l83 lab=RWLB}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=VDD}
T {rwl driver: 16 n4 gates, near 60 fF} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l85 lab=RWL}
C {lab_pin.sym} 1220 130 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1180 100 0 0 {name=l87 lab=RWLB}
C {lab_pin.sym} 1220 100 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l90 lab=FB}
C {lab_pin.sym} 1580 -400 0 0 {name=l91 lab=SEL}
C {lab_pin.sym} 1620 -400 0 0 {name=l92 lab=VDD}
T {fb must rise fast after the wordline falls} 1660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1620 -270 0 0 {name=l94 lab=FB}
C {lab_pin.sym} 1580 -300 0 0 {name=l95 lab=WREN}
C {lab_pin.sym} 1620 -300 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MN12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l97 lab=FB}
C {lab_pin.sym} 1620 -170 0 0 {name=l98 lab=S6}
C {lab_pin.sym} 1580 -200 0 0 {name=l99 lab=SEL}
C {lab_pin.sym} 1620 -200 0 0 {name=l100 lab=VSS}
T {16 n5 gates, near 70 fF} 1660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l101 lab=S6}
C {lab_pin.sym} 1620 -70 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l103 lab=WREN}
C {lab_pin.sym} 1620 -100 0 0 {name=l104 lab=VSS}
