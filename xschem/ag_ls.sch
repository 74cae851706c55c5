v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSC}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -150 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -120 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {must overpower the PMOS at VDD 1.1 V, cold} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=VSC}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSC}
T {weak, short fight} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=VSC}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPOB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=OUTB}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VSC}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSC}
T {both outputs come from Y, so each switch turns on late and off early} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNOB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=OUTB}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPO l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=VSC}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNO l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 220 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
