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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {INB and IND sink the pull-down current of X and Y. Equal widths put the trip a little below VDD/2} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=IND}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=INB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=IND}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=INB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {gate at VDD and source on INB, so it has the full VDD of drive against MP1 at ss, -20 C, VSC 2.6 V, and IN never couples into X} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=IND}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VSC}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=Y}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSC}
T {minimum width and 1 um long, so it loses clearly and still restores X in about 1 ns} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=VSC}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=X}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPOB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=VSC}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSC}
T {both outputs come from Y, so OUTB always leads OUT by one stage} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNOB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 220 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=Y}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPO l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 420 170 0 0 {name=l42 lab=VSC}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=OUTB}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNO l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=OUTB}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {the wire loads of X and Y come from the extracted layout} 780 260 0 0 0.2 0.2 {}
