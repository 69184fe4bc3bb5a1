v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDT}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VL}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=SCAN_CLK}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=SCAN_IN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=SCAN_LOAD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=SCAN_RST_N}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=CODE0}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=CODE1}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=CODE2}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=CODE3}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=CODE4}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=MUX_SEL}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=MUX_EN}
C {iopin.sym} -400 20 0 0 {name=p15 lab=HK_BIT}
C {iopin.sym} -400 50 0 0 {name=p16 lab=HKOFF}
C {iopin.sym} -400 80 0 0 {name=p17 lab=HKOFF_N}
C {iopin.sym} -400 110 0 0 {name=p18 lab=VREF}
C {iopin.sym} -400 140 0 0 {name=p19 lab=VREFBUF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPFLD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=VL}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=FIELD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=VDDT}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNFLD l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l24 lab=FIELD}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=VDDT}
C {lab_pin.sym} 20 120 0 1 {name=l27 lab=VSS}
T {FIELD = V_L while VDDT is absent. The weak thick-oxide nMOS puts the trip point above V_L/2} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MPD1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l28 lab=VDDT}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=FIELD}
C {lab_pin.sym} 320 300 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MPD2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l32 lab=SCAN_CLK}
C {lab_pin.sym} 520 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=FIELD}
C {lab_pin.sym} 520 300 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MPD3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l36 lab=SCAN_IN}
C {lab_pin.sym} 720 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=FIELD}
C {lab_pin.sym} 720 300 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MPD4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l40 lab=SCAN_LOAD}
C {lab_pin.sym} 920 330 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=FIELD}
C {lab_pin.sym} 920 300 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MPD5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l44 lab=SCAN_RST_N}
C {lab_pin.sym} 1120 330 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1080 300 0 0 {name=l46 lab=FIELD}
C {lab_pin.sym} 1120 300 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MPD6 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l48 lab=CODE0}
C {lab_pin.sym} 1320 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l50 lab=FIELD}
C {lab_pin.sym} 1320 300 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MPD7 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l52 lab=CODE1}
C {lab_pin.sym} 1520 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=FIELD}
C {lab_pin.sym} 1520 300 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=MPD8 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l56 lab=CODE2}
C {lab_pin.sym} 320 490 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 280 460 0 0 {name=l58 lab=FIELD}
C {lab_pin.sym} 320 460 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 460 0 0 {name=MPD9 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l60 lab=CODE3}
C {lab_pin.sym} 520 490 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 480 460 0 0 {name=l62 lab=FIELD}
C {lab_pin.sym} 520 460 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 460 0 0 {name=MPD10 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l64 lab=CODE4}
C {lab_pin.sym} 720 490 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 680 460 0 0 {name=l66 lab=FIELD}
C {lab_pin.sym} 720 460 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 460 0 0 {name=MPD11 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l68 lab=MUX_SEL}
C {lab_pin.sym} 920 490 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 880 460 0 0 {name=l70 lab=FIELD}
C {lab_pin.sym} 920 460 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 460 0 0 {name=MPD12 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l72 lab=MUX_EN}
C {lab_pin.sym} 1120 490 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1080 460 0 0 {name=l74 lab=FIELD}
C {lab_pin.sym} 1120 460 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 460 0 0 {name=MPD13 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l76 lab=HK_BIT}
C {lab_pin.sym} 1320 490 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1280 460 0 0 {name=l78 lab=FIELD}
C {lab_pin.sym} 1320 460 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 460 0 0 {name=MPD14 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l80 lab=VREFBUF}
C {lab_pin.sym} 1520 490 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l82 lab=FIELD}
C {lab_pin.sym} 1520 460 0 1 {name=l83 lab=VSS}
T {thick-oxide pull-downs 0.3u/4u, on in the field only. Thin gates at V_L would tunnel 20 nA from VL} 300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPHK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l84 lab=VL}
C {lab_pin.sym} 20 730 0 1 {name=l85 lab=HKOFF_N}
C {lab_pin.sym} -20 700 0 0 {name=l86 lab=HK_BIT}
C {lab_pin.sym} 20 700 0 1 {name=l87 lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MNHK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l88 lab=HKOFF_N}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} -20 820 0 0 {name=l90 lab=HK_BIT}
C {lab_pin.sym} 20 820 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPHK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l92 lab=VL}
C {lab_pin.sym} 220 730 0 1 {name=l93 lab=HKOFF}
C {lab_pin.sym} 180 700 0 0 {name=l94 lab=HKOFF_N}
C {lab_pin.sym} 220 700 0 1 {name=l95 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MNHK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l96 lab=HKOFF}
C {lab_pin.sym} 220 850 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 180 820 0 0 {name=l98 lab=HKOFF_N}
C {lab_pin.sym} 220 820 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l100 lab=VDDT}
C {lab_pin.sym} 820 730 0 1 {name=l101 lab=PB}
C {lab_pin.sym} 780 700 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 820 700 0 1 {name=l103 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MNB l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l104 lab=PB}
C {lab_pin.sym} 820 850 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 780 820 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 820 820 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MPT l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l108 lab=VDDT}
C {lab_pin.sym} 1020 730 0 1 {name=l109 lab=TAIL}
C {lab_pin.sym} 980 700 0 0 {name=l110 lab=PB}
C {lab_pin.sym} 1020 700 0 1 {name=l111 lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 820 0 0 {name=MPI1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l112 lab=TAIL}
C {lab_pin.sym} 1220 850 0 1 {name=l113 lab=N1}
C {lab_pin.sym} 1180 820 0 0 {name=l114 lab=VREF}
C {lab_pin.sym} 1220 820 0 1 {name=l115 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 820 0 0 {name=MPI2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l116 lab=TAIL}
C {lab_pin.sym} 1420 850 0 1 {name=l117 lab=VREFBUF}
C {lab_pin.sym} 1380 820 0 0 {name=l118 lab=VREFBUF}
C {lab_pin.sym} 1420 820 0 1 {name=l119 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MNL1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l120 lab=N1}
C {lab_pin.sym} 1220 990 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1180 960 0 0 {name=l122 lab=N1}
C {lab_pin.sym} 1220 960 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MNL2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l124 lab=VREFBUF}
C {lab_pin.sym} 1420 990 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1380 960 0 0 {name=l126 lab=N1}
C {lab_pin.sym} 1420 960 0 1 {name=l127 lab=VSS}
T {bias from VDDT alone: MPB/MNB diodes, about 0.6 uA, tail mirrors 2x} 800 620 0 0 0.2 0.2 {}
T {pMOS pair in its own well: VREF near 0.4 V sees gates only} 1200 740 0 0 0.2 0.2 {}
T {1u/20u mirror: Vgs near the 0.4 V output, so offset stays within 4 mV with the meter} 1200 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MCLS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l128 lab=CLAMP_SENSE}
C {lab_pin.sym} 20 1330 0 1 {name=l129 lab=CLAMP_TAIL}
C {lab_pin.sym} -20 1300 0 0 {name=l130 lab=VL}
C {lab_pin.sym} 20 1300 0 1 {name=l131 lab=VSS}
T {thick gate: senses VL and draws nothing from it. 8u for a sharp pair at 5 uA} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MCLR l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l132 lab=VDDT}
C {lab_pin.sym} 320 1330 0 1 {name=l133 lab=CLAMP_TAIL}
C {lab_pin.sym} 280 1300 0 0 {name=l134 lab=VDDT}
C {lab_pin.sym} 320 1300 0 1 {name=l135 lab=VSS}
T {12 fingers of MCLS: the pair balances with VL about nUt ln 12 (85 mV) above VDDT} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MCLT l=20u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l136 lab=CLAMP_TAIL}
C {lab_pin.sym} 620 1330 0 1 {name=l137 lab=CLAMP_EN}
C {lab_pin.sym} 580 1300 0 0 {name=l138 lab=PB}
C {lab_pin.sym} 620 1300 0 1 {name=l139 lab=VSS}
T {tail of 8 MNB units, 3.5 to 7 uA from VDDT} 560 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MCLE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l140 lab=CLAMP_EN}
C {lab_pin.sym} 920 1330 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=l142 lab=HK_BIT}
C {lab_pin.sym} 920 1300 0 1 {name=l143 lab=VSS}
T {clamp only with hk_off} 860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MCLH l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l144 lab=CLAMP_SENSE}
C {lab_pin.sym} 1220 1270 0 1 {name=l145 lab=VDDT}
C {lab_pin.sym} 1180 1300 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 1220 1300 0 1 {name=l147 lab=VDDT}
T {4 MPB units, half the tail: only sense current above it reaches the shunt} 1160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MCLD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l148 lab=CLAMP_SENSE}
C {lab_pin.sym} 1520 1270 0 1 {name=l149 lab=VDDT}
C {lab_pin.sym} 1480 1300 0 0 {name=l150 lab=CLAMP_SENSE}
C {lab_pin.sym} 1520 1300 0 1 {name=l151 lab=VDDT}
T {excess over the threshold} 1460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MCLM l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l152 lab=CLAMP_GATE}
C {lab_pin.sym} 20 1530 0 1 {name=l153 lab=VDDT}
C {lab_pin.sym} -20 1560 0 0 {name=l154 lab=CLAMP_SENSE}
C {lab_pin.sym} 20 1560 0 1 {name=l155 lab=VDDT}
T {3x, then 12x into the shunt. Larger ratios put the shunt-gate pole below the loop's crossover, and the clamp oscillated at light current} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1560 0 0 {name=MCLZ l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l156 lab=CLAMP_GATE}
C {lab_pin.sym} 320 1590 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 280 1560 0 0 {name=l158 lab=PB}
C {lab_pin.sym} 320 1560 0 1 {name=l159 lab=VSS}
T {7 to 630 nA over the corners: sinks the leakage of MCLM, which the shunt would multiply} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=MCLG l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l160 lab=CLAMP_GATE}
C {lab_pin.sym} 620 1590 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 580 1560 0 0 {name=l162 lab=CLAMP_GATE}
C {lab_pin.sym} 620 1560 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=MCLX l=0.5u w=12u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l164 lab=VL}
C {lab_pin.sym} 920 1590 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 880 1560 0 0 {name=l166 lab=CLAMP_GATE}
C {lab_pin.sym} 920 1560 0 1 {name=l167 lab=VSS}
T {test-mode shunt: thick oxide, tens of pA at ff_hot with the gate low} 860 1610 0 0 0.2 0.2 {}
T {test-mode DC clamp with hk_off: VL against VDDT, powered from VDDT, so it is off in the field} 0 1220 0 0 0.2 0.2 {}
