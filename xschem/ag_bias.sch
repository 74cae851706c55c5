v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSC}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_OSC}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_COMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=NG}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {long mirror, weak VDD dependence} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=NG}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {weak inversion, PTAT current} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=XD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=PDB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {cuts the leakage of MN2 in power-down} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=8u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=XD}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=RS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=NG}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {8x MN1} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
T {rppd, not rhigh, to hold the current over corners} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=NG}
C {lab_pin.sym} 1220 30 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l27 lab=PDB}
C {lab_pin.sym} 1420 -30 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=PD}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=PDB}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 220 170 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=PDB}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=SA}
C {lab_pin.sym} 420 170 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=PD}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP4 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=NG}
C {lab_pin.sym} 620 170 0 0 {name=l44 lab=SA}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=KICK}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=VDD}
T {start-up kick, off once KICK is high} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l47 lab=KICK}
C {lab_pin.sym} 820 170 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=KICK}
C {lab_pin.sym} 1020 230 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l55 lab=KICK}
C {lab_pin.sym} 1200 230 0 0 {name=l56 lab=VSS}
T {holds KICK low through a slow VDD ramp} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN5 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l57 lab=ON}
C {lab_pin.sym} 1420 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l59 lab=NG}
C {lab_pin.sym} 1420 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=IB_OSC}
C {lab_pin.sym} 20 430 0 0 {name=l62 lab=ON}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=PDB}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN6 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=CN}
C {lab_pin.sym} 220 430 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l67 lab=NG}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=IB_COMP}
C {lab_pin.sym} 420 430 0 0 {name=l70 lab=CN}
C {lab_pin.sym} 380 400 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=VSS}
T {cascode, and switch in power-down} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l73 lab=SA}
C {lab_pin.sym} 600 430 0 0 {name=l74 lab=VDD}
T {takes up the channel charge of MP3 and MP4 at the PD edges, so SA stays near the rails} 640 340 0 0 0.2 0.2 {}
