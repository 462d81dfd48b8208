v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=RBLB}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=RWLREP}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=VSS}
T {bitcell devices and sizes, q tied to vdd and fb to vdd, so it always reads a 1 through n3, n1 and n5} -600 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {as the bitcell, off} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=NS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {as the bitcell} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=NS}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {as the bitcell} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {as the bitcell, load on qb only} 1260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.7u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {as the bitcell, load on qb only} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=RBLB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=RWLREP}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {as the bitcell: the copied access device} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN4 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {as the bitcell, held off} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPCLAMP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=RWLREP}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=RBLB}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDD}
T {holds rblb at vdd until the replica wordline is up, which clamps its coupling bump, and restores rblb once it falls} 460 130 0 0 0.2 0.2 {}
