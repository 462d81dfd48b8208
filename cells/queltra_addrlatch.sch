v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=D0}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=D1}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=D2}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=D3}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D4}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=G}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=GB}
C {opin.sym} -600 -190 0 0 {name=p7 lab=Q0}
C {opin.sym} -600 -160 0 0 {name=p8 lab=Q1}
C {opin.sym} -600 -130 0 0 {name=p9 lab=Q2}
C {opin.sym} -600 -100 0 0 {name=p10 lab=Q3}
C {opin.sym} -600 -70 0 0 {name=p11 lab=Q4}
C {opin.sym} -600 -40 0 0 {name=p12 lab=QB0}
C {opin.sym} -600 -10 0 0 {name=p13 lab=QB1}
C {opin.sym} -600 20 0 0 {name=p14 lab=QB2}
C {opin.sym} -600 50 0 0 {name=p15 lab=QB3}
C {opin.sym} -600 80 0 0 {name=p16 lab=QB4}
C {iopin.sym} -600 110 0 0 {name=p17 lab=VDD}
C {iopin.sym} -600 140 0 0 {name=p18 lab=VSS}
T {row of five latches on one clock pair, open while g is high, q follows d and qb follows q} -600 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MTN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l0 lab=D0}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=X0}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -400 0 0 {name=l3 lab=VSS}
T {input pass gate, minimum, as x has the whole low phase to follow d} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MTP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l4 lab=D0}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=X0}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=XB0}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=X0}
C {lab_pin.sym} 20 -200 0 0 {name=l11 lab=VDD}
T {storage inverter, minimum, so d sees little more than a kit latch's input} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l12 lab=XB0}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=X0}
C {lab_pin.sym} 20 -100 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=FP0}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=XB0}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=VDD}
T {clocked feedback, minimum, off while open so d never fights it} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MFPG0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l20 lab=FP0}
C {lab_pin.sym} 20 130 0 0 {name=l21 lab=X0}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=G}
C {lab_pin.sym} 20 100 0 0 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MFNG0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=X0}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=FN0}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=GB}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MFN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l28 lab=FN0}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=XB0}
C {lab_pin.sym} 20 300 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MQP0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=Q0}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=XB0}
C {lab_pin.sym} 20 400 0 0 {name=l35 lab=VDD}
T {as a kit latch's output, for a 35 fF address line} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MQN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l36 lab=Q0}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=XB0}
C {lab_pin.sym} 20 500 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MQBP0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=QB0}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=Q0}
C {lab_pin.sym} 20 600 0 0 {name=l43 lab=VDD}
T {as q, and qb may trail q as the decoder's enables stay low until the latch has closed} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MQBN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l44 lab=QB0}
C {lab_pin.sym} 20 730 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=Q0}
C {lab_pin.sym} 20 700 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MTN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l48 lab=D1}
C {lab_pin.sym} 420 -370 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 380 -400 0 0 {name=l50 lab=G}
C {lab_pin.sym} 420 -400 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MTP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l52 lab=D1}
C {lab_pin.sym} 420 -270 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 380 -300 0 0 {name=l54 lab=GB}
C {lab_pin.sym} 420 -300 0 0 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l57 lab=XB1}
C {lab_pin.sym} 380 -200 0 0 {name=l58 lab=X1}
C {lab_pin.sym} 420 -200 0 0 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l60 lab=XB1}
C {lab_pin.sym} 420 -70 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l62 lab=X1}
C {lab_pin.sym} 420 -100 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MFP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l65 lab=FP1}
C {lab_pin.sym} 380 0 0 0 {name=l66 lab=XB1}
C {lab_pin.sym} 420 0 0 0 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MFPG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l68 lab=FP1}
C {lab_pin.sym} 420 130 0 0 {name=l69 lab=X1}
C {lab_pin.sym} 380 100 0 0 {name=l70 lab=G}
C {lab_pin.sym} 420 100 0 0 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MFNG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l72 lab=X1}
C {lab_pin.sym} 420 230 0 0 {name=l73 lab=FN1}
C {lab_pin.sym} 380 200 0 0 {name=l74 lab=GB}
C {lab_pin.sym} 420 200 0 0 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MFN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l76 lab=FN1}
C {lab_pin.sym} 420 330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l78 lab=XB1}
C {lab_pin.sym} 420 300 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MQP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l81 lab=Q1}
C {lab_pin.sym} 380 400 0 0 {name=l82 lab=XB1}
C {lab_pin.sym} 420 400 0 0 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MQN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l84 lab=Q1}
C {lab_pin.sym} 420 530 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 380 500 0 0 {name=l86 lab=XB1}
C {lab_pin.sym} 420 500 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MQBP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 420 630 0 0 {name=l89 lab=QB1}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=Q1}
C {lab_pin.sym} 420 600 0 0 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MQBN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l92 lab=QB1}
C {lab_pin.sym} 420 730 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=l94 lab=Q1}
C {lab_pin.sym} 420 700 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MTN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l96 lab=D2}
C {lab_pin.sym} 820 -370 0 0 {name=l97 lab=X2}
C {lab_pin.sym} 780 -400 0 0 {name=l98 lab=G}
C {lab_pin.sym} 820 -400 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MTP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l100 lab=D2}
C {lab_pin.sym} 820 -270 0 0 {name=l101 lab=X2}
C {lab_pin.sym} 780 -300 0 0 {name=l102 lab=GB}
C {lab_pin.sym} 820 -300 0 0 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l105 lab=XB2}
C {lab_pin.sym} 780 -200 0 0 {name=l106 lab=X2}
C {lab_pin.sym} 820 -200 0 0 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l108 lab=XB2}
C {lab_pin.sym} 820 -70 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l110 lab=X2}
C {lab_pin.sym} 820 -100 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l113 lab=FP2}
C {lab_pin.sym} 780 0 0 0 {name=l114 lab=XB2}
C {lab_pin.sym} 820 0 0 0 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MFPG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l116 lab=FP2}
C {lab_pin.sym} 820 130 0 0 {name=l117 lab=X2}
C {lab_pin.sym} 780 100 0 0 {name=l118 lab=G}
C {lab_pin.sym} 820 100 0 0 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MFNG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l120 lab=X2}
C {lab_pin.sym} 820 230 0 0 {name=l121 lab=FN2}
C {lab_pin.sym} 780 200 0 0 {name=l122 lab=GB}
C {lab_pin.sym} 820 200 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MFN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l124 lab=FN2}
C {lab_pin.sym} 820 330 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l126 lab=XB2}
C {lab_pin.sym} 820 300 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MQP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l129 lab=Q2}
C {lab_pin.sym} 780 400 0 0 {name=l130 lab=XB2}
C {lab_pin.sym} 820 400 0 0 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MQN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l132 lab=Q2}
C {lab_pin.sym} 820 530 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 780 500 0 0 {name=l134 lab=XB2}
C {lab_pin.sym} 820 500 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MQBP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l137 lab=QB2}
C {lab_pin.sym} 780 600 0 0 {name=l138 lab=Q2}
C {lab_pin.sym} 820 600 0 0 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MQBN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l140 lab=QB2}
C {lab_pin.sym} 820 730 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l142 lab=Q2}
C {lab_pin.sym} 820 700 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MTN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l144 lab=D3}
C {lab_pin.sym} 1220 -370 0 0 {name=l145 lab=X3}
C {lab_pin.sym} 1180 -400 0 0 {name=l146 lab=G}
C {lab_pin.sym} 1220 -400 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MTP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l148 lab=D3}
C {lab_pin.sym} 1220 -270 0 0 {name=l149 lab=X3}
C {lab_pin.sym} 1180 -300 0 0 {name=l150 lab=GB}
C {lab_pin.sym} 1220 -300 0 0 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l153 lab=XB3}
C {lab_pin.sym} 1180 -200 0 0 {name=l154 lab=X3}
C {lab_pin.sym} 1220 -200 0 0 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l156 lab=XB3}
C {lab_pin.sym} 1220 -70 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=l158 lab=X3}
C {lab_pin.sym} 1220 -100 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MFP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l161 lab=FP3}
C {lab_pin.sym} 1180 0 0 0 {name=l162 lab=XB3}
C {lab_pin.sym} 1220 0 0 0 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MFPG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l164 lab=FP3}
C {lab_pin.sym} 1220 130 0 0 {name=l165 lab=X3}
C {lab_pin.sym} 1180 100 0 0 {name=l166 lab=G}
C {lab_pin.sym} 1220 100 0 0 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MFNG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l168 lab=X3}
C {lab_pin.sym} 1220 230 0 0 {name=l169 lab=FN3}
C {lab_pin.sym} 1180 200 0 0 {name=l170 lab=GB}
C {lab_pin.sym} 1220 200 0 0 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MFN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l172 lab=FN3}
C {lab_pin.sym} 1220 330 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l174 lab=XB3}
C {lab_pin.sym} 1220 300 0 0 {name=l175 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MQP3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l177 lab=Q3}
C {lab_pin.sym} 1180 400 0 0 {name=l178 lab=XB3}
C {lab_pin.sym} 1220 400 0 0 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MQN3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l180 lab=Q3}
C {lab_pin.sym} 1220 530 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l182 lab=XB3}
C {lab_pin.sym} 1220 500 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MQBP3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l185 lab=QB3}
C {lab_pin.sym} 1180 600 0 0 {name=l186 lab=Q3}
C {lab_pin.sym} 1220 600 0 0 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MQBN3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l188 lab=QB3}
C {lab_pin.sym} 1220 730 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l190 lab=Q3}
C {lab_pin.sym} 1220 700 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MTN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l192 lab=D4}
C {lab_pin.sym} 1620 -370 0 0 {name=l193 lab=X4}
C {lab_pin.sym} 1580 -400 0 0 {name=l194 lab=G}
C {lab_pin.sym} 1620 -400 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MTP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l196 lab=D4}
C {lab_pin.sym} 1620 -270 0 0 {name=l197 lab=X4}
C {lab_pin.sym} 1580 -300 0 0 {name=l198 lab=GB}
C {lab_pin.sym} 1620 -300 0 0 {name=l199 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1620 -170 0 0 {name=l201 lab=XB4}
C {lab_pin.sym} 1580 -200 0 0 {name=l202 lab=X4}
C {lab_pin.sym} 1620 -200 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l204 lab=XB4}
C {lab_pin.sym} 1620 -70 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l206 lab=X4}
C {lab_pin.sym} 1620 -100 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MFP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l209 lab=FP4}
C {lab_pin.sym} 1580 0 0 0 {name=l210 lab=XB4}
C {lab_pin.sym} 1620 0 0 0 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MFPG4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l212 lab=FP4}
C {lab_pin.sym} 1620 130 0 0 {name=l213 lab=X4}
C {lab_pin.sym} 1580 100 0 0 {name=l214 lab=G}
C {lab_pin.sym} 1620 100 0 0 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MFNG4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l216 lab=X4}
C {lab_pin.sym} 1620 230 0 0 {name=l217 lab=FN4}
C {lab_pin.sym} 1580 200 0 0 {name=l218 lab=GB}
C {lab_pin.sym} 1620 200 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MFN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l220 lab=FN4}
C {lab_pin.sym} 1620 330 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l222 lab=XB4}
C {lab_pin.sym} 1620 300 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MQP4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 1620 430 0 0 {name=l225 lab=Q4}
C {lab_pin.sym} 1580 400 0 0 {name=l226 lab=XB4}
C {lab_pin.sym} 1620 400 0 0 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MQN4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l228 lab=Q4}
C {lab_pin.sym} 1620 530 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l230 lab=XB4}
C {lab_pin.sym} 1620 500 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MQBP4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l233 lab=QB4}
C {lab_pin.sym} 1580 600 0 0 {name=l234 lab=Q4}
C {lab_pin.sym} 1620 600 0 0 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MQBN4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l236 lab=QB4}
C {lab_pin.sym} 1620 730 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1580 700 0 0 {name=l238 lab=Q4}
C {lab_pin.sym} 1620 700 0 0 {name=l239 lab=VSS}
T {bits 1 to 4 repeat bit 0} 400 -560 0 0 0.2 0.2 {}
