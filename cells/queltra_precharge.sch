v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=BL}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=BLB}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=PREB}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=WREN}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=DR}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=BL}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PREB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {restores a 20 fF bitline to 90 % in about 0.4 ns, and loads PREB little} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=PREB}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDD}
T {blb also swings fully after a write-1, same restore time} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=BL}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=PREB}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VDD}
T {equaliser} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=WREN}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=VDD}
T {two small stages buffer the write enable for the driver} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 420 -270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=WREN}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 380 -200 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 420 -200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 420 -70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 -370 0 0 {name=l30 lab=WP}
C {lab_pin.sym} 780 -400 0 0 {name=l31 lab=DR}
C {lab_pin.sym} 820 -400 0 0 {name=l32 lab=VDD}
T {holds blb within a few mV of vdd against the n3 lift current} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=WP}
C {lab_pin.sym} 820 -270 0 0 {name=l34 lab=BLB}
C {lab_pin.sym} 780 -300 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 lab=BLB}
C {lab_pin.sym} 820 -170 0 0 {name=l38 lab=WN}
C {lab_pin.sym} 780 -200 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=VSS}
T {pulls blb down from vdd in about 0.2 ns} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l41 lab=WN}
C {lab_pin.sym} 820 -70 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l43 lab=DR}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=VSS}
