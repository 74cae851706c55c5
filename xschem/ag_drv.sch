v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VSC}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VSC}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSC}
T {taper of about 3, small input load on the shifter} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VSC}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSC}
T {sized for 0.15 pF in a few ns} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
