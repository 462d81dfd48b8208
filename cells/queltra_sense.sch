v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak tail holds the input pair near moderate
inversion, so the integration gain stays high} 40 600 0 0 0.2 0.2 {}
T {input pair of 1 um2 each for
an offset sigma near 8 mV} 40 320 0 0 0.2 0.2 {}
T {matched to minl} 400 320 0 0 0.2 0.2 {}
T {restores intl within the precharge time} 40 40 0 0 0.2 0.2 {}
T {matched to mrstl} 400 40 0 0 0.2 0.2 {}
T {local sae inverter for
the latch tail} 760 600 0 0 0.2 0.2 {}
T {fast fall of saeb} 760 40 0 0 0.2 0.2 {}
T {latch tail, off while sae is
low so no static current} 1120 40 0 0 0.2 0.2 {}
T {regeneration, its offset is divided
by the first-stage gain} 1480 40 0 0 0.2 0.2 {}
T {matched to mxpl} 1840 40 0 0 0.2 0.2 {}
T {regeneration, small to keep
out and outb light} 1480 320 0 0 0.2 0.2 {}
T {matched to mxnl} 1840 320 0 0 0.2 0.2 {}
T {holds out low until intl falls, releases
out first when bl is higher} 1480 600 0 0 0.2 0.2 {}
T {matched to mholdl} 1840 600 0 0 0.2 0.2 {}
T {overpowers the keeper through
two in series} 2200 320 0 0 0.2 0.2 {}
T {same as mset} 2200 600 0 0 0.2 0.2 {}
T {same load on outb
as mset on out} 2560 320 0 0 0.2 0.2 {}
T {same as mclr} 2560 600 0 0 0.2 0.2 {}
T {keeper, weaker than the
set and clear stacks} 2920 40 0 0 0.2 0.2 {}
T {minimum keeper} 2920 320 0 0 0.2 0.2 {}
T {matched to mkeepp1} 3280 40 0 0 0.2 0.2 {}
T {matched to mkeepn1} 3280 320 0 0 0.2 0.2 {}
T {small so lat is not slowed} 3640 40 0 0 0.2 0.2 {}
T {small so lat is not slowed} 3640 320 0 0 0.2 0.2 {}
T {drives a flip-flop d
input and 10 ff} 4000 40 0 0 0.2 0.2 {}
T {drives a flip-flop d
input and 10 ff} 4000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MTAIL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MINL l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 280 0 0 {name=MINR l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRSTL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MRSTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=MSAEBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MSAEBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPTAIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MXPL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MXPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 280 0 0 {name=MXNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=MXNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=MHOLDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=MHOLDR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 280 0 0 {name=MSET l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 560 0 0 {name=MSETEN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 280 0 0 {name=MCLR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 560 0 0 {name=MCLREN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MKEEPP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 280 0 0 {name=MKEEPN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=MKEEPP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 280 0 0 {name=MKEEPN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MBUFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 280 0 0 {name=MBUFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 0 0 0 {name=MQP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 280 0 0 {name=MQN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 560 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 590 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l5 lab=INTL}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 20 310 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 280 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 380 250 0 0 {name=l9 lab=INTR}
C {lab_pin.sym} 340 280 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 380 310 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 380 280 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=INTL}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 380 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 380 30 0 0 {name=l19 lab=INTR}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 740 530 0 0 {name=l21 lab=SAEB}
C {lab_pin.sym} 700 560 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 740 590 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 740 560 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 740 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 740 30 0 0 {name=l27 lab=SAEB}
C {lab_pin.sym} 740 0 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1100 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l30 lab=SAEB}
C {lab_pin.sym} 1100 30 0 0 {name=l31 lab=PTAIL}
C {lab_pin.sym} 1100 0 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1460 -30 0 0 {name=l33 lab=PTAIL}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 1460 30 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 1460 0 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=PTAIL}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=OUTB}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1460 250 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 1420 280 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 1460 310 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1460 280 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1820 250 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1780 280 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 1820 310 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 280 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1460 530 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 1420 560 0 0 {name=l50 lab=INTL}
C {lab_pin.sym} 1460 590 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1460 560 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1820 530 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 1780 560 0 0 {name=l54 lab=INTR}
C {lab_pin.sym} 1820 590 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 560 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2180 250 0 0 {name=l57 lab=LATB}
C {lab_pin.sym} 2140 280 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 2180 310 0 0 {name=l59 lab=SETS}
C {lab_pin.sym} 2180 280 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2180 530 0 0 {name=l61 lab=SETS}
C {lab_pin.sym} 2140 560 0 0 {name=l62 lab=LATCH}
C {lab_pin.sym} 2180 590 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2180 560 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2540 250 0 0 {name=l65 lab=LAT}
C {lab_pin.sym} 2500 280 0 0 {name=l66 lab=OUTB}
C {lab_pin.sym} 2540 310 0 0 {name=l67 lab=CLRS}
C {lab_pin.sym} 2540 280 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2540 530 0 0 {name=l69 lab=CLRS}
C {lab_pin.sym} 2500 560 0 0 {name=l70 lab=LATCH}
C {lab_pin.sym} 2540 590 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2540 560 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2900 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2860 0 0 0 {name=l74 lab=LATB}
C {lab_pin.sym} 2900 30 0 0 {name=l75 lab=LAT}
C {lab_pin.sym} 2900 0 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 2900 250 0 0 {name=l77 lab=LAT}
C {lab_pin.sym} 2860 280 0 0 {name=l78 lab=LATB}
C {lab_pin.sym} 2900 310 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2900 280 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 3260 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l82 lab=LAT}
C {lab_pin.sym} 3260 30 0 0 {name=l83 lab=LATB}
C {lab_pin.sym} 3260 0 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 3260 250 0 0 {name=l85 lab=LATB}
C {lab_pin.sym} 3220 280 0 0 {name=l86 lab=LAT}
C {lab_pin.sym} 3260 310 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3260 280 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 3620 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l90 lab=LAT}
C {lab_pin.sym} 3620 30 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 3620 0 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 3620 250 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 3580 280 0 0 {name=l94 lab=LAT}
C {lab_pin.sym} 3620 310 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3620 280 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 3980 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 3940 0 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 3980 30 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 3980 0 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 3980 250 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 3940 280 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 3980 310 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3980 280 0 0 {name=l104 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=LATCH}
C {opin.sym} -400 -180 0 0 {name=p5 lab=Q}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
