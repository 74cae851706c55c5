v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VSC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VH}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VL}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PD}
C {opin.sym} -400 280 0 0 {name=p8 lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=2u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {takes IB_COMP on VDD, eight 0.5 um fingers for a low drop} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB2 l=2u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {a quarter of MB1 in the same fingers, 25 nA} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB3 l=20u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {NB reference, a 2u/20u sink carries 15 nA at tt} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=NB2}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=NB2}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=NB2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {short, so NB2 is up soon after the bias starts} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MB6 l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=PBS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=NB2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=PBS}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=R}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {wake detector biased only while R is high} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=VSC}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSC}
T {PMOS bias for MK1} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=NB2}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MF1 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=VSC}
C {lab_pin.sym} 220 230 0 0 {name=l38 lab=FS}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=VSC}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
T {long for matching, its gate sits on a supply} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MF2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=VSC}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=FR}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=REF}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MF3 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=FS}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {15 nA, enough for FS to follow VSC within 2 mV} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MF4 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=FR}
C {lab_pin.sym} 820 230 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=P}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=T}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=FS}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
T {area set by the offset budget} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=A}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=T}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=FR}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=P}
C {lab_pin.sym} 1420 170 0 0 {name=l62 lab=VSC}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=P}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=A}
C {lab_pin.sym} 20 370 0 0 {name=l66 lab=VSC}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=P}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MT l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=T}
C {lab_pin.sym} 220 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
T {41 nA tail} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MC1 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=A}
C {lab_pin.sym} 420 370 0 0 {name=l74 lab=VSC}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=A}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VSC}
T {a quarter of M4's W/L, holds A about 80 mV below its trip level} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MC2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=T}
C {lab_pin.sym} 620 370 0 0 {name=l78 lab=A}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=Q2}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=A}
T {holds A just above its trip level, drains into the tail} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MD1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=Q1}
C {lab_pin.sym} 820 370 0 0 {name=l82 lab=VSC}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=Q1}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MD2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l85 lab=Q2}
C {lab_pin.sym} 1020 370 0 0 {name=l86 lab=Q1}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=Q2}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=Q1}
T {two PMOS drops, so the clamp tracks P} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MD3 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=Q2}
C {lab_pin.sym} 1220 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=M5 l=0.8u w=1.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l93 lab=O2}
C {lab_pin.sym} 1420 370 0 0 {name=l94 lab=VSC}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=A}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=VSC}
T {W/L 1.6 times M3, trips at A = P with M6 at 0.8 of MT} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M6 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=O2}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {32 nA, sets how fast O2 falls} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=O2}
C {lab_pin.sym} 220 570 0 0 {name=l102 lab=VSC}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=RB}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=VSC}
T {holds O2 high while R is high} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MCU l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l105 lab=CU}
C {lab_pin.sym} 420 570 0 0 {name=l106 lab=VSC}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=Q1}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=VSC}
T {four MD1, 18 nA, the only pull-up of COMP} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MCC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l109 lab=COMP}
C {lab_pin.sym} 620 570 0 0 {name=l110 lab=CU}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=Q2}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=VSC}
T {cascode, so the pull-up does not follow VSC} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MCD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=COMP}
C {lab_pin.sym} 820 630 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=O2}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MCP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=COMP}
C {lab_pin.sym} 1020 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=PDH}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MSH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l121 lab=REF}
C {lab_pin.sym} 1220 570 0 0 {name=l122 lab=VH}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=COMP}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=VH}
T {well on VH, the highest reference} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MSL l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l125 lab=REF}
C {lab_pin.sym} 1420 570 0 0 {name=l126 lab=VL}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=O2}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=VH}
T {driven from O2, so REF moves before COMP} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=X}
C {lab_pin.sym} 20 770 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=COMP}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VDD}
T {hv inverter on VDD takes the VSC-level input} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l133 lab=X}
C {lab_pin.sym} 220 830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=COMP}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l137 lab=N2}
C {lab_pin.sym} 420 770 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=X}
C {lab_pin.sym} 420 800 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l141 lab=DUMP}
C {lab_pin.sym} 620 770 0 0 {name=l142 lab=N2}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M17 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l145 lab=DUMP}
C {lab_pin.sym} 820 830 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=X}
C {lab_pin.sym} 820 800 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M18 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l149 lab=DUMP}
C {lab_pin.sym} 1020 830 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=PD}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M19 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l153 lab=PDL}
C {lab_pin.sym} 1220 770 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M20 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l157 lab=PDL}
C {lab_pin.sym} 1420 830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=PD}
C {lab_pin.sym} 1420 800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=PDHB}
C {lab_pin.sym} 20 1030 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=PD}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
T {wins against M23 at VDD 1.1 V} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l165 lab=PDH}
C {lab_pin.sym} 220 1030 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=PDL}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=M23 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l169 lab=PDHB}
C {lab_pin.sym} 420 970 0 0 {name=l170 lab=VSC}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=PDH}
C {lab_pin.sym} 420 1000 0 0 {name=l172 lab=VSC}
T {short, little gate charge coupled onto PDH} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M24 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l173 lab=PDH}
C {lab_pin.sym} 620 970 0 0 {name=l174 lab=VSC}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=PDHB}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=VSC}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CPH model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l177 lab=PDH}
C {lab_pin.sym} 800 1030 0 0 {name=l178 lab=VSS}
T {keep PDH and PDHB above -0.11 V at the PD edges} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CPB model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l179 lab=PDHB}
C {lab_pin.sym} 1000 1030 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M25 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l181 lab=IB}
C {lab_pin.sym} 1220 970 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l183 lab=PDL}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VDD}
T {bias nodes parked in power-down} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l185 lab=NB}
C {lab_pin.sym} 1420 1030 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l187 lab=PD}
C {lab_pin.sym} 1420 1000 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MT2 l=4u w=8.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 lab=T}
C {lab_pin.sym} 20 1230 0 0 {name=l190 lab=TB}
C {lab_pin.sym} -20 1200 0 0 {name=l191 lab=NB}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=VSS}
T {280 nA extra tail while DUMP is high} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l193 lab=TB}
C {lab_pin.sym} 220 1230 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l195 lab=DUMP}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MT4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l197 lab=TB}
C {lab_pin.sym} 420 1170 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l199 lab=PDL}
C {lab_pin.sym} 420 1200 0 0 {name=l200 lab=VDD}
T {holds TB at VDD in power-down, when NB is parked} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MF5 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=FS}
C {lab_pin.sym} 620 1230 0 0 {name=l202 lab=FSB}
C {lab_pin.sym} 580 1200 0 0 {name=l203 lab=NB}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=VSS}
T {77 nA more follower current while DUMP is high, long for matching} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MF6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l205 lab=FSB}
C {lab_pin.sym} 820 1230 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l207 lab=DUMP}
C {lab_pin.sym} 820 1200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MF9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l209 lab=FSB}
C {lab_pin.sym} 1020 1170 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l211 lab=PDL}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MF7 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l213 lab=FR}
C {lab_pin.sym} 1220 1230 0 0 {name=l214 lab=FRB}
C {lab_pin.sym} 1180 1200 0 0 {name=l215 lab=NB}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MF8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l217 lab=FRB}
C {lab_pin.sym} 1420 1230 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l219 lab=DUMP}
C {lab_pin.sym} 1420 1200 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MF10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l221 lab=FRB}
C {lab_pin.sym} 20 1370 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l223 lab=PDL}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MK1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l225 lab=K}
C {lab_pin.sym} 220 1370 0 0 {name=l226 lab=VSC}
C {lab_pin.sym} 180 1400 0 0 {name=l227 lab=PB}
C {lab_pin.sym} 220 1400 0 0 {name=l228 lab=VSC}
T {wake detector load, about 7 nA while R is high} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MK2 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l229 lab=K}
C {lab_pin.sym} 420 1430 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l231 lab=NB}
C {lab_pin.sym} 420 1400 0 0 {name=l232 lab=VSS}
T {twice MK1 at the final NB, so the kick stops 25 mV short} 440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MKD l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=K}
C {lab_pin.sym} 620 1430 0 0 {name=l234 lab=NB}
C {lab_pin.sym} 580 1400 0 0 {name=l235 lab=K}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=VSS}
T {diode of the kick mirror} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MK3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 820 1430 0 0 {name=l238 lab=NB}
C {lab_pin.sym} 780 1400 0 0 {name=l239 lab=K}
C {lab_pin.sym} 820 1400 0 0 {name=l240 lab=VSS}
T {200 times MKD, charges NB from VDD} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MK4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l241 lab=K}
C {lab_pin.sym} 1020 1430 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l243 lab=PD}
C {lab_pin.sym} 1020 1400 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l245 lab=R}
C {lab_pin.sym} 1220 1370 0 0 {name=l246 lab=VSC}
C {lab_pin.sym} 1180 1400 0 0 {name=l247 lab=PDHB}
C {lab_pin.sym} 1220 1400 0 0 {name=l248 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MR2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l249 lab=R}
C {lab_pin.sym} 1420 1430 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l251 lab=NB}
C {lab_pin.sym} 1420 1400 0 0 {name=l252 lab=VSS}
T {discharges CR, frees O2 about 3 us after NB is up} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CR model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l253 lab=R}
C {lab_pin.sym} 0 1630 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MR3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l255 lab=RB}
C {lab_pin.sym} 220 1570 0 0 {name=l256 lab=VSC}
C {lab_pin.sym} 180 1600 0 0 {name=l257 lab=R}
C {lab_pin.sym} 220 1600 0 0 {name=l258 lab=VSC}
T {long, R falls slowly through its threshold} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MR4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l259 lab=RB}
C {lab_pin.sym} 420 1630 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l261 lab=R}
C {lab_pin.sym} 420 1600 0 0 {name=l262 lab=VSS}
