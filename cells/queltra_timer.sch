v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=RBLB}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=TRIM2}
C {opin.sym} -600 -280 0 0 {name=p4 lab=SAE}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPDET l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -970 0 0 {name=l2 lab=DET}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 lab=RBLB}
C {lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDD}
T {trips near vdd/2, a data split of about vdd/(2k)} 60 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MNDET l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l5 lab=DET}
C {lab_pin.sym} 20 -870 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -900 0 0 {name=l7 lab=RBLB}
C {lab_pin.sym} 20 -900 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -670 0 0 {name=l10 lab=TB0}
C {lab_pin.sym} -20 -700 0 0 {name=l11 lab=TRIM0}
C {lab_pin.sym} 20 -700 0 0 {name=l12 lab=VDD}
T {trim decode} 60 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNT0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l13 lab=TB0}
C {lab_pin.sym} 20 -570 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l15 lab=TRIM0}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MPD00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -970 0 0 {name=l18 lab=D00}
C {lab_pin.sym} 280 -1000 0 0 {name=l19 lab=DET}
C {lab_pin.sym} 320 -1000 0 0 {name=l20 lab=VDD}
T {one step is two minimum inverters} 360 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MND00 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l21 lab=D00}
C {lab_pin.sym} 320 -870 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 -900 0 0 {name=l23 lab=DET}
C {lab_pin.sym} 320 -900 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MPD01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 -670 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 280 -700 0 0 {name=l27 lab=D00}
C {lab_pin.sym} 320 -700 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MND01 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l29 lab=D0}
C {lab_pin.sym} 320 -570 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 280 -600 0 0 {name=l31 lab=D00}
C {lab_pin.sym} 320 -600 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=MPAM0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 620 -970 0 0 {name=l34 lab=M0A}
C {lab_pin.sym} 580 -1000 0 0 {name=l35 lab=D0}
C {lab_pin.sym} 620 -1000 0 0 {name=l36 lab=VDD}
T {two-way select} 660 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MPBM0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -870 0 0 {name=l38 lab=M0A}
C {lab_pin.sym} 580 -900 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} 620 -900 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=MNAM0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l41 lab=M0A}
C {lab_pin.sym} 620 -770 0 0 {name=l42 lab=SM0A}
C {lab_pin.sym} 580 -800 0 0 {name=l43 lab=D0}
C {lab_pin.sym} 620 -800 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MNBM0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l45 lab=SM0A}
C {lab_pin.sym} 620 -670 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 -700 0 0 {name=l47 lab=TRIM0}
C {lab_pin.sym} 620 -700 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1000 0 0 {name=MPAM0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 920 -970 0 0 {name=l50 lab=M0B}
C {lab_pin.sym} 880 -1000 0 0 {name=l51 lab=DET}
C {lab_pin.sym} 920 -1000 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MPBM0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 920 -870 0 0 {name=l54 lab=M0B}
C {lab_pin.sym} 880 -900 0 0 {name=l55 lab=TB0}
C {lab_pin.sym} 920 -900 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=MNAM0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l57 lab=M0B}
C {lab_pin.sym} 920 -770 0 0 {name=l58 lab=SM0B}
C {lab_pin.sym} 880 -800 0 0 {name=l59 lab=DET}
C {lab_pin.sym} 920 -800 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MNBM0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l61 lab=SM0B}
C {lab_pin.sym} 920 -670 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 880 -700 0 0 {name=l63 lab=TB0}
C {lab_pin.sym} 920 -700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MPAM0C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 -970 0 0 {name=l66 lab=X1}
C {lab_pin.sym} 1180 -1000 0 0 {name=l67 lab=M0A}
C {lab_pin.sym} 1220 -1000 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MPBM0C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 -870 0 0 {name=l70 lab=X1}
C {lab_pin.sym} 1180 -900 0 0 {name=l71 lab=M0B}
C {lab_pin.sym} 1220 -900 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MNAM0C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l73 lab=X1}
C {lab_pin.sym} 1220 -770 0 0 {name=l74 lab=SM0C}
C {lab_pin.sym} 1180 -800 0 0 {name=l75 lab=M0A}
C {lab_pin.sym} 1220 -800 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MNBM0C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l77 lab=SM0C}
C {lab_pin.sym} 1220 -670 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1180 -700 0 0 {name=l79 lab=M0B}
C {lab_pin.sym} 1220 -700 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l82 lab=TB1}
C {lab_pin.sym} -20 -400 0 0 {name=l83 lab=TRIM1}
C {lab_pin.sym} 20 -400 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l85 lab=TB1}
C {lab_pin.sym} 20 -270 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l87 lab=TRIM1}
C {lab_pin.sym} 20 -300 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPD10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 320 -370 0 0 {name=l90 lab=D10}
C {lab_pin.sym} 280 -400 0 0 {name=l91 lab=X1}
C {lab_pin.sym} 320 -400 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MND10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l93 lab=D10}
C {lab_pin.sym} 320 -270 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=l95 lab=X1}
C {lab_pin.sym} 320 -300 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPD11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l98 lab=D11}
C {lab_pin.sym} 280 -100 0 0 {name=l99 lab=D10}
C {lab_pin.sym} 320 -100 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MND11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 lab=D11}
C {lab_pin.sym} 320 30 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l103 lab=D10}
C {lab_pin.sym} 320 0 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPD12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l106 lab=D12}
C {lab_pin.sym} 280 200 0 0 {name=l107 lab=D11}
C {lab_pin.sym} 320 200 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MND12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l109 lab=D12}
C {lab_pin.sym} 320 330 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l111 lab=D11}
C {lab_pin.sym} 320 300 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPD13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 320 530 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 280 500 0 0 {name=l115 lab=D12}
C {lab_pin.sym} 320 500 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MND13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l117 lab=D1}
C {lab_pin.sym} 320 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l119 lab=D12}
C {lab_pin.sym} 320 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPAM1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l122 lab=M1A}
C {lab_pin.sym} 580 -400 0 0 {name=l123 lab=D1}
C {lab_pin.sym} 620 -400 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPBM1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 620 -270 0 0 {name=l126 lab=M1A}
C {lab_pin.sym} 580 -300 0 0 {name=l127 lab=TRIM1}
C {lab_pin.sym} 620 -300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNAM1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l129 lab=M1A}
C {lab_pin.sym} 620 -170 0 0 {name=l130 lab=SM1A}
C {lab_pin.sym} 580 -200 0 0 {name=l131 lab=D1}
C {lab_pin.sym} 620 -200 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNBM1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l133 lab=SM1A}
C {lab_pin.sym} 620 -70 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l135 lab=TRIM1}
C {lab_pin.sym} 620 -100 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPAM1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 920 -370 0 0 {name=l138 lab=M1B}
C {lab_pin.sym} 880 -400 0 0 {name=l139 lab=X1}
C {lab_pin.sym} 920 -400 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPBM1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 920 -270 0 0 {name=l142 lab=M1B}
C {lab_pin.sym} 880 -300 0 0 {name=l143 lab=TB1}
C {lab_pin.sym} 920 -300 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MNAM1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l145 lab=M1B}
C {lab_pin.sym} 920 -170 0 0 {name=l146 lab=SM1B}
C {lab_pin.sym} 880 -200 0 0 {name=l147 lab=X1}
C {lab_pin.sym} 920 -200 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNBM1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l149 lab=SM1B}
C {lab_pin.sym} 920 -70 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l151 lab=TB1}
C {lab_pin.sym} 920 -100 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPAM1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l154 lab=X2}
C {lab_pin.sym} 1180 -400 0 0 {name=l155 lab=M1A}
C {lab_pin.sym} 1220 -400 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPBM1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1220 -270 0 0 {name=l158 lab=X2}
C {lab_pin.sym} 1180 -300 0 0 {name=l159 lab=M1B}
C {lab_pin.sym} 1220 -300 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNAM1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l161 lab=X2}
C {lab_pin.sym} 1220 -170 0 0 {name=l162 lab=SM1C}
C {lab_pin.sym} 1180 -200 0 0 {name=l163 lab=M1A}
C {lab_pin.sym} 1220 -200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNBM1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l165 lab=SM1C}
C {lab_pin.sym} 1220 -70 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=l167 lab=M1B}
C {lab_pin.sym} 1220 -100 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l170 lab=TB2}
C {lab_pin.sym} -20 200 0 0 {name=l171 lab=TRIM2}
C {lab_pin.sym} 20 200 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l173 lab=TB2}
C {lab_pin.sym} 20 330 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l175 lab=TRIM2}
C {lab_pin.sym} 20 300 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MPD20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1620 -970 0 0 {name=l178 lab=D20}
C {lab_pin.sym} 1580 -1000 0 0 {name=l179 lab=X2}
C {lab_pin.sym} 1620 -1000 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=MND20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 0 {name=l181 lab=D20}
C {lab_pin.sym} 1620 -870 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1580 -900 0 0 {name=l183 lab=X2}
C {lab_pin.sym} 1620 -900 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MPD21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1620 -670 0 0 {name=l186 lab=D21}
C {lab_pin.sym} 1580 -700 0 0 {name=l187 lab=D20}
C {lab_pin.sym} 1620 -700 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MND21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l189 lab=D21}
C {lab_pin.sym} 1620 -570 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1580 -600 0 0 {name=l191 lab=D20}
C {lab_pin.sym} 1620 -600 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPD22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l194 lab=D22}
C {lab_pin.sym} 1580 -400 0 0 {name=l195 lab=D21}
C {lab_pin.sym} 1620 -400 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MND22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l197 lab=D22}
C {lab_pin.sym} 1620 -270 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1580 -300 0 0 {name=l199 lab=D21}
C {lab_pin.sym} 1620 -300 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPD23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1620 -70 0 0 {name=l202 lab=D23}
C {lab_pin.sym} 1580 -100 0 0 {name=l203 lab=D22}
C {lab_pin.sym} 1620 -100 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MND23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l205 lab=D23}
C {lab_pin.sym} 1620 30 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l207 lab=D22}
C {lab_pin.sym} 1620 0 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPD24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l210 lab=D24}
C {lab_pin.sym} 1580 200 0 0 {name=l211 lab=D23}
C {lab_pin.sym} 1620 200 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MND24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l213 lab=D24}
C {lab_pin.sym} 1620 330 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l215 lab=D23}
C {lab_pin.sym} 1620 300 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPD25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1620 530 0 0 {name=l218 lab=D25}
C {lab_pin.sym} 1580 500 0 0 {name=l219 lab=D24}
C {lab_pin.sym} 1620 500 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MND25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l221 lab=D25}
C {lab_pin.sym} 1620 630 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l223 lab=D24}
C {lab_pin.sym} 1620 600 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPD26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 1620 830 0 0 {name=l226 lab=D26}
C {lab_pin.sym} 1580 800 0 0 {name=l227 lab=D25}
C {lab_pin.sym} 1620 800 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MND26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l229 lab=D26}
C {lab_pin.sym} 1620 930 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1580 900 0 0 {name=l231 lab=D25}
C {lab_pin.sym} 1620 900 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPD27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1620 1130 0 0 {name=l234 lab=D2}
C {lab_pin.sym} 1580 1100 0 0 {name=l235 lab=D26}
C {lab_pin.sym} 1620 1100 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MND27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l237 lab=D2}
C {lab_pin.sym} 1620 1230 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l239 lab=D26}
C {lab_pin.sym} 1620 1200 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=MPAM2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 2020 -970 0 0 {name=l242 lab=M2A}
C {lab_pin.sym} 1980 -1000 0 0 {name=l243 lab=D2}
C {lab_pin.sym} 2020 -1000 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=MPBM2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 2020 -870 0 0 {name=l246 lab=M2A}
C {lab_pin.sym} 1980 -900 0 0 {name=l247 lab=TRIM2}
C {lab_pin.sym} 2020 -900 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=MNAM2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 0 {name=l249 lab=M2A}
C {lab_pin.sym} 2020 -770 0 0 {name=l250 lab=SM2A}
C {lab_pin.sym} 1980 -800 0 0 {name=l251 lab=D2}
C {lab_pin.sym} 2020 -800 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MNBM2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l253 lab=SM2A}
C {lab_pin.sym} 2020 -670 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1980 -700 0 0 {name=l255 lab=TRIM2}
C {lab_pin.sym} 2020 -700 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MPAM2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 2020 -570 0 0 {name=l258 lab=M2B}
C {lab_pin.sym} 1980 -600 0 0 {name=l259 lab=X2}
C {lab_pin.sym} 2020 -600 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPBM2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 2020 -470 0 0 {name=l262 lab=M2B}
C {lab_pin.sym} 1980 -500 0 0 {name=l263 lab=TB2}
C {lab_pin.sym} 2020 -500 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MNAM2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l265 lab=M2B}
C {lab_pin.sym} 2020 -370 0 0 {name=l266 lab=SM2B}
C {lab_pin.sym} 1980 -400 0 0 {name=l267 lab=X2}
C {lab_pin.sym} 2020 -400 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MNBM2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l269 lab=SM2B}
C {lab_pin.sym} 2020 -270 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l271 lab=TB2}
C {lab_pin.sym} 2020 -300 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPAM2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2020 -170 0 0 {name=l274 lab=X3}
C {lab_pin.sym} 1980 -200 0 0 {name=l275 lab=M2A}
C {lab_pin.sym} 2020 -200 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPBM2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 2020 -70 0 0 {name=l278 lab=X3}
C {lab_pin.sym} 1980 -100 0 0 {name=l279 lab=M2B}
C {lab_pin.sym} 2020 -100 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNAM2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l281 lab=X3}
C {lab_pin.sym} 2020 30 0 0 {name=l282 lab=SM2C}
C {lab_pin.sym} 1980 0 0 0 {name=l283 lab=M2A}
C {lab_pin.sym} 2020 0 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNBM2C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l285 lab=SM2C}
C {lab_pin.sym} 2020 130 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 1980 100 0 0 {name=l287 lab=M2B}
C {lab_pin.sym} 2020 100 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=MPS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1030 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 2420 -970 0 0 {name=l290 lab=SAEB}
C {lab_pin.sym} 2380 -1000 0 0 {name=l291 lab=X3}
C {lab_pin.sym} 2420 -1000 0 0 {name=l292 lab=VDD}
T {taper of about 4} 2460 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -900 0 0 {name=MNS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l293 lab=SAEB}
C {lab_pin.sym} 2420 -870 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 2380 -900 0 0 {name=l295 lab=X3}
C {lab_pin.sym} 2420 -900 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MPS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 2420 -670 0 0 {name=l298 lab=SAE}
C {lab_pin.sym} 2380 -700 0 0 {name=l299 lab=SAEB}
C {lab_pin.sym} 2420 -700 0 0 {name=l300 lab=VDD}
T {16 sense amplifiers and 80 um of wire, near 150 fF} 2460 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MNS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l301 lab=SAE}
C {lab_pin.sym} 2420 -570 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 2380 -600 0 0 {name=l303 lab=SAEB}
C {lab_pin.sym} 2420 -600 0 0 {name=l304 lab=VSS}
