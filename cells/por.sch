v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=HKOFF}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=RST_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=div5}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=div5}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VL}
T {six equal diodes, each in its own well: div3 = VL/2} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l11 lab=div5}
C {lab_pin.sym} 520 230 0 1 {name=l12 lab=div4}
C {lab_pin.sym} 480 200 0 0 {name=l13 lab=div4}
C {lab_pin.sym} 520 200 0 1 {name=l14 lab=div5}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l15 lab=div4}
C {lab_pin.sym} 820 230 0 1 {name=l16 lab=div3}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=div3}
C {lab_pin.sym} 820 200 0 1 {name=l18 lab=div4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l19 lab=div3}
C {lab_pin.sym} 1120 230 0 1 {name=l20 lab=div2}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=div2}
C {lab_pin.sym} 1120 200 0 1 {name=l22 lab=div3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l23 lab=div2}
C {lab_pin.sym} 1420 230 0 1 {name=l24 lab=div1}
C {lab_pin.sym} 1380 200 0 0 {name=l25 lab=div1}
C {lab_pin.sym} 1420 200 0 1 {name=l26 lab=div2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l27 lab=div1}
C {lab_pin.sym} 1720 230 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l30 lab=div1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M7 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l31 lab=VL}
C {lab_pin.sym} 220 480 0 1 {name=l32 lab=div5}
C {lab_pin.sym} 180 450 0 0 {name=l33 lab=reset}
C {lab_pin.sym} 220 450 0 1 {name=l34 lab=VL}
T {shorts M1 after release: hysteresis, fraction 3/5} 160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l35 lab=IB}
C {lab_pin.sym} 520 480 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 520 450 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 820 480 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 820 450 0 1 {name=l42 lab=VSS}
T {tail 1:1 with IB} 760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l43 lab=IB}
C {lab_pin.sym} 1120 480 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1080 450 0 0 {name=l45 lab=HKOFF}
C {lab_pin.sym} 1120 450 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l47 lab=mirror}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=tail}
C {lab_pin.sym} 1380 450 0 0 {name=l49 lab=div3}
C {lab_pin.sym} 1420 450 0 1 {name=l50 lab=VSS}
T {small pair: little load on div3} 1360 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l51 lab=compare}
C {lab_pin.sym} 1720 480 0 1 {name=l52 lab=tail}
C {lab_pin.sym} 1680 450 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 1720 450 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=VL}
C {lab_pin.sym} 220 730 0 1 {name=l56 lab=mirror}
C {lab_pin.sym} 180 700 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 220 700 0 1 {name=l58 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l59 lab=VL}
C {lab_pin.sym} 520 730 0 1 {name=l60 lab=compare}
C {lab_pin.sym} 480 700 0 0 {name=l61 lab=mirror}
C {lab_pin.sym} 520 700 0 1 {name=l62 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l63 lab=compare}
C {lab_pin.sym} 820 730 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l65 lab=HKOFF}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l67 lab=VL}
C {lab_pin.sym} 1120 730 0 1 {name=l68 lab=low}
C {lab_pin.sym} 1080 700 0 0 {name=l69 lab=compare}
C {lab_pin.sym} 1120 700 0 1 {name=l70 lab=VL}
T {second stage: the first stage cannot pull compare below its tail} 1060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M18 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l71 lab=low}
C {lab_pin.sym} 1420 730 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l73 lab=IB}
C {lab_pin.sym} 1420 700 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l75 lab=VL}
C {lab_pin.sym} 1720 730 0 1 {name=l76 lab=good}
C {lab_pin.sym} 1680 700 0 0 {name=l77 lab=low}
C {lab_pin.sym} 1720 700 0 1 {name=l78 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l79 lab=good}
C {lab_pin.sym} 220 980 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 180 950 0 0 {name=l81 lab=low}
C {lab_pin.sym} 220 950 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 950 0 0 {name=M29 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l83 lab=timer}
C {lab_pin.sym} 520 980 0 1 {name=l84 lab=sink}
C {lab_pin.sym} 480 950 0 0 {name=l85 lab=VREF}
C {lab_pin.sym} 520 950 0 1 {name=l86 lab=VSS}
T {gated by VREF: the timer runs only once the reference is up} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l87 lab=sink}
C {lab_pin.sym} 820 980 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 780 950 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 820 950 0 1 {name=l90 lab=VSS}
T {timer sink 1:1 with IB, about 7 us} 760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 1 {name=l91 lab=VL}
C {lab_pin.sym} 1120 980 0 1 {name=l92 lab=timer}
C {lab_pin.sym} 1080 950 0 0 {name=l93 lab=good}
C {lab_pin.sym} 1120 950 0 1 {name=l94 lab=VL}
T {rearms the timer while V_L is below the threshold, and holds it while HKOFF is high} 1060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=M21 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l95 lab=VL}
C {lab_pin.sym} 1420 980 0 1 {name=l96 lab=timer_done}
C {lab_pin.sym} 1380 950 0 0 {name=l97 lab=timer}
C {lab_pin.sym} 1420 950 0 1 {name=l98 lab=VL}
T {L=2u: small crowbar while the timer falls} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=M22 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 1 {name=l99 lab=timer_done}
C {lab_pin.sym} 1720 980 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1680 950 0 0 {name=l101 lab=timer}
C {lab_pin.sym} 1720 950 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l103 lab=VL}
C {lab_pin.sym} 220 1230 0 1 {name=l104 lab=reset}
C {lab_pin.sym} 180 1200 0 0 {name=l105 lab=good}
C {lab_pin.sym} 220 1200 0 1 {name=l106 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l107 lab=VL}
C {lab_pin.sym} 520 1230 0 1 {name=l108 lab=reset}
C {lab_pin.sym} 480 1200 0 0 {name=l109 lab=timer_done}
C {lab_pin.sym} 520 1200 0 1 {name=l110 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l111 lab=reset}
C {lab_pin.sym} 820 1230 0 1 {name=l112 lab=nand_mid}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=good}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l115 lab=nand_mid}
C {lab_pin.sym} 1120 1230 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1080 1200 0 0 {name=l117 lab=timer_done}
C {lab_pin.sym} 1120 1200 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M27 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l119 lab=VL}
C {lab_pin.sym} 1420 1230 0 1 {name=l120 lab=RST_N}
C {lab_pin.sym} 1380 1200 0 0 {name=l121 lab=reset}
C {lab_pin.sym} 1420 1200 0 1 {name=l122 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=M28 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l123 lab=RST_N}
C {lab_pin.sym} 1720 1230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1680 1200 0 0 {name=l125 lab=reset}
C {lab_pin.sym} 1720 1200 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1650 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1620 0 0 {name=l127 lab=VL}
C {lab_pin.sym} 200 1680 0 0 {name=l128 lab=div5}
T {C1..C6 equal: the divider keeps its ratio while its pA current is too slow} 160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1650 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1620 0 0 {name=l129 lab=div5}
C {lab_pin.sym} 500 1680 0 0 {name=l130 lab=div4}
C {sg13g2_pr/cap_cmim.sym} 800 1650 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1620 0 0 {name=l131 lab=div4}
C {lab_pin.sym} 800 1680 0 0 {name=l132 lab=div3}
C {sg13g2_pr/cap_cmim.sym} 1100 1650 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1620 0 0 {name=l133 lab=div3}
C {lab_pin.sym} 1100 1680 0 0 {name=l134 lab=div2}
C {sg13g2_pr/cap_cmim.sym} 1400 1650 0 0 {name=C5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1620 0 0 {name=l135 lab=div2}
C {lab_pin.sym} 1400 1680 0 0 {name=l136 lab=div1}
C {sg13g2_pr/cap_cmim.sym} 1700 1650 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1620 0 0 {name=l137 lab=div1}
C {lab_pin.sym} 1700 1680 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=C7 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l139 lab=VL}
C {lab_pin.sym} 200 1930 0 0 {name=l140 lab=timer}
T {timer follows V_L up on a fast ramp} 160 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1900 0 0 {name=C8 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l141 lab=VL}
C {lab_pin.sym} 500 1930 0 0 {name=l142 lab=mirror}
T {C8..C15: each decision node holds its power-up rail and slews at a bounded rate} 460 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1900 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l143 lab=VL}
C {lab_pin.sym} 800 1930 0 0 {name=l144 lab=low}
C {sg13g2_pr/cap_cmim.sym} 1100 1900 0 0 {name=C10 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1870 0 0 {name=l145 lab=VL}
C {lab_pin.sym} 1100 1930 0 0 {name=l146 lab=reset}
C {sg13g2_pr/cap_cmim.sym} 1400 1900 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 0 {name=l147 lab=compare}
C {lab_pin.sym} 1400 1930 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 1900 0 0 {name=C12 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l149 lab=good}
C {lab_pin.sym} 1700 1930 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 2150 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2120 0 0 {name=l151 lab=timer_done}
C {lab_pin.sym} 200 2180 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 2150 0 0 {name=C14 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2120 0 0 {name=l153 lab=nand_mid}
C {lab_pin.sym} 500 2180 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 2150 0 0 {name=C15 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2120 0 0 {name=l155 lab=RST_N}
C {lab_pin.sym} 800 2180 0 0 {name=l156 lab=VSS}
T {typed out by scripts/schematics/reference_por.py; edit the script, not this file} -400 -500 0 0 0.2 0.2 {}
