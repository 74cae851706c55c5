v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VPV}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSC}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 90 0 0 {name=p4 lab=NW2}
C {iopin.sym} -400 120 0 0 {name=p5 lab=C1T}
C {iopin.sym} -400 150 0 0 {name=p6 lab=C1B}
C {iopin.sym} -400 180 0 0 {name=p7 lab=C2T}
C {iopin.sym} -400 210 0 0 {name=p8 lab=C2B}
C {ipin.sym} -400 240 0 0 {name=p9 lab=G1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=G1B}
C {ipin.sym} -400 300 0 0 {name=p11 lab=G2}
C {ipin.sym} -400 330 0 0 {name=p12 lab=G2B}
C {ipin.sym} -400 360 0 0 {name=p13 lab=G3B}
C {ipin.sym} -400 390 0 0 {name=p14 lab=G4}
C {ipin.sym} -400 420 0 0 {name=p15 lab=G4B}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=C1T}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VPV}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=G1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {S1 ph1, C1 top to the cell: NMOS does the work at 0.9 V} -20 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=C1T}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=VPV}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=G1B}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSC}
T {S1 PMOS half, carries the 2x range near 1.4 V} 280 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=C1B}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=G1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {S2 ph1, C1 bottom to ground, full 2.5 V drive} 580 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=C2T}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VPV}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=G1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {S3 ph1, C2 top to the cell} 880 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=C2T}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=VPV}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=G1B}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=NW2}
T {S3 PMOS half on the selected well: C2 top can pass VSC} 1180 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=C2B}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=G1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {S4 ph1, C2 bottom to ground} 1480 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=C1B}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VPV}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=G2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {S5 ph2, C1 bottom to the cell} 1780 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP5 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=C1B}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=VPV}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=G2B}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSC}
T {S5 PMOS half} 2080 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP6 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=C1T}
C {lab_pin.sym} 2420 -30 0 0 {name=l34 lab=C2B}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=G3B}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=VSC}
T {S6 3x ph2, stacks C1 on C2; both ends near 2 VPV, so PMOS only} 2380 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MP7 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=C2T}
C {lab_pin.sym} 2720 -30 0 0 {name=l38 lab=VSC}
C {lab_pin.sym} 2680 0 0 0 {name=l39 lab=G2B}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=NW2}
T {S7 ph2, C2 top to the output, full 2.5 V drive} 2680 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MN8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l41 lab=C2B}
C {lab_pin.sym} 3020 30 0 0 {name=l42 lab=VPV}
C {lab_pin.sym} 2980 0 0 0 {name=l43 lab=G4}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=VSS}
T {S8 2x ph2, C2 bottom to the cell} 2980 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MP8 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l45 lab=C2B}
C {lab_pin.sym} 3320 -30 0 0 {name=l46 lab=VPV}
C {lab_pin.sym} 3280 0 0 0 {name=l47 lab=G4B}
C {lab_pin.sym} 3320 0 0 0 {name=l48 lab=VSC}
T {S8 PMOS half} 3280 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MP9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l49 lab=C1T}
C {lab_pin.sym} 3620 -30 0 0 {name=l50 lab=VSC}
C {lab_pin.sym} 3580 0 0 0 {name=l51 lab=G4B}
C {lab_pin.sym} 3620 0 0 0 {name=l52 lab=VSC}
T {S9 2x ph2, C1 top to the output} 3580 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MWA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=l53 lab=NW2}
C {lab_pin.sym} 3920 -30 0 0 {name=l54 lab=VSC}
C {lab_pin.sym} 3880 0 0 0 {name=l55 lab=C2T}
C {lab_pin.sym} 3920 0 0 0 {name=l56 lab=NW2}
T {well selector: VSC when C2 top is lower} 3880 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MWB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=l57 lab=NW2}
C {lab_pin.sym} 4220 -30 0 0 {name=l58 lab=C2T}
C {lab_pin.sym} 4180 0 0 0 {name=l59 lab=VSC}
C {lab_pin.sym} 4220 0 0 0 {name=l60 lab=NW2}
T {well selector: C2 top when it rises above VSC (DR5)} 4180 60 0 0 0.15 0.15 {}
T {L = 0.45 um throughout; each switch near 0.3-0.4 kohm at the 0.9 V efficiency point, so R_out stays within 5% of R_SSL} 0 -150 0 0 0.25 0.25 {}
