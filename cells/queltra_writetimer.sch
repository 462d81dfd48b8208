v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=START}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=PREB}
C {opin.sym} -600 -340 0 0 {name=p2 lab=DONE}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {write pulse timer, t falls slowly from start and done rises once it is low, holding until preb falls} -600 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN1 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l0 lab=T}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=START}
C {lab_pin.sym} 20 -400 0 0 {name=l3 lab=VSS}
T {long and narrow for a small current, and like n3 slowest hot, where write-1 is slowest} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MC l=0.8u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=T}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=VSS}
T {gate capacitance on t, about 10 fF, sets the time with mn1} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=T}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 20 -200 0 0 {name=l11 lab=VDD}
T {restores t once precharge returns, stronger than mk} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l13 lab=DONE}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=T}
C {lab_pin.sym} 420 -400 0 0 {name=l15 lab=VDD}
T {detector, minimum, so the slow ramp on t draws little through it} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l16 lab=DONE}
C {lab_pin.sym} 420 -270 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=T}
C {lab_pin.sym} 420 -300 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l20 lab=T}
C {lab_pin.sym} 420 -170 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=DONE}
C {lab_pin.sym} 420 -200 0 0 {name=l23 lab=VSS}
T {keeper, pulls t to ground once done rises, so done holds through the write's end} 460 -210 0 0 0.2 0.2 {}
