v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=BL}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=BLB}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=WL}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=RWL}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=FB}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {narrow and long so n3 pulls qb below vm2 in a write-1} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=NS}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {short and wide with n5: read bump on qb near 40 mV} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=VSS}
T {feedback cut, as wide as n1 to keep the three-stack stiff} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=VDD}
T {weak and long: vm2 near 0.37 V at sf_cold, still lifts q in a write-1} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN2 l=0.7u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 420 -270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=QB}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=VSS}
T {long for the halo threshold drop that puts vm2 low, wide for a small read-0 bump} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MN3 l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 820 -370 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 780 -400 0 0 {name=l23 lab=WL}
C {lab_pin.sym} 820 -400 0 0 {name=l24 lab=VSS}
T {long for a high write-0 lift (0.7 V at ss_cold), wide enough for write-0 inside 1 ns} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MN4 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=BL}
C {lab_pin.sym} 820 -270 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 780 -300 0 0 {name=l27 lab=RWL}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=VSS}
T {read-0 current above the three-stack at every corner} 860 -310 0 0 0.2 0.2 {}
