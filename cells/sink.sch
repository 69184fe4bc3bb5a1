v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=B0}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=B1}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=B2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=B3}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=B4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRT l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=RS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MRB l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=RS}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
T {reference unit: 4u/40u under 16u/2u self-cascode, 125 nA from IREF} 60 -20 0 0 0.2 0.2 {}
T {4u/40u in weak inversion: Vgs near 0.27 V keeps gate tunnelling near 1% of IREF, 160 um2 for matching} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSW1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VL}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=D1}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=B0}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MT1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 620 150 0 1 {name=l22 lab=S1}
C {lab_pin.sym} 580 120 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MB1 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l25 lab=S1}
C {lab_pin.sym} 620 270 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} 620 240 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSW2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=VL}
C {lab_pin.sym} 820 30 0 1 {name=l30 lab=D2}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=B1}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MT2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 820 150 0 1 {name=l34 lab=S2}
C {lab_pin.sym} 780 120 0 0 {name=l35 lab=IREF}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MB2 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l37 lab=S2}
C {lab_pin.sym} 820 270 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 780 240 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} 820 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MSW3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VL}
C {lab_pin.sym} 1020 30 0 1 {name=l42 lab=D3}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MT3 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l45 lab=D3}
C {lab_pin.sym} 1020 150 0 1 {name=l46 lab=S3}
C {lab_pin.sym} 980 120 0 0 {name=l47 lab=IREF}
C {lab_pin.sym} 1020 120 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MB3 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l49 lab=S3}
C {lab_pin.sym} 1020 270 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l51 lab=IREF}
C {lab_pin.sym} 1020 240 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSW4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=VL}
C {lab_pin.sym} 1220 30 0 1 {name=l54 lab=D4}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=B2}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MT4 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l57 lab=D4}
C {lab_pin.sym} 1220 150 0 1 {name=l58 lab=S4}
C {lab_pin.sym} 1180 120 0 0 {name=l59 lab=IREF}
C {lab_pin.sym} 1220 120 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MB4 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l61 lab=S4}
C {lab_pin.sym} 1220 270 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1180 240 0 0 {name=l63 lab=IREF}
C {lab_pin.sym} 1220 240 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MSW5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=VL}
C {lab_pin.sym} 1420 30 0 1 {name=l66 lab=D5}
C {lab_pin.sym} 1380 0 0 0 {name=l67 lab=B2}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MT5 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l69 lab=D5}
C {lab_pin.sym} 1420 150 0 1 {name=l70 lab=S5}
C {lab_pin.sym} 1380 120 0 0 {name=l71 lab=IREF}
C {lab_pin.sym} 1420 120 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MB5 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l73 lab=S5}
C {lab_pin.sym} 1420 270 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1380 240 0 0 {name=l75 lab=IREF}
C {lab_pin.sym} 1420 240 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MSW6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l77 lab=VL}
C {lab_pin.sym} 1620 30 0 1 {name=l78 lab=D6}
C {lab_pin.sym} 1580 0 0 0 {name=l79 lab=B2}
C {lab_pin.sym} 1620 0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MT6 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l81 lab=D6}
C {lab_pin.sym} 1620 150 0 1 {name=l82 lab=S6}
C {lab_pin.sym} 1580 120 0 0 {name=l83 lab=IREF}
C {lab_pin.sym} 1620 120 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MB6 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l85 lab=S6}
C {lab_pin.sym} 1620 270 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1580 240 0 0 {name=l87 lab=IREF}
C {lab_pin.sym} 1620 240 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MSW7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l89 lab=VL}
C {lab_pin.sym} 1820 30 0 1 {name=l90 lab=D7}
C {lab_pin.sym} 1780 0 0 0 {name=l91 lab=B2}
C {lab_pin.sym} 1820 0 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MT7 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l93 lab=D7}
C {lab_pin.sym} 1820 150 0 1 {name=l94 lab=S7}
C {lab_pin.sym} 1780 120 0 0 {name=l95 lab=IREF}
C {lab_pin.sym} 1820 120 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MB7 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l97 lab=S7}
C {lab_pin.sym} 1820 270 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1780 240 0 0 {name=l99 lab=IREF}
C {lab_pin.sym} 1820 240 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MSW8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l101 lab=VL}
C {lab_pin.sym} 420 430 0 1 {name=l102 lab=D8}
C {lab_pin.sym} 380 400 0 0 {name=l103 lab=B3}
C {lab_pin.sym} 420 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MT8 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l105 lab=D8}
C {lab_pin.sym} 420 550 0 1 {name=l106 lab=S8}
C {lab_pin.sym} 380 520 0 0 {name=l107 lab=IREF}
C {lab_pin.sym} 420 520 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MB8 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l109 lab=S8}
C {lab_pin.sym} 420 670 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 380 640 0 0 {name=l111 lab=IREF}
C {lab_pin.sym} 420 640 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MSW9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l113 lab=VL}
C {lab_pin.sym} 620 430 0 1 {name=l114 lab=D9}
C {lab_pin.sym} 580 400 0 0 {name=l115 lab=B3}
C {lab_pin.sym} 620 400 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MT9 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l117 lab=D9}
C {lab_pin.sym} 620 550 0 1 {name=l118 lab=S9}
C {lab_pin.sym} 580 520 0 0 {name=l119 lab=IREF}
C {lab_pin.sym} 620 520 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MB9 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l121 lab=S9}
C {lab_pin.sym} 620 670 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 580 640 0 0 {name=l123 lab=IREF}
C {lab_pin.sym} 620 640 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MSW10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l125 lab=VL}
C {lab_pin.sym} 820 430 0 1 {name=l126 lab=D10}
C {lab_pin.sym} 780 400 0 0 {name=l127 lab=B3}
C {lab_pin.sym} 820 400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MT10 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l129 lab=D10}
C {lab_pin.sym} 820 550 0 1 {name=l130 lab=S10}
C {lab_pin.sym} 780 520 0 0 {name=l131 lab=IREF}
C {lab_pin.sym} 820 520 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MB10 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l133 lab=S10}
C {lab_pin.sym} 820 670 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 780 640 0 0 {name=l135 lab=IREF}
C {lab_pin.sym} 820 640 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MSW11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l137 lab=VL}
C {lab_pin.sym} 1020 430 0 1 {name=l138 lab=D11}
C {lab_pin.sym} 980 400 0 0 {name=l139 lab=B3}
C {lab_pin.sym} 1020 400 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MT11 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l141 lab=D11}
C {lab_pin.sym} 1020 550 0 1 {name=l142 lab=S11}
C {lab_pin.sym} 980 520 0 0 {name=l143 lab=IREF}
C {lab_pin.sym} 1020 520 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MB11 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l145 lab=S11}
C {lab_pin.sym} 1020 670 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 980 640 0 0 {name=l147 lab=IREF}
C {lab_pin.sym} 1020 640 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MSW12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l149 lab=VL}
C {lab_pin.sym} 1220 430 0 1 {name=l150 lab=D12}
C {lab_pin.sym} 1180 400 0 0 {name=l151 lab=B3}
C {lab_pin.sym} 1220 400 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MT12 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l153 lab=D12}
C {lab_pin.sym} 1220 550 0 1 {name=l154 lab=S12}
C {lab_pin.sym} 1180 520 0 0 {name=l155 lab=IREF}
C {lab_pin.sym} 1220 520 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MB12 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l157 lab=S12}
C {lab_pin.sym} 1220 670 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1180 640 0 0 {name=l159 lab=IREF}
C {lab_pin.sym} 1220 640 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MSW13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l161 lab=VL}
C {lab_pin.sym} 1420 430 0 1 {name=l162 lab=D13}
C {lab_pin.sym} 1380 400 0 0 {name=l163 lab=B3}
C {lab_pin.sym} 1420 400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MT13 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l165 lab=D13}
C {lab_pin.sym} 1420 550 0 1 {name=l166 lab=S13}
C {lab_pin.sym} 1380 520 0 0 {name=l167 lab=IREF}
C {lab_pin.sym} 1420 520 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MB13 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l169 lab=S13}
C {lab_pin.sym} 1420 670 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1380 640 0 0 {name=l171 lab=IREF}
C {lab_pin.sym} 1420 640 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MSW14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l173 lab=VL}
C {lab_pin.sym} 1620 430 0 1 {name=l174 lab=D14}
C {lab_pin.sym} 1580 400 0 0 {name=l175 lab=B3}
C {lab_pin.sym} 1620 400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MT14 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l177 lab=D14}
C {lab_pin.sym} 1620 550 0 1 {name=l178 lab=S14}
C {lab_pin.sym} 1580 520 0 0 {name=l179 lab=IREF}
C {lab_pin.sym} 1620 520 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MB14 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l181 lab=S14}
C {lab_pin.sym} 1620 670 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1580 640 0 0 {name=l183 lab=IREF}
C {lab_pin.sym} 1620 640 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MSW15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l185 lab=VL}
C {lab_pin.sym} 1820 430 0 1 {name=l186 lab=D15}
C {lab_pin.sym} 1780 400 0 0 {name=l187 lab=B3}
C {lab_pin.sym} 1820 400 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MT15 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l189 lab=D15}
C {lab_pin.sym} 1820 550 0 1 {name=l190 lab=S15}
C {lab_pin.sym} 1780 520 0 0 {name=l191 lab=IREF}
C {lab_pin.sym} 1820 520 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MB15 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l193 lab=S15}
C {lab_pin.sym} 1820 670 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1780 640 0 0 {name=l195 lab=IREF}
C {lab_pin.sym} 1820 640 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MSW16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l197 lab=VL}
C {lab_pin.sym} 420 830 0 1 {name=l198 lab=D16}
C {lab_pin.sym} 380 800 0 0 {name=l199 lab=B4}
C {lab_pin.sym} 420 800 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MT16 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 1 {name=l201 lab=D16}
C {lab_pin.sym} 420 950 0 1 {name=l202 lab=S16}
C {lab_pin.sym} 380 920 0 0 {name=l203 lab=IREF}
C {lab_pin.sym} 420 920 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=MB16 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l205 lab=S16}
C {lab_pin.sym} 420 1070 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 380 1040 0 0 {name=l207 lab=IREF}
C {lab_pin.sym} 420 1040 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MSW17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l209 lab=VL}
C {lab_pin.sym} 620 830 0 1 {name=l210 lab=D17}
C {lab_pin.sym} 580 800 0 0 {name=l211 lab=B4}
C {lab_pin.sym} 620 800 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MT17 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l213 lab=D17}
C {lab_pin.sym} 620 950 0 1 {name=l214 lab=S17}
C {lab_pin.sym} 580 920 0 0 {name=l215 lab=IREF}
C {lab_pin.sym} 620 920 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MB17 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l217 lab=S17}
C {lab_pin.sym} 620 1070 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 580 1040 0 0 {name=l219 lab=IREF}
C {lab_pin.sym} 620 1040 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MSW18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l221 lab=VL}
C {lab_pin.sym} 820 830 0 1 {name=l222 lab=D18}
C {lab_pin.sym} 780 800 0 0 {name=l223 lab=B4}
C {lab_pin.sym} 820 800 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=MT18 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l225 lab=D18}
C {lab_pin.sym} 820 950 0 1 {name=l226 lab=S18}
C {lab_pin.sym} 780 920 0 0 {name=l227 lab=IREF}
C {lab_pin.sym} 820 920 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MB18 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l229 lab=S18}
C {lab_pin.sym} 820 1070 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 780 1040 0 0 {name=l231 lab=IREF}
C {lab_pin.sym} 820 1040 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MSW19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l233 lab=VL}
C {lab_pin.sym} 1020 830 0 1 {name=l234 lab=D19}
C {lab_pin.sym} 980 800 0 0 {name=l235 lab=B4}
C {lab_pin.sym} 1020 800 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 920 0 0 {name=MT19 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l237 lab=D19}
C {lab_pin.sym} 1020 950 0 1 {name=l238 lab=S19}
C {lab_pin.sym} 980 920 0 0 {name=l239 lab=IREF}
C {lab_pin.sym} 1020 920 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MB19 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l241 lab=S19}
C {lab_pin.sym} 1020 1070 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 980 1040 0 0 {name=l243 lab=IREF}
C {lab_pin.sym} 1020 1040 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSW20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l245 lab=VL}
C {lab_pin.sym} 1220 830 0 1 {name=l246 lab=D20}
C {lab_pin.sym} 1180 800 0 0 {name=l247 lab=B4}
C {lab_pin.sym} 1220 800 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MT20 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l249 lab=D20}
C {lab_pin.sym} 1220 950 0 1 {name=l250 lab=S20}
C {lab_pin.sym} 1180 920 0 0 {name=l251 lab=IREF}
C {lab_pin.sym} 1220 920 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MB20 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l253 lab=S20}
C {lab_pin.sym} 1220 1070 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1180 1040 0 0 {name=l255 lab=IREF}
C {lab_pin.sym} 1220 1040 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MSW21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l257 lab=VL}
C {lab_pin.sym} 1420 830 0 1 {name=l258 lab=D21}
C {lab_pin.sym} 1380 800 0 0 {name=l259 lab=B4}
C {lab_pin.sym} 1420 800 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 920 0 0 {name=MT21 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l261 lab=D21}
C {lab_pin.sym} 1420 950 0 1 {name=l262 lab=S21}
C {lab_pin.sym} 1380 920 0 0 {name=l263 lab=IREF}
C {lab_pin.sym} 1420 920 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=MB21 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=l265 lab=S21}
C {lab_pin.sym} 1420 1070 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 1380 1040 0 0 {name=l267 lab=IREF}
C {lab_pin.sym} 1420 1040 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MSW22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l269 lab=VL}
C {lab_pin.sym} 1620 830 0 1 {name=l270 lab=D22}
C {lab_pin.sym} 1580 800 0 0 {name=l271 lab=B4}
C {lab_pin.sym} 1620 800 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=MT22 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 1 {name=l273 lab=D22}
C {lab_pin.sym} 1620 950 0 1 {name=l274 lab=S22}
C {lab_pin.sym} 1580 920 0 0 {name=l275 lab=IREF}
C {lab_pin.sym} 1620 920 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MB22 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l277 lab=S22}
C {lab_pin.sym} 1620 1070 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l279 lab=IREF}
C {lab_pin.sym} 1620 1040 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MSW23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l281 lab=VL}
C {lab_pin.sym} 1820 830 0 1 {name=l282 lab=D23}
C {lab_pin.sym} 1780 800 0 0 {name=l283 lab=B4}
C {lab_pin.sym} 1820 800 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=MT23 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 890 0 1 {name=l285 lab=D23}
C {lab_pin.sym} 1820 950 0 1 {name=l286 lab=S23}
C {lab_pin.sym} 1780 920 0 0 {name=l287 lab=IREF}
C {lab_pin.sym} 1820 920 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MB23 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l289 lab=S23}
C {lab_pin.sym} 1820 1070 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 1780 1040 0 0 {name=l291 lab=IREF}
C {lab_pin.sym} 1820 1040 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSW24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l293 lab=VL}
C {lab_pin.sym} 420 1230 0 1 {name=l294 lab=D24}
C {lab_pin.sym} 380 1200 0 0 {name=l295 lab=B4}
C {lab_pin.sym} 420 1200 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MT24 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l297 lab=D24}
C {lab_pin.sym} 420 1350 0 1 {name=l298 lab=S24}
C {lab_pin.sym} 380 1320 0 0 {name=l299 lab=IREF}
C {lab_pin.sym} 420 1320 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MB24 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l301 lab=S24}
C {lab_pin.sym} 420 1470 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 380 1440 0 0 {name=l303 lab=IREF}
C {lab_pin.sym} 420 1440 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MSW25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l305 lab=VL}
C {lab_pin.sym} 620 1230 0 1 {name=l306 lab=D25}
C {lab_pin.sym} 580 1200 0 0 {name=l307 lab=B4}
C {lab_pin.sym} 620 1200 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MT25 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l309 lab=D25}
C {lab_pin.sym} 620 1350 0 1 {name=l310 lab=S25}
C {lab_pin.sym} 580 1320 0 0 {name=l311 lab=IREF}
C {lab_pin.sym} 620 1320 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1440 0 0 {name=MB25 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l313 lab=S25}
C {lab_pin.sym} 620 1470 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 580 1440 0 0 {name=l315 lab=IREF}
C {lab_pin.sym} 620 1440 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MSW26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l317 lab=VL}
C {lab_pin.sym} 820 1230 0 1 {name=l318 lab=D26}
C {lab_pin.sym} 780 1200 0 0 {name=l319 lab=B4}
C {lab_pin.sym} 820 1200 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1320 0 0 {name=MT26 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 1 {name=l321 lab=D26}
C {lab_pin.sym} 820 1350 0 1 {name=l322 lab=S26}
C {lab_pin.sym} 780 1320 0 0 {name=l323 lab=IREF}
C {lab_pin.sym} 820 1320 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MB26 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l325 lab=S26}
C {lab_pin.sym} 820 1470 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 780 1440 0 0 {name=l327 lab=IREF}
C {lab_pin.sym} 820 1440 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MSW27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l329 lab=VL}
C {lab_pin.sym} 1020 1230 0 1 {name=l330 lab=D27}
C {lab_pin.sym} 980 1200 0 0 {name=l331 lab=B4}
C {lab_pin.sym} 1020 1200 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MT27 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l333 lab=D27}
C {lab_pin.sym} 1020 1350 0 1 {name=l334 lab=S27}
C {lab_pin.sym} 980 1320 0 0 {name=l335 lab=IREF}
C {lab_pin.sym} 1020 1320 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MB27 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l337 lab=S27}
C {lab_pin.sym} 1020 1470 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 980 1440 0 0 {name=l339 lab=IREF}
C {lab_pin.sym} 1020 1440 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MSW28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l341 lab=VL}
C {lab_pin.sym} 1220 1230 0 1 {name=l342 lab=D28}
C {lab_pin.sym} 1180 1200 0 0 {name=l343 lab=B4}
C {lab_pin.sym} 1220 1200 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MT28 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l345 lab=D28}
C {lab_pin.sym} 1220 1350 0 1 {name=l346 lab=S28}
C {lab_pin.sym} 1180 1320 0 0 {name=l347 lab=IREF}
C {lab_pin.sym} 1220 1320 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MB28 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l349 lab=S28}
C {lab_pin.sym} 1220 1470 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 1180 1440 0 0 {name=l351 lab=IREF}
C {lab_pin.sym} 1220 1440 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MSW29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l353 lab=VL}
C {lab_pin.sym} 1420 1230 0 1 {name=l354 lab=D29}
C {lab_pin.sym} 1380 1200 0 0 {name=l355 lab=B4}
C {lab_pin.sym} 1420 1200 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MT29 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1290 0 1 {name=l357 lab=D29}
C {lab_pin.sym} 1420 1350 0 1 {name=l358 lab=S29}
C {lab_pin.sym} 1380 1320 0 0 {name=l359 lab=IREF}
C {lab_pin.sym} 1420 1320 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=MB29 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l361 lab=S29}
C {lab_pin.sym} 1420 1470 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 1380 1440 0 0 {name=l363 lab=IREF}
C {lab_pin.sym} 1420 1440 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MSW30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l365 lab=VL}
C {lab_pin.sym} 1620 1230 0 1 {name=l366 lab=D30}
C {lab_pin.sym} 1580 1200 0 0 {name=l367 lab=B4}
C {lab_pin.sym} 1620 1200 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=MT30 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l369 lab=D30}
C {lab_pin.sym} 1620 1350 0 1 {name=l370 lab=S30}
C {lab_pin.sym} 1580 1320 0 0 {name=l371 lab=IREF}
C {lab_pin.sym} 1620 1320 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MB30 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l373 lab=S30}
C {lab_pin.sym} 1620 1470 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 1580 1440 0 0 {name=l375 lab=IREF}
C {lab_pin.sym} 1620 1440 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MSW31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l377 lab=VL}
C {lab_pin.sym} 1820 1230 0 1 {name=l378 lab=D31}
C {lab_pin.sym} 1780 1200 0 0 {name=l379 lab=B4}
C {lab_pin.sym} 1820 1200 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MT31 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l381 lab=D31}
C {lab_pin.sym} 1820 1350 0 1 {name=l382 lab=S31}
C {lab_pin.sym} 1780 1320 0 0 {name=l383 lab=IREF}
C {lab_pin.sym} 1820 1320 0 1 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1440 0 0 {name=MB31 l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l385 lab=S31}
C {lab_pin.sym} 1820 1470 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 1780 1440 0 0 {name=l387 lab=IREF}
C {lab_pin.sym} 1820 1440 0 1 {name=l388 lab=VSS}
T {unit k: thick-oxide switch 1u/0.45u from bit B(j), 16u/2u cascode, 4u/40u mirror, 2^j units per bit} 400 -80 0 0 0.2 0.2 {}
T {16u/2u top holds the mirror drain still, so the unit stays within 1% from 0.3 to 1.2 V} 400 -60 0 0 0.2 0.2 {}
T {typed out by scripts/schematics/test_cells.py; edit the script, not this file} -400 -500 0 0 0.2 0.2 {}
