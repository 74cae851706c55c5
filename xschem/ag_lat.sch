v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=G}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=GB}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=R}
C {opin.sym} -400 -90 0 0 {name=p7 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=G}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pass gate: Q follows D while ph2 is high; Q drives only two small gates and the shifter input} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=D}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=GB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {its PMOS half, so a high D arrives at the full 1.2 V} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=R}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {clear in power-down: four times the width of the keeper's two-high stack} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {keeper inverter, drives only the two keeper gates} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {minimum} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=F1}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {keeper, clocked: on only while ph2 is low} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=F1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=G}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {minimum, so the clear and the pass gate each drive several times its current} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=F2}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=GB}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {minimum} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 lab=F2}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
T {minimum} 1640 -50 0 0 0.2 0.2 {}
