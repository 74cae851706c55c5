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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB1 l=4u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VSC}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSC}
T {takes the 100 nA from ag_bias} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VSC}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB3 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {25 nA unit for every sink} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MF1 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VSC}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=FS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VSC}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {long for matching, its gate sits on a supply} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MF2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VSC}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=FR}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=REF}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MF3 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=FS}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MF4 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=FR}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=P}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=T}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=FS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {area set by the offset budget} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=T}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=FR}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=P}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=VSC}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=P}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=A}
C {lab_pin.sym} 420 170 0 0 {name=l42 lab=VSC}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=P}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MT l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=T}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=O2}
C {lab_pin.sym} 820 170 0 0 {name=l50 lab=VSC}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=A}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VSC}
T {small, its gate loads A} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M6 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=O2}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=N1}
C {lab_pin.sym} 1220 170 0 0 {name=l58 lab=VSC}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=O2}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=N3}
C {lab_pin.sym} 1420 170 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=PDH}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=COMP}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=O2}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=COMP}
C {lab_pin.sym} 220 430 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=PDH}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=COMPB}
C {lab_pin.sym} 420 370 0 0 {name=l74 lab=VSC}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=COMP}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=COMPB}
C {lab_pin.sym} 620 430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=COMP}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MSH l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=REF}
C {lab_pin.sym} 820 370 0 0 {name=l82 lab=VH}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=COMP}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=VH}
T {well on VH, the highest reference} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MSL l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l85 lab=REF}
C {lab_pin.sym} 1020 370 0 0 {name=l86 lab=VL}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=COMPB}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l89 lab=X}
C {lab_pin.sym} 1220 370 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=COMP}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=VDD}
T {hv inverter on VDD takes the VSC-level input} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=X}
C {lab_pin.sym} 1420 430 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=COMP}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=N2}
C {lab_pin.sym} 20 570 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=X}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M16 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=DUMP}
C {lab_pin.sym} 220 570 0 0 {name=l102 lab=N2}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=PD}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M17 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=DUMP}
C {lab_pin.sym} 420 630 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=X}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M18 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=DUMP}
C {lab_pin.sym} 620 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=PD}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M19 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l113 lab=PDL}
C {lab_pin.sym} 820 570 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=PD}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M20 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=PDL}
C {lab_pin.sym} 1020 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=PD}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=PDHB}
C {lab_pin.sym} 1220 630 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=PD}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=VSS}
T {wins against M23 at VDD 1.1 V} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l125 lab=PDH}
C {lab_pin.sym} 1420 630 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=PDL}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M23 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=PDHB}
C {lab_pin.sym} 20 770 0 0 {name=l130 lab=VSC}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=PDH}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M24 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l133 lab=PDH}
C {lab_pin.sym} 220 770 0 0 {name=l134 lab=VSC}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=PDHB}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l137 lab=IB}
C {lab_pin.sym} 420 770 0 0 {name=l138 lab=VSC}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=PDHB}
C {lab_pin.sym} 420 800 0 0 {name=l140 lab=VSC}
T {bias nodes parked in power-down} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l141 lab=NB}
C {lab_pin.sym} 620 830 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MC1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l145 lab=A}
C {lab_pin.sym} 820 770 0 0 {name=l146 lab=VSC}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=A}
C {lab_pin.sym} 820 800 0 0 {name=l148 lab=VSC}
T {weak copy of M4, holds A just below its trip level} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l149 lab=Q1}
C {lab_pin.sym} 1020 770 0 0 {name=l150 lab=VSC}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=Q1}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l153 lab=Q2}
C {lab_pin.sym} 1220 770 0 0 {name=l154 lab=Q1}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=Q2}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=Q1}
T {two PMOS drops, so the clamp tracks P} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MD3 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l157 lab=Q2}
C {lab_pin.sym} 1420 830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=NB}
C {lab_pin.sym} 1420 800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MC2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l162 lab=A}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=Q2}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=A}
T {holds A just above its trip level} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MT2 l=20u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l165 lab=T}
C {lab_pin.sym} 220 1030 0 0 {name=l166 lab=TB}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=NB}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=VSS}
T {extra tail while DUMP is high} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l169 lab=TB}
C {lab_pin.sym} 420 1030 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=COMP}
C {lab_pin.sym} 420 1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MF5 l=20u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l173 lab=FS}
C {lab_pin.sym} 620 1030 0 0 {name=l174 lab=FSB}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=NB}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=VSS}
T {follower current raised while DUMP is high} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MF6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l177 lab=FSB}
C {lab_pin.sym} 820 1030 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=COMP}
C {lab_pin.sym} 820 1000 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MF7 l=20u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l181 lab=FR}
C {lab_pin.sym} 1020 1030 0 0 {name=l182 lab=FRB}
C {lab_pin.sym} 980 1000 0 0 {name=l183 lab=NB}
C {lab_pin.sym} 1020 1000 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MF8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l185 lab=FRB}
C {lab_pin.sym} 1220 1030 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l187 lab=COMP}
C {lab_pin.sym} 1220 1000 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MK1 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wake detector load, about 12 nA} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l189 lab=K}
C {lab_pin.sym} 20 1170 0 0 {name=l190 lab=VSC}
C {lab_pin.sym} -20 1200 0 0 {name=l191 lab=IB}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MK2 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {eight times MK1 at the final NB} 240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1170 0 0 {name=l193 lab=K}
C {lab_pin.sym} 220 1230 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l195 lab=NB}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MK3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {charges NB after release} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l197 lab=VSC}
C {lab_pin.sym} 420 1230 0 0 {name=l198 lab=NB}
C {lab_pin.sym} 380 1200 0 0 {name=l199 lab=K}
C {lab_pin.sym} 420 1200 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MK4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=K}
C {lab_pin.sym} 620 1230 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l203 lab=PD}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds COMP low while R is high} 840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l205 lab=COMP}
C {lab_pin.sym} 820 1230 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l207 lab=R}
C {lab_pin.sym} 820 1200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l209 lab=COMP}
C {lab_pin.sym} 1020 1170 0 0 {name=l210 lab=N3}
C {lab_pin.sym} 980 1200 0 0 {name=l211 lab=R}
C {lab_pin.sym} 1020 1200 0 0 {name=l212 lab=VSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l213 lab=R}
C {lab_pin.sym} 1220 1170 0 0 {name=l214 lab=VSC}
C {lab_pin.sym} 1180 1200 0 0 {name=l215 lab=PDHB}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=VSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MR2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases COMP 2 to 3 us after NB is up} 1440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 0 {name=l217 lab=R}
C {lab_pin.sym} 1420 1230 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l219 lab=NB}
C {lab_pin.sym} 1420 1200 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CR model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l221 lab=R}
C {lab_pin.sym} 1600 1230 0 0 {name=l222 lab=VSS}
