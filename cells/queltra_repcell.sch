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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l46 lab=QB}
C {lab_pin.sym} -20 -400 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l48 lab=VDD}
T {as the bitcell, off} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l49 lab=QB}
C {lab_pin.sym} 20 -270 0 0 {name=l50 lab=NS}
C {lab_pin.sym} -20 -300 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l52 lab=VSS}
T {as the bitcell} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l53 lab=NS}
C {lab_pin.sym} 20 -170 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l56 lab=VSS}
T {as the bitcell} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l59 lab=QB}
C {lab_pin.sym} 420 -400 0 0 {name=l60 lab=VDD}
T {as the bitcell, load on qb only} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN2 l=0.7u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 420 -300 0 0 {name=l64 lab=VSS}
T {as the bitcell, load on qb only} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN3 l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l65 lab=RBLB}
C {lab_pin.sym} 420 -170 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 380 -200 0 0 {name=l67 lab=RWLREP}
C {lab_pin.sym} 420 -200 0 0 {name=l68 lab=VSS}
T {as the bitcell: the copied access device} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN4 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l72 lab=VSS}
T {as the bitcell, held off} 460 -110 0 0 0.2 0.2 {}
