v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=BL}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=BLB}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=SAE}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=WREN}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=LATCH}
C {opin.sym} -600 -480 0 0 {name=p4 lab=Q}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPASSL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {latch follows bl until sae, then is cut off from it} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPASSR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=XR}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SR}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {matched to mpassl} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTAIL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {fires the latch as the pass gates open} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MXNL l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=SL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=SR}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {0.4 um2 each, offset sigma near 9 mV} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MXNR l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=SR}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=SL}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {matched to mxnl} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MXPL l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=SR}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=SL}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {restores the high side, also holds the high bitline} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MXPR l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=SL}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=SR}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {matched to mxpl} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MOUTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=SR}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDD}
T {low threshold: out rises only once sr is well down} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MOUTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=SR}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MOUTBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=SL}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VDD}
T {matched to the out inverter} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MOUTBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=SL}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MSET l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=LATB}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=SETS}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=VSS}
T {overpowers the keeper through two in series} 2060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSETEN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=SETS}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=LATCH}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
T {same as mset} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MCLR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=LAT}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=CLRS}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=VSS}
T {same load on outb as mset on out} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MCLREN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=CLRS}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=LATCH}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=VSS}
T {same as mclr} 860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MKEEPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=LATB}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=LAT}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=VDD}
T {keeper, weaker than the set and clear stacks} 1260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MKEEPN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=LAT}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=LATB}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=VSS}
T {minimum keeper} 1660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MKEEPP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=LAT}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=LATB}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=VDD}
T {matched to mkeepp1} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MKEEPN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=LATB}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=LAT}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
T {matched to mkeepn1} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MBUFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=LAT}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=QB}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=VDD}
T {small so lat is not slowed} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MBUFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=LAT}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=VSS}
T {small so lat is not slowed} 860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MQP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=VDD}
T {drives a kit gate input and 10 fF} 1260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MQN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=VSS}
T {drives a kit gate input and 10 fF} 1660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MWRL l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l200 lab=BL}
C {lab_pin.sym} -20 800 0 0 {name=l201 lab=WREN}
C {lab_pin.sym} 20 830 0 0 {name=l202 lab=XL}
C {lab_pin.sym} 20 800 0 0 {name=l203 lab=VDD}
T {off while wren is high, so no current flows from the latch into a bitline driven low; twice mpassl so it adds half its resistance} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MWRR l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l204 lab=BLB}
C {lab_pin.sym} 380 800 0 0 {name=l205 lab=WREN}
C {lab_pin.sym} 420 830 0 0 {name=l206 lab=XR}
C {lab_pin.sym} 420 800 0 0 {name=l207 lab=VDD}
T {matched to mwrl} 460 730 0 0 0.2 0.2 {}
