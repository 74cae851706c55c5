v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=COM}
C {iopin.sym} -400 30 0 0 {name=p2 lab=SW}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 90 0 0 {name=p4 lab=NW}
C {ipin.sym} -400 120 0 0 {name=p5 lab=EN0}
C {ipin.sym} -400 150 0 0 {name=p6 lab=EN1}
C {ipin.sym} -400 180 0 0 {name=p7 lab=EN2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=EN3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=EN4}
C {ipin.sym} -400 270 0 0 {name=p10 lab=EN5}
C {ipin.sym} -400 300 0 0 {name=p11 lab=EN6}
C {ipin.sym} -400 330 0 0 {name=p12 lab=ENB0}
C {ipin.sym} -400 360 0 0 {name=p13 lab=ENB1}
C {ipin.sym} -400 390 0 0 {name=p14 lab=ENB2}
C {ipin.sym} -400 420 0 0 {name=p15 lab=ENB3}
C {ipin.sym} -400 450 0 0 {name=p16 lab=ENB4}
C {ipin.sym} -400 480 0 0 {name=p17 lab=ENB5}
C {ipin.sym} -400 510 0 0 {name=p18 lab=ENB6}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=COM}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=U0}
C {capa.sym} 100 100 0 0 {name=CP0 m=1 value=120f}
C {lab_pin.sym} 100 70 0 0 {name=l3 lab=U0}
C {lab_pin.sym} 100 130 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 lab=U0}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=EN0}
C {lab_pin.sym} 20 280 0 0 {name=l7 lab=SW}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=U0}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ENB0}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=SW}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=COM}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=U1}
C {capa.sym} 400 100 0 0 {name=CP1 m=1 value=120f}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=U1}
C {lab_pin.sym} 400 130 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l17 lab=U1}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=EN1}
C {lab_pin.sym} 320 280 0 0 {name=l19 lab=SW}
C {lab_pin.sym} 320 250 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=U1}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=ENB1}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=SW}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=COM}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=U2}
C {capa.sym} 700 100 0 0 {name=CP2 m=1 value=120f}
C {lab_pin.sym} 700 70 0 0 {name=l27 lab=U2}
C {lab_pin.sym} 700 130 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=U2}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=EN2}
C {lab_pin.sym} 620 280 0 0 {name=l31 lab=SW}
C {lab_pin.sym} 620 250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=U2}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=ENB2}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=SW}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=COM}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=U3}
C {capa.sym} 1000 100 0 0 {name=CP3 m=1 value=120f}
C {lab_pin.sym} 1000 70 0 0 {name=l39 lab=U3}
C {lab_pin.sym} 1000 130 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l41 lab=U3}
C {lab_pin.sym} 880 250 0 0 {name=l42 lab=EN3}
C {lab_pin.sym} 920 280 0 0 {name=l43 lab=SW}
C {lab_pin.sym} 920 250 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=U3}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=ENB3}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=SW}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=COM}
C {lab_pin.sym} 1200 30 0 0 {name=l50 lab=U4}
C {capa.sym} 1300 100 0 0 {name=CP4 m=1 value=120f}
C {lab_pin.sym} 1300 70 0 0 {name=l51 lab=U4}
C {lab_pin.sym} 1300 130 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l53 lab=U4}
C {lab_pin.sym} 1180 250 0 0 {name=l54 lab=EN4}
C {lab_pin.sym} 1220 280 0 0 {name=l55 lab=SW}
C {lab_pin.sym} 1220 250 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=U4}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=ENB4}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=SW}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C5 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l61 lab=COM}
C {lab_pin.sym} 1500 30 0 0 {name=l62 lab=U5}
C {capa.sym} 1600 100 0 0 {name=CP5 m=1 value=120f}
C {lab_pin.sym} 1600 70 0 0 {name=l63 lab=U5}
C {lab_pin.sym} 1600 130 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MN5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l65 lab=U5}
C {lab_pin.sym} 1480 250 0 0 {name=l66 lab=EN5}
C {lab_pin.sym} 1520 280 0 0 {name=l67 lab=SW}
C {lab_pin.sym} 1520 250 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=U5}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=ENB5}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=SW}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C6 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 lab=COM}
C {lab_pin.sym} 1800 30 0 0 {name=l74 lab=U6}
C {capa.sym} 1900 100 0 0 {name=CP6 m=1 value=120f}
C {lab_pin.sym} 1900 70 0 0 {name=l75 lab=U6}
C {lab_pin.sym} 1900 130 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=MN6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l77 lab=U6}
C {lab_pin.sym} 1780 250 0 0 {name=l78 lab=EN6}
C {lab_pin.sym} 1820 280 0 0 {name=l79 lab=SW}
C {lab_pin.sym} 1820 250 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MP6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l81 lab=U6}
C {lab_pin.sym} 1780 400 0 0 {name=l82 lab=ENB6}
C {lab_pin.sym} 1820 430 0 0 {name=l83 lab=SW}
C {lab_pin.sym} 1820 400 0 0 {name=l84 lab=NW}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C7 model=cap_cmim w=115.4e-6 l=115.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l85 lab=COM}
C {lab_pin.sym} 2100 30 0 0 {name=l86 lab=SW}
C {capa.sym} 2200 100 0 0 {name=CP7 m=1 value=120f}
C {lab_pin.sym} 2200 70 0 0 {name=l87 lab=SW}
C {lab_pin.sym} 2200 130 0 0 {name=l88 lab=VSS}
T {20 pF units, 115.4 um square: 1.5 fF/um2 plus edge} 0 -120 0 0 0.25 0.25 {}
T {Metal5 plate to substrate, 0.6% of a unit; cap_cmim carries none in ngspice} 100 160 0 0 0.2 0.2 {}
T {unit switches on the Metal5 side, so a disabled unit's plate stops switching} 0 480 0 0 0.2 0.2 {}
T {transmission gates: the switched node spans 0 to VSC in a bank, one device alone cannot pass it (DR6)} 0 510 0 0 0.2 0.2 {}
T {4 um each: about 2.4 kohm a unit at the worst mid-rail node, 0.3 kohm for the full bank} 0 540 0 0 0.2 0.2 {}
T {fixed unit, always in} 2100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MKN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1001 lab=U0}
C {lab_pin.sym} -20 600 0 0 {name=l1002 lab=ENB0}
C {lab_pin.sym} 20 630 0 0 {name=l1003 lab=COM}
C {lab_pin.sym} 20 600 0 0 {name=l1004 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MKP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l1005 lab=U0}
C {lab_pin.sym} -20 750 0 0 {name=l1006 lab=EN0}
C {lab_pin.sym} 20 780 0 0 {name=l1007 lab=COM}
C {lab_pin.sym} 20 750 0 0 {name=l1008 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MKN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l1009 lab=U1}
C {lab_pin.sym} 280 600 0 0 {name=l1010 lab=ENB1}
C {lab_pin.sym} 320 630 0 0 {name=l1011 lab=COM}
C {lab_pin.sym} 320 600 0 0 {name=l1012 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MKP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l1013 lab=U1}
C {lab_pin.sym} 280 750 0 0 {name=l1014 lab=EN1}
C {lab_pin.sym} 320 780 0 0 {name=l1015 lab=COM}
C {lab_pin.sym} 320 750 0 0 {name=l1016 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MKN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l1017 lab=U2}
C {lab_pin.sym} 580 600 0 0 {name=l1018 lab=ENB2}
C {lab_pin.sym} 620 630 0 0 {name=l1019 lab=COM}
C {lab_pin.sym} 620 600 0 0 {name=l1020 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MKP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l1021 lab=U2}
C {lab_pin.sym} 580 750 0 0 {name=l1022 lab=EN2}
C {lab_pin.sym} 620 780 0 0 {name=l1023 lab=COM}
C {lab_pin.sym} 620 750 0 0 {name=l1024 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MKN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l1025 lab=U3}
C {lab_pin.sym} 880 600 0 0 {name=l1026 lab=ENB3}
C {lab_pin.sym} 920 630 0 0 {name=l1027 lab=COM}
C {lab_pin.sym} 920 600 0 0 {name=l1028 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MKP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l1029 lab=U3}
C {lab_pin.sym} 880 750 0 0 {name=l1030 lab=EN3}
C {lab_pin.sym} 920 780 0 0 {name=l1031 lab=COM}
C {lab_pin.sym} 920 750 0 0 {name=l1032 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MKN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l1033 lab=U4}
C {lab_pin.sym} 1180 600 0 0 {name=l1034 lab=ENB4}
C {lab_pin.sym} 1220 630 0 0 {name=l1035 lab=COM}
C {lab_pin.sym} 1220 600 0 0 {name=l1036 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MKP4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l1037 lab=U4}
C {lab_pin.sym} 1180 750 0 0 {name=l1038 lab=EN4}
C {lab_pin.sym} 1220 780 0 0 {name=l1039 lab=COM}
C {lab_pin.sym} 1220 750 0 0 {name=l1040 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MKN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l1041 lab=U5}
C {lab_pin.sym} 1480 600 0 0 {name=l1042 lab=ENB5}
C {lab_pin.sym} 1520 630 0 0 {name=l1043 lab=COM}
C {lab_pin.sym} 1520 600 0 0 {name=l1044 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MKP5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l1045 lab=U5}
C {lab_pin.sym} 1480 750 0 0 {name=l1046 lab=EN5}
C {lab_pin.sym} 1520 780 0 0 {name=l1047 lab=COM}
C {lab_pin.sym} 1520 750 0 0 {name=l1048 lab=NW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MKN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l1049 lab=U6}
C {lab_pin.sym} 1780 600 0 0 {name=l1050 lab=ENB6}
C {lab_pin.sym} 1820 630 0 0 {name=l1051 lab=COM}
C {lab_pin.sym} 1820 600 0 0 {name=l1052 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MKP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l1053 lab=U6}
C {lab_pin.sym} 1780 750 0 0 {name=l1054 lab=EN6}
C {lab_pin.sym} 1820 780 0 0 {name=l1055 lab=COM}
C {lab_pin.sym} 1820 750 0 0 {name=l1056 lab=NW}
T {parking gates: a disabled unit is shorted to COM, so its plate never floats and holds no charge (DR5)} 0 820 0 0 0.2 0.2 {}
T {0.5 um each: they only carry the plate's own charge} 0 850 0 0 0.2 0.2 {}
