v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -210 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=F0}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=F1}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=F2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode for the 100 nA from ag_bias, stages mirror it 1:1} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=ps1}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {small starvers because their channel charge does not scale with the code} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=ps1}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=C}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=ns1}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=C}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ns1}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=ps2}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=B}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=ps2}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=A}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=B}
C {lab_pin.sym} 220 230 0 0 {name=l38 lab=ns2}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=A}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=ns2}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=ps3}
C {lab_pin.sym} 620 170 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=C}
C {lab_pin.sym} 820 170 0 0 {name=l50 lab=ps3}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=B}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=C}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=ns3}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=B}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=ns3}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPS4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=ps4}
C {lab_pin.sym} 1420 170 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=IB}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=CS}
C {lab_pin.sym} 20 370 0 0 {name=l66 lab=ps4}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=C}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 lab=CS}
C {lab_pin.sym} 220 430 0 0 {name=l70 lab=ns4}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=C}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNS4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=ns4}
C {lab_pin.sym} 420 430 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=NB}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPPDI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=PDB}
C {lab_pin.sym} 620 370 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=PD}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNPDI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=PDB}
C {lab_pin.sym} 820 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=PD}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPHOLD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l85 lab=C}
C {lab_pin.sym} 1020 370 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=PDB}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNHOLDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=A}
C {lab_pin.sym} 1220 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=PD}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=VSS}
T {A low, B and C high in power-down, so every ring node has one defined state} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPHOLDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l93 lab=B}
C {lab_pin.sym} 1420 370 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=PDB}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNHOLDCS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=CS}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=PD}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPHOLDIB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=IB}
C {lab_pin.sym} 220 570 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=PDB}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=VDD}
T {starvers held off while ag_bias is off} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNHOLDNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 420 630 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=PD}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=d6_n0}
C {lab_pin.sym} 620 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=F2}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MND61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l113 lab=d6_n1}
C {lab_pin.sym} 820 630 0 0 {name=l114 lab=d6_n0}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=F1}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MND62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=T6}
C {lab_pin.sym} 1020 630 0 0 {name=l118 lab=d6_n1}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=F0}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPD60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l121 lab=T6}
C {lab_pin.sym} 1220 570 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=F2}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPD61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l125 lab=T6}
C {lab_pin.sym} 1420 570 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=F1}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=T6}
C {lab_pin.sym} 20 770 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=F0}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MND50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l133 lab=d5_n0}
C {lab_pin.sym} 220 830 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=F2}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MND51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l137 lab=T5}
C {lab_pin.sym} 420 830 0 0 {name=l138 lab=d5_n0}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=F1}
C {lab_pin.sym} 420 800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPD50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l141 lab=T5}
C {lab_pin.sym} 620 770 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=F2}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPD51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l145 lab=T5}
C {lab_pin.sym} 820 770 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=F1}
C {lab_pin.sym} 820 800 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MND40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l149 lab=T4}
C {lab_pin.sym} 1020 830 0 0 {name=l150 lab=d4_n}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=F2}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MND41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l153 lab=d4_n}
C {lab_pin.sym} 1220 830 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=F1}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MND42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l157 lab=d4_n}
C {lab_pin.sym} 1420 830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=F0}
C {lab_pin.sym} 1420 800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=T4}
C {lab_pin.sym} 20 970 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=F2}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPD41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l165 lab=T4}
C {lab_pin.sym} 220 970 0 0 {name=l166 lab=d4_p}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=F1}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPD42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l169 lab=d4_p}
C {lab_pin.sym} 420 970 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=F0}
C {lab_pin.sym} 420 1000 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l173 lab=T3}
C {lab_pin.sym} 620 970 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=F2}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MND3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l177 lab=T3}
C {lab_pin.sym} 820 1030 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=F2}
C {lab_pin.sym} 820 1000 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MND20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l181 lab=T2}
C {lab_pin.sym} 1020 1030 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l183 lab=F2}
C {lab_pin.sym} 1020 1000 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MND21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l185 lab=T2}
C {lab_pin.sym} 1220 1030 0 0 {name=l186 lab=d2_n}
C {lab_pin.sym} 1180 1000 0 0 {name=l187 lab=F1}
C {lab_pin.sym} 1220 1000 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MND22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l189 lab=d2_n}
C {lab_pin.sym} 1420 1030 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l191 lab=F0}
C {lab_pin.sym} 1420 1000 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=d2_p}
C {lab_pin.sym} 20 1170 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=F2}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPD21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l197 lab=T2}
C {lab_pin.sym} 220 1170 0 0 {name=l198 lab=d2_p}
C {lab_pin.sym} 180 1200 0 0 {name=l199 lab=F1}
C {lab_pin.sym} 220 1200 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPD22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l201 lab=T2}
C {lab_pin.sym} 420 1170 0 0 {name=l202 lab=d2_p}
C {lab_pin.sym} 380 1200 0 0 {name=l203 lab=F0}
C {lab_pin.sym} 420 1200 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPD10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l205 lab=d1_p0}
C {lab_pin.sym} 620 1170 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l207 lab=F2}
C {lab_pin.sym} 620 1200 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPD11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l209 lab=T1}
C {lab_pin.sym} 820 1170 0 0 {name=l210 lab=d1_p0}
C {lab_pin.sym} 780 1200 0 0 {name=l211 lab=F1}
C {lab_pin.sym} 820 1200 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MND10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l213 lab=T1}
C {lab_pin.sym} 1020 1230 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l215 lab=F2}
C {lab_pin.sym} 1020 1200 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MND11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l217 lab=T1}
C {lab_pin.sym} 1220 1230 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l219 lab=F1}
C {lab_pin.sym} 1220 1200 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPD00 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l221 lab=d0_p0}
C {lab_pin.sym} 1420 1170 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 1380 1200 0 0 {name=l223 lab=F2}
C {lab_pin.sym} 1420 1200 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPD01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l225 lab=d0_p1}
C {lab_pin.sym} 20 1370 0 0 {name=l226 lab=d0_p0}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=F1}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPD02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l229 lab=T0}
C {lab_pin.sym} 220 1370 0 0 {name=l230 lab=d0_p1}
C {lab_pin.sym} 180 1400 0 0 {name=l231 lab=F0}
C {lab_pin.sym} 220 1400 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MND00 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l233 lab=T0}
C {lab_pin.sym} 420 1430 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l235 lab=F2}
C {lab_pin.sym} 420 1400 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MND01 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l237 lab=T0}
C {lab_pin.sym} 620 1430 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l239 lab=F1}
C {lab_pin.sym} 620 1400 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MND02 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l241 lab=T0}
C {lab_pin.sym} 820 1430 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l243 lab=F0}
C {lab_pin.sym} 820 1400 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CFA model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l245 lab=A}
C {lab_pin.sym} 1000 1430 0 0 {name=l246 lab=VSS}
T {fixed load, sets the top code} 1040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CA0 model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l247 lab=A}
C {lab_pin.sym} 1200 1430 0 0 {name=l248 lab=ba0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MSA0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l249 lab=ba0}
C {lab_pin.sym} 1420 1430 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l251 lab=T0}
C {lab_pin.sym} 1420 1400 0 0 {name=l252 lab=VSS}
T {hv switch, because an idle lv switch would leak a few nA from the node through the tie when hot} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MTA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l253 lab=ba0}
C {lab_pin.sym} 20 1570 0 0 {name=l254 lab=A}
C {lab_pin.sym} -20 1600 0 0 {name=l255 lab=T0}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=VDD}
T {ties an idle plate to its own node; smallest lv PMOS, because its channel loads the node while the capacitor is idle} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CA1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l257 lab=A}
C {lab_pin.sym} 200 1630 0 0 {name=l258 lab=ba1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MSA1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l259 lab=ba1}
C {lab_pin.sym} 420 1630 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l261 lab=T1}
C {lab_pin.sym} 420 1600 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MTA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l263 lab=ba1}
C {lab_pin.sym} 620 1570 0 0 {name=l264 lab=A}
C {lab_pin.sym} 580 1600 0 0 {name=l265 lab=T1}
C {lab_pin.sym} 620 1600 0 0 {name=l266 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CA2 model=cap_cmim w=4.43u l=4.43u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l267 lab=A}
C {lab_pin.sym} 800 1630 0 0 {name=l268 lab=ba2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=MSA2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l269 lab=ba2}
C {lab_pin.sym} 1020 1630 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=l271 lab=T2}
C {lab_pin.sym} 1020 1600 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MTA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 0 {name=l273 lab=ba2}
C {lab_pin.sym} 1220 1570 0 0 {name=l274 lab=A}
C {lab_pin.sym} 1180 1600 0 0 {name=l275 lab=T2}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CA3 model=cap_cmim w=3.86u l=3.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l277 lab=A}
C {lab_pin.sym} 1400 1630 0 0 {name=l278 lab=ba3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MSA3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l279 lab=ba3}
C {lab_pin.sym} 20 1830 0 0 {name=l280 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l281 lab=T3}
C {lab_pin.sym} 20 1800 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MTA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l283 lab=ba3}
C {lab_pin.sym} 220 1770 0 0 {name=l284 lab=A}
C {lab_pin.sym} 180 1800 0 0 {name=l285 lab=T3}
C {lab_pin.sym} 220 1800 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CA4 model=cap_cmim w=3.25u l=3.25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l287 lab=A}
C {lab_pin.sym} 400 1830 0 0 {name=l288 lab=ba4}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MSA4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l289 lab=ba4}
C {lab_pin.sym} 620 1830 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l291 lab=T4}
C {lab_pin.sym} 620 1800 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MTA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l293 lab=ba4}
C {lab_pin.sym} 820 1770 0 0 {name=l294 lab=A}
C {lab_pin.sym} 780 1800 0 0 {name=l295 lab=T4}
C {lab_pin.sym} 820 1800 0 0 {name=l296 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=CA5 model=cap_cmim w=2.73u l=2.73u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l297 lab=A}
C {lab_pin.sym} 1000 1830 0 0 {name=l298 lab=ba5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MSA5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l299 lab=ba5}
C {lab_pin.sym} 1220 1830 0 0 {name=l300 lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l301 lab=T5}
C {lab_pin.sym} 1220 1800 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MTA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l303 lab=ba5}
C {lab_pin.sym} 1420 1770 0 0 {name=l304 lab=A}
C {lab_pin.sym} 1380 1800 0 0 {name=l305 lab=T5}
C {lab_pin.sym} 1420 1800 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CA6 model=cap_cmim w=2.32u l=2.32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l307 lab=A}
C {lab_pin.sym} 0 2030 0 0 {name=l308 lab=ba6}
T {steps of 1.39, trimmed with ag_bias as the source over all three corners} 40 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MSA6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l309 lab=ba6}
C {lab_pin.sym} 220 2030 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 180 2000 0 0 {name=l311 lab=T6}
C {lab_pin.sym} 220 2000 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MTA6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l313 lab=ba6}
C {lab_pin.sym} 420 1970 0 0 {name=l314 lab=A}
C {lab_pin.sym} 380 2000 0 0 {name=l315 lab=T6}
C {lab_pin.sym} 420 2000 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CFB model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l317 lab=B}
C {lab_pin.sym} 600 2030 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CB0 model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l319 lab=B}
C {lab_pin.sym} 800 2030 0 0 {name=l320 lab=bb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=MSB0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l321 lab=bb0}
C {lab_pin.sym} 1020 2030 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 980 2000 0 0 {name=l323 lab=T0}
C {lab_pin.sym} 1020 2000 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MTB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l325 lab=bb0}
C {lab_pin.sym} 1220 1970 0 0 {name=l326 lab=B}
C {lab_pin.sym} 1180 2000 0 0 {name=l327 lab=T0}
C {lab_pin.sym} 1220 2000 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=CB1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l329 lab=B}
C {lab_pin.sym} 1400 2030 0 0 {name=l330 lab=bb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MSB1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l331 lab=bb1}
C {lab_pin.sym} 20 2230 0 0 {name=l332 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l333 lab=T1}
C {lab_pin.sym} 20 2200 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MTB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l335 lab=bb1}
C {lab_pin.sym} 220 2170 0 0 {name=l336 lab=B}
C {lab_pin.sym} 180 2200 0 0 {name=l337 lab=T1}
C {lab_pin.sym} 220 2200 0 0 {name=l338 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 2200 0 0 {name=CB2 model=cap_cmim w=4.43u l=4.43u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l339 lab=B}
C {lab_pin.sym} 400 2230 0 0 {name=l340 lab=bb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MSB2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l341 lab=bb2}
C {lab_pin.sym} 620 2230 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 580 2200 0 0 {name=l343 lab=T2}
C {lab_pin.sym} 620 2200 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MTB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 0 {name=l345 lab=bb2}
C {lab_pin.sym} 820 2170 0 0 {name=l346 lab=B}
C {lab_pin.sym} 780 2200 0 0 {name=l347 lab=T2}
C {lab_pin.sym} 820 2200 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 2200 0 0 {name=CB3 model=cap_cmim w=3.86u l=3.86u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l349 lab=B}
C {lab_pin.sym} 1000 2230 0 0 {name=l350 lab=bb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=MSB3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l351 lab=bb3}
C {lab_pin.sym} 1220 2230 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 1180 2200 0 0 {name=l353 lab=T3}
C {lab_pin.sym} 1220 2200 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MTB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=l355 lab=bb3}
C {lab_pin.sym} 1420 2170 0 0 {name=l356 lab=B}
C {lab_pin.sym} 1380 2200 0 0 {name=l357 lab=T3}
C {lab_pin.sym} 1420 2200 0 0 {name=l358 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CB4 model=cap_cmim w=3.25u l=3.25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l359 lab=B}
C {lab_pin.sym} 0 2430 0 0 {name=l360 lab=bb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2400 0 0 {name=MSB4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l361 lab=bb4}
C {lab_pin.sym} 220 2430 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 180 2400 0 0 {name=l363 lab=T4}
C {lab_pin.sym} 220 2400 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MTB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l365 lab=bb4}
C {lab_pin.sym} 420 2370 0 0 {name=l366 lab=B}
C {lab_pin.sym} 380 2400 0 0 {name=l367 lab=T4}
C {lab_pin.sym} 420 2400 0 0 {name=l368 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CB5 model=cap_cmim w=2.73u l=2.73u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l369 lab=B}
C {lab_pin.sym} 600 2430 0 0 {name=l370 lab=bb5}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MSB5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l371 lab=bb5}
C {lab_pin.sym} 820 2430 0 0 {name=l372 lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l373 lab=T5}
C {lab_pin.sym} 820 2400 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MTB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2430 0 0 {name=l375 lab=bb5}
C {lab_pin.sym} 1020 2370 0 0 {name=l376 lab=B}
C {lab_pin.sym} 980 2400 0 0 {name=l377 lab=T5}
C {lab_pin.sym} 1020 2400 0 0 {name=l378 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CB6 model=cap_cmim w=2.32u l=2.32u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l379 lab=B}
C {lab_pin.sym} 1200 2430 0 0 {name=l380 lab=bb6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MSB6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l381 lab=bb6}
C {lab_pin.sym} 1420 2430 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 1380 2400 0 0 {name=l383 lab=T6}
C {lab_pin.sym} 1420 2400 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MTB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l385 lab=bb6}
C {lab_pin.sym} 20 2570 0 0 {name=l386 lab=B}
C {lab_pin.sym} -20 2600 0 0 {name=l387 lab=T6}
C {lab_pin.sym} 20 2600 0 0 {name=l388 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 2600 0 0 {name=CFC model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2570 0 0 {name=l389 lab=C}
C {lab_pin.sym} 200 2630 0 0 {name=l390 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2600 0 0 {name=CC0 model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2570 0 0 {name=l391 lab=C}
C {lab_pin.sym} 400 2630 0 0 {name=l392 lab=bc0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=MSC0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l393 lab=bc0}
C {lab_pin.sym} 620 2630 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 580 2600 0 0 {name=l395 lab=T0}
C {lab_pin.sym} 620 2600 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MTC0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2630 0 0 {name=l397 lab=bc0}
C {lab_pin.sym} 820 2570 0 0 {name=l398 lab=C}
C {lab_pin.sym} 780 2600 0 0 {name=l399 lab=T0}
C {lab_pin.sym} 820 2600 0 0 {name=l400 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 2600 0 0 {name=CC1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l401 lab=C}
C {lab_pin.sym} 1000 2630 0 0 {name=l402 lab=bc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MSC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l403 lab=bc1}
C {lab_pin.sym} 1220 2630 0 0 {name=l404 lab=VSS}
C {lab_pin.sym} 1180 2600 0 0 {name=l405 lab=T1}
C {lab_pin.sym} 1220 2600 0 0 {name=l406 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=MTC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l407 lab=bc1}
C {lab_pin.sym} 1420 2570 0 0 {name=l408 lab=C}
C {lab_pin.sym} 1380 2600 0 0 {name=l409 lab=T1}
C {lab_pin.sym} 1420 2600 0 0 {name=l410 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CC2 model=cap_cmim w=4.43u l=4.43u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l411 lab=C}
C {lab_pin.sym} 0 2830 0 0 {name=l412 lab=bc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2800 0 0 {name=MSC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l413 lab=bc2}
C {lab_pin.sym} 220 2830 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 180 2800 0 0 {name=l415 lab=T2}
C {lab_pin.sym} 220 2800 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MTC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l417 lab=bc2}
C {lab_pin.sym} 420 2770 0 0 {name=l418 lab=C}
C {lab_pin.sym} 380 2800 0 0 {name=l419 lab=T2}
C {lab_pin.sym} 420 2800 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 2800 0 0 {name=CC3 model=cap_cmim w=3.86u l=3.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l421 lab=C}
C {lab_pin.sym} 600 2830 0 0 {name=l422 lab=bc3}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2800 0 0 {name=MSC3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l423 lab=bc3}
C {lab_pin.sym} 820 2830 0 0 {name=l424 lab=VSS}
C {lab_pin.sym} 780 2800 0 0 {name=l425 lab=T3}
C {lab_pin.sym} 820 2800 0 0 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=MTC3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2830 0 0 {name=l427 lab=bc3}
C {lab_pin.sym} 1020 2770 0 0 {name=l428 lab=C}
C {lab_pin.sym} 980 2800 0 0 {name=l429 lab=T3}
C {lab_pin.sym} 1020 2800 0 0 {name=l430 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CC4 model=cap_cmim w=3.25u l=3.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l431 lab=C}
C {lab_pin.sym} 1200 2830 0 0 {name=l432 lab=bc4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2800 0 0 {name=MSC4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=l433 lab=bc4}
C {lab_pin.sym} 1420 2830 0 0 {name=l434 lab=VSS}
C {lab_pin.sym} 1380 2800 0 0 {name=l435 lab=T4}
C {lab_pin.sym} 1420 2800 0 0 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MTC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l437 lab=bc4}
C {lab_pin.sym} 20 2970 0 0 {name=l438 lab=C}
C {lab_pin.sym} -20 3000 0 0 {name=l439 lab=T4}
C {lab_pin.sym} 20 3000 0 0 {name=l440 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 3000 0 0 {name=CC5 model=cap_cmim w=2.73u l=2.73u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=l441 lab=C}
C {lab_pin.sym} 200 3030 0 0 {name=l442 lab=bc5}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MSC5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l443 lab=bc5}
C {lab_pin.sym} 420 3030 0 0 {name=l444 lab=VSS}
C {lab_pin.sym} 380 3000 0 0 {name=l445 lab=T5}
C {lab_pin.sym} 420 3000 0 0 {name=l446 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MTC5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l447 lab=bc5}
C {lab_pin.sym} 620 2970 0 0 {name=l448 lab=C}
C {lab_pin.sym} 580 3000 0 0 {name=l449 lab=T5}
C {lab_pin.sym} 620 3000 0 0 {name=l450 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 3000 0 0 {name=CC6 model=cap_cmim w=2.32u l=2.32u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l451 lab=C}
C {lab_pin.sym} 800 3030 0 0 {name=l452 lab=bc6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3000 0 0 {name=MSC6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l453 lab=bc6}
C {lab_pin.sym} 1020 3030 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 980 3000 0 0 {name=l455 lab=T6}
C {lab_pin.sym} 1020 3000 0 0 {name=l456 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MTC6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l457 lab=bc6}
C {lab_pin.sym} 1220 2970 0 0 {name=l458 lab=C}
C {lab_pin.sym} 1180 3000 0 0 {name=l459 lab=T6}
C {lab_pin.sym} 1220 3000 0 0 {name=l460 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPB1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 0 {name=l461 lab=CB}
C {lab_pin.sym} 1420 2970 0 0 {name=l462 lab=VDD}
C {lab_pin.sym} 1380 3000 0 0 {name=l463 lab=CS}
C {lab_pin.sym} 1420 3000 0 0 {name=l464 lab=VDD}
T {weak and long, so the slow CS edge draws little crowbar current, yet strong enough for a CB edge of a few ns} 1440 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNB1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l465 lab=CB}
C {lab_pin.sym} 20 3230 0 0 {name=l466 lab=VSS}
C {lab_pin.sym} -20 3200 0 0 {name=l467 lab=CS}
C {lab_pin.sym} 20 3200 0 0 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MPO0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l469 lab=o_p0}
C {lab_pin.sym} 220 3170 0 0 {name=l470 lab=VDD}
C {lab_pin.sym} 180 3200 0 0 {name=l471 lab=CB}
C {lab_pin.sym} 220 3200 0 0 {name=l472 lab=VDD}
T {output NOR, the only fast stage, so a CLK edge is one stage flipping} 240 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3230 0 0 {name=l473 lab=CLK}
C {lab_pin.sym} 420 3170 0 0 {name=l474 lab=o_p0}
C {lab_pin.sym} 380 3200 0 0 {name=l475 lab=PD}
C {lab_pin.sym} 420 3200 0 0 {name=l476 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MNO0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l477 lab=CLK}
C {lab_pin.sym} 620 3230 0 0 {name=l478 lab=VSS}
C {lab_pin.sym} 580 3200 0 0 {name=l479 lab=CB}
C {lab_pin.sym} 620 3200 0 0 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l481 lab=CLK}
C {lab_pin.sym} 820 3230 0 0 {name=l482 lab=VSS}
C {lab_pin.sym} 780 3200 0 0 {name=l483 lab=PD}
C {lab_pin.sym} 820 3200 0 0 {name=l484 lab=VSS}
