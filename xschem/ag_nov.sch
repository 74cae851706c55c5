v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=RSEL}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -120 0 0 {name=p6 lab=PH1}
C {opin.sym} -400 -90 0 0 {name=p7 lab=PH2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=PH2_3X}
C {opin.sym} -400 -30 0 0 {name=p9 lab=PH2_2X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNCK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=RSELB}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=RSEL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=RSELB}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=RSEL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=n1_p0}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=n1_pq}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=n1_p0}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=FB2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=FB2}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPN20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=n2_p0}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=n2_pq}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=n2_p0}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=FB1}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNN20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=N2}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNN21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=FB1}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPDL1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=dl1}
C {lab_pin.sym} 820 170 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VDD}
T {long channel sets the dead time} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNDL1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=dl1}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=N1}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CDL1 model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l57 lab=dl1}
C {lab_pin.sym} 1200 230 0 0 {name=l58 lab=VSS}
T {14 fF, sets most of the dead time} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPFB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l59 lab=FB1}
C {lab_pin.sym} 1420 170 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l61 lab=dl1}
C {lab_pin.sym} 1420 200 0 0 {name=l62 lab=VDD}
T {L=0.5u limits crowbar on the slow edge} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNFB1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=FB1}
C {lab_pin.sym} 20 430 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=dl1}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPDL2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=dl2}
C {lab_pin.sym} 220 370 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNDL2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l71 lab=dl2}
C {lab_pin.sym} 420 430 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l73 lab=N2}
C {lab_pin.sym} 420 400 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CDL2 model=cap_cmim w=3.0u l=3.0u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l75 lab=dl2}
C {lab_pin.sym} 600 430 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPFB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l77 lab=FB2}
C {lab_pin.sym} 820 370 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l79 lab=dl2}
C {lab_pin.sym} 820 400 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNFB2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l81 lab=FB2}
C {lab_pin.sym} 1020 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l83 lab=dl2}
C {lab_pin.sym} 1020 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l85 lab=N1B}
C {lab_pin.sym} 1220 370 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l87 lab=N1}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l89 lab=N1B}
C {lab_pin.sym} 1420 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l91 lab=N1}
C {lab_pin.sym} 1420 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPO2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=N2B}
C {lab_pin.sym} 20 570 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=N2}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l97 lab=N2B}
C {lab_pin.sym} 220 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l99 lab=N2}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPPH10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l101 lab=ph1_p0}
C {lab_pin.sym} 420 570 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l103 lab=N1B}
C {lab_pin.sym} 420 600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPPH11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=ph1_p1}
C {lab_pin.sym} 620 570 0 0 {name=l106 lab=ph1_p0}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=PD}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPPH12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l109 lab=PH1}
C {lab_pin.sym} 820 570 0 0 {name=l110 lab=ph1_p1}
C {lab_pin.sym} 780 600 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNPH10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l113 lab=PH1}
C {lab_pin.sym} 1020 630 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l115 lab=N1B}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNPH11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=PH1}
C {lab_pin.sym} 1220 630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l119 lab=PD}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNPH12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l121 lab=PH1}
C {lab_pin.sym} 1420 630 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l124 lab=VSS}
T {grounded third inputs match the gated outputs' delay} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPPH20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l125 lab=ph2_p0}
C {lab_pin.sym} 20 770 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l127 lab=N2B}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPPH21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l129 lab=ph2_p1}
C {lab_pin.sym} 220 770 0 0 {name=l130 lab=ph2_p0}
C {lab_pin.sym} 180 800 0 0 {name=l131 lab=PD}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPPH22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l133 lab=PH2}
C {lab_pin.sym} 420 770 0 0 {name=l134 lab=ph2_p1}
C {lab_pin.sym} 380 800 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNPH20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=PH2}
C {lab_pin.sym} 620 830 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l139 lab=N2B}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNPH21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l141 lab=PH2}
C {lab_pin.sym} 820 830 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 820 800 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNPH22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l145 lab=PH2}
C {lab_pin.sym} 1020 830 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPP3X0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l149 lab=p3x_p0}
C {lab_pin.sym} 1220 770 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l151 lab=N2B}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPP3X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l153 lab=p3x_p1}
C {lab_pin.sym} 1420 770 0 0 {name=l154 lab=p3x_p0}
C {lab_pin.sym} 1380 800 0 0 {name=l155 lab=PD}
C {lab_pin.sym} 1420 800 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPP3X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l157 lab=PH2_3X}
C {lab_pin.sym} 20 970 0 0 {name=l158 lab=p3x_p1}
C {lab_pin.sym} -20 1000 0 0 {name=l159 lab=RSEL}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNP3X0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l161 lab=PH2_3X}
C {lab_pin.sym} 220 1030 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l163 lab=N2B}
C {lab_pin.sym} 220 1000 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNP3X1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l165 lab=PH2_3X}
C {lab_pin.sym} 420 1030 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l167 lab=PD}
C {lab_pin.sym} 420 1000 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNP3X2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=PH2_3X}
C {lab_pin.sym} 620 1030 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l171 lab=RSEL}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPP2X0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l173 lab=p2x_p0}
C {lab_pin.sym} 820 970 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l175 lab=N2B}
C {lab_pin.sym} 820 1000 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPP2X1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l177 lab=p2x_p1}
C {lab_pin.sym} 1020 970 0 0 {name=l178 lab=p2x_p0}
C {lab_pin.sym} 980 1000 0 0 {name=l179 lab=PD}
C {lab_pin.sym} 1020 1000 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPP2X2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l181 lab=PH2_2X}
C {lab_pin.sym} 1220 970 0 0 {name=l182 lab=p2x_p1}
C {lab_pin.sym} 1180 1000 0 0 {name=l183 lab=RSELB}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNP2X0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l185 lab=PH2_2X}
C {lab_pin.sym} 1420 1030 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1380 1000 0 0 {name=l187 lab=N2B}
C {lab_pin.sym} 1420 1000 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNP2X1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 lab=PH2_2X}
C {lab_pin.sym} 20 1230 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l191 lab=PD}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNP2X2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l193 lab=PH2_2X}
C {lab_pin.sym} 220 1230 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l195 lab=RSELB}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPN1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l902 lab=n1_pq}
C {lab_pin.sym} -20 1400 0 0 {name=l903 lab=PD}
C {lab_pin.sym} 20 1400 0 0 {name=l904 lab=VDD}
T {PD is a third input of both latch NORs, so power-down leaves one defined state} 40 1320 0 0 0.2 0.2 {}
T {twice the stack width, so the third series device costs little rise time} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNN1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l905 lab=N1}
C {lab_pin.sym} 220 1430 0 0 {name=l906 lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l907 lab=PD}
C {lab_pin.sym} 220 1400 0 0 {name=l908 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPN2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l909 lab=VDD}
C {lab_pin.sym} 420 1430 0 0 {name=l910 lab=n2_pq}
C {lab_pin.sym} 380 1400 0 0 {name=l911 lab=PD}
C {lab_pin.sym} 420 1400 0 0 {name=l912 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNN2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l913 lab=N2}
C {lab_pin.sym} 620 1430 0 0 {name=l914 lab=VSS}
C {lab_pin.sym} 580 1400 0 0 {name=l915 lab=PD}
C {lab_pin.sym} 620 1400 0 0 {name=l916 lab=VSS}
