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
T {Release divider} 100 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=div16}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=div16}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VL}
T {17 equal pMOS diodes, each in its own well. div8 = 8/17 of VL sets the release. W/L = 20: about 0.3 nA at 1.2 V, tt} 160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l11 lab=div16}
C {lab_pin.sym} 540 230 0 1 {name=l12 lab=div15}
C {lab_pin.sym} 500 200 0 0 {name=l13 lab=div15}
C {lab_pin.sym} 540 200 0 1 {name=l14 lab=div16}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l15 lab=div15}
C {lab_pin.sym} 860 230 0 1 {name=l16 lab=div14}
C {lab_pin.sym} 820 200 0 0 {name=l17 lab=div14}
C {lab_pin.sym} 860 200 0 1 {name=l18 lab=div15}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l19 lab=div14}
C {lab_pin.sym} 1180 230 0 1 {name=l20 lab=div13}
C {lab_pin.sym} 1140 200 0 0 {name=l21 lab=div13}
C {lab_pin.sym} 1180 200 0 1 {name=l22 lab=div14}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l23 lab=div13}
C {lab_pin.sym} 1500 230 0 1 {name=l24 lab=div12}
C {lab_pin.sym} 1460 200 0 0 {name=l25 lab=div12}
C {lab_pin.sym} 1500 200 0 1 {name=l26 lab=div13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l27 lab=div12}
C {lab_pin.sym} 1820 230 0 1 {name=l28 lab=div11}
C {lab_pin.sym} 1780 200 0 0 {name=l29 lab=div11}
C {lab_pin.sym} 1820 200 0 1 {name=l30 lab=div12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=M7 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=div11}
C {lab_pin.sym} 220 490 0 1 {name=l32 lab=div10}
C {lab_pin.sym} 180 460 0 0 {name=l33 lab=div10}
C {lab_pin.sym} 220 460 0 1 {name=l34 lab=div11}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M8 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l35 lab=div10}
C {lab_pin.sym} 540 490 0 1 {name=l36 lab=div9}
C {lab_pin.sym} 500 460 0 0 {name=l37 lab=div9}
C {lab_pin.sym} 540 460 0 1 {name=l38 lab=div10}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 460 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l39 lab=div9}
C {lab_pin.sym} 860 490 0 1 {name=l40 lab=div8}
C {lab_pin.sym} 820 460 0 0 {name=l41 lab=div8}
C {lab_pin.sym} 860 460 0 1 {name=l42 lab=div9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 460 0 0 {name=M10 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 430 0 1 {name=l43 lab=div8}
C {lab_pin.sym} 1180 490 0 1 {name=l44 lab=div7}
C {lab_pin.sym} 1140 460 0 0 {name=l45 lab=div7}
C {lab_pin.sym} 1180 460 0 1 {name=l46 lab=div8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 460 0 0 {name=M11 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 430 0 1 {name=l47 lab=div7}
C {lab_pin.sym} 1500 490 0 1 {name=l48 lab=div6}
C {lab_pin.sym} 1460 460 0 0 {name=l49 lab=div6}
C {lab_pin.sym} 1500 460 0 1 {name=l50 lab=div7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 460 0 0 {name=M12 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l51 lab=div6}
C {lab_pin.sym} 1820 490 0 1 {name=l52 lab=div5}
C {lab_pin.sym} 1780 460 0 0 {name=l53 lab=div5}
C {lab_pin.sym} 1820 460 0 1 {name=l54 lab=div6}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=M13 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l55 lab=div5}
C {lab_pin.sym} 220 750 0 1 {name=l56 lab=div4}
C {lab_pin.sym} 180 720 0 0 {name=l57 lab=div4}
C {lab_pin.sym} 220 720 0 1 {name=l58 lab=div5}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M14 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l59 lab=div4}
C {lab_pin.sym} 540 750 0 1 {name=l60 lab=div3}
C {lab_pin.sym} 500 720 0 0 {name=l61 lab=div3}
C {lab_pin.sym} 540 720 0 1 {name=l62 lab=div4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=M15 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l63 lab=div3}
C {lab_pin.sym} 860 750 0 1 {name=l64 lab=div2}
C {lab_pin.sym} 820 720 0 0 {name=l65 lab=div2}
C {lab_pin.sym} 860 720 0 1 {name=l66 lab=div3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=M16 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 690 0 1 {name=l67 lab=div2}
C {lab_pin.sym} 1180 750 0 1 {name=l68 lab=div1}
C {lab_pin.sym} 1140 720 0 0 {name=l69 lab=div1}
C {lab_pin.sym} 1180 720 0 1 {name=l70 lab=div2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 720 0 0 {name=M17 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 690 0 1 {name=l71 lab=div1}
C {lab_pin.sym} 1500 750 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1460 720 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1500 720 0 1 {name=l74 lab=div1}
C {sg13g2_pr/cap_cmim.sym} 1800 720 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l75 lab=VL}
C {lab_pin.sym} 1800 750 0 0 {name=l76 lab=div14}
T {C1..C4 = 4:2:3:3 units, the inverse of the diode counts they span. The diodes carry only pA at ss_cold, so the capacitors set the taps on a ramp} 1760 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l77 lab=div14}
C {lab_pin.sym} 200 1010 0 0 {name=l78 lab=div8}
C {sg13g2_pr/cap_cmim.sym} 520 980 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l79 lab=div8}
C {lab_pin.sym} 520 1010 0 0 {name=l80 lab=div4}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 840 950 0 0 {name=l81 lab=div4}
C {lab_pin.sym} 840 1010 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 980 0 0 {name=C5 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 950 0 0 {name=l83 lab=VL}
C {lab_pin.sym} 1160 1010 0 0 {name=l84 lab=div8}
T {balances the gate load of the comparator on div8} 1120 1030 0 0 0.15 0.15 {}
T {Fall divider} 100 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=M18 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l85 lab=VL}
C {lab_pin.sym} 220 1470 0 1 {name=l86 lab=fall23}
C {lab_pin.sym} 180 1440 0 0 {name=l87 lab=fall23}
C {lab_pin.sym} 220 1440 0 1 {name=l88 lab=VL}
T {24 equal diodes. fall13 = 13/24 of VL sets the fall near 0.72 V where VREF is flat (tt, ff_hot). No switch moves a tap at the edge, which stopped ngspice} 160 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=M19 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l89 lab=fall23}
C {lab_pin.sym} 540 1470 0 1 {name=l90 lab=fall22}
C {lab_pin.sym} 500 1440 0 0 {name=l91 lab=fall22}
C {lab_pin.sym} 540 1440 0 1 {name=l92 lab=fall23}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1440 0 0 {name=M20 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l93 lab=fall22}
C {lab_pin.sym} 860 1470 0 1 {name=l94 lab=fall21}
C {lab_pin.sym} 820 1440 0 0 {name=l95 lab=fall21}
C {lab_pin.sym} 860 1440 0 1 {name=l96 lab=fall22}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1440 0 0 {name=M21 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1410 0 1 {name=l97 lab=fall21}
C {lab_pin.sym} 1180 1470 0 1 {name=l98 lab=fall20}
C {lab_pin.sym} 1140 1440 0 0 {name=l99 lab=fall20}
C {lab_pin.sym} 1180 1440 0 1 {name=l100 lab=fall21}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1440 0 0 {name=M22 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1410 0 1 {name=l101 lab=fall20}
C {lab_pin.sym} 1500 1470 0 1 {name=l102 lab=fall19}
C {lab_pin.sym} 1460 1440 0 0 {name=l103 lab=fall19}
C {lab_pin.sym} 1500 1440 0 1 {name=l104 lab=fall20}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=M23 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l105 lab=fall19}
C {lab_pin.sym} 1820 1470 0 1 {name=l106 lab=fall18}
C {lab_pin.sym} 1780 1440 0 0 {name=l107 lab=fall18}
C {lab_pin.sym} 1820 1440 0 1 {name=l108 lab=fall19}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=M24 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l109 lab=fall18}
C {lab_pin.sym} 220 1730 0 1 {name=l110 lab=fall17}
C {lab_pin.sym} 180 1700 0 0 {name=l111 lab=fall17}
C {lab_pin.sym} 220 1700 0 1 {name=l112 lab=fall18}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1700 0 0 {name=M25 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1670 0 1 {name=l113 lab=fall17}
C {lab_pin.sym} 540 1730 0 1 {name=l114 lab=fall16}
C {lab_pin.sym} 500 1700 0 0 {name=l115 lab=fall16}
C {lab_pin.sym} 540 1700 0 1 {name=l116 lab=fall17}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=M26 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l117 lab=fall16}
C {lab_pin.sym} 860 1730 0 1 {name=l118 lab=fall15}
C {lab_pin.sym} 820 1700 0 0 {name=l119 lab=fall15}
C {lab_pin.sym} 860 1700 0 1 {name=l120 lab=fall16}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1700 0 0 {name=M27 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1670 0 1 {name=l121 lab=fall15}
C {lab_pin.sym} 1180 1730 0 1 {name=l122 lab=fall14}
C {lab_pin.sym} 1140 1700 0 0 {name=l123 lab=fall14}
C {lab_pin.sym} 1180 1700 0 1 {name=l124 lab=fall15}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1700 0 0 {name=M28 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 1 {name=l125 lab=fall14}
C {lab_pin.sym} 1500 1730 0 1 {name=l126 lab=fall13}
C {lab_pin.sym} 1460 1700 0 0 {name=l127 lab=fall13}
C {lab_pin.sym} 1500 1700 0 1 {name=l128 lab=fall14}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=M29 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l129 lab=fall13}
C {lab_pin.sym} 1820 1730 0 1 {name=l130 lab=fall12}
C {lab_pin.sym} 1780 1700 0 0 {name=l131 lab=fall12}
C {lab_pin.sym} 1820 1700 0 1 {name=l132 lab=fall13}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1960 0 0 {name=M30 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 1 {name=l133 lab=fall12}
C {lab_pin.sym} 220 1990 0 1 {name=l134 lab=fall11}
C {lab_pin.sym} 180 1960 0 0 {name=l135 lab=fall11}
C {lab_pin.sym} 220 1960 0 1 {name=l136 lab=fall12}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1960 0 0 {name=M31 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l137 lab=fall11}
C {lab_pin.sym} 540 1990 0 1 {name=l138 lab=fall10}
C {lab_pin.sym} 500 1960 0 0 {name=l139 lab=fall10}
C {lab_pin.sym} 540 1960 0 1 {name=l140 lab=fall11}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1960 0 0 {name=M32 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l141 lab=fall10}
C {lab_pin.sym} 860 1990 0 1 {name=l142 lab=fall9}
C {lab_pin.sym} 820 1960 0 0 {name=l143 lab=fall9}
C {lab_pin.sym} 860 1960 0 1 {name=l144 lab=fall10}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1960 0 0 {name=M33 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1930 0 1 {name=l145 lab=fall9}
C {lab_pin.sym} 1180 1990 0 1 {name=l146 lab=fall8}
C {lab_pin.sym} 1140 1960 0 0 {name=l147 lab=fall8}
C {lab_pin.sym} 1180 1960 0 1 {name=l148 lab=fall9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1960 0 0 {name=M34 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1930 0 1 {name=l149 lab=fall8}
C {lab_pin.sym} 1500 1990 0 1 {name=l150 lab=fall7}
C {lab_pin.sym} 1460 1960 0 0 {name=l151 lab=fall7}
C {lab_pin.sym} 1500 1960 0 1 {name=l152 lab=fall8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1960 0 0 {name=M35 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1930 0 1 {name=l153 lab=fall7}
C {lab_pin.sym} 1820 1990 0 1 {name=l154 lab=fall6}
C {lab_pin.sym} 1780 1960 0 0 {name=l155 lab=fall6}
C {lab_pin.sym} 1820 1960 0 1 {name=l156 lab=fall7}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2220 0 0 {name=M36 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2190 0 1 {name=l157 lab=fall6}
C {lab_pin.sym} 220 2250 0 1 {name=l158 lab=fall5}
C {lab_pin.sym} 180 2220 0 0 {name=l159 lab=fall5}
C {lab_pin.sym} 220 2220 0 1 {name=l160 lab=fall6}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2220 0 0 {name=M37 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 0 1 {name=l161 lab=fall5}
C {lab_pin.sym} 540 2250 0 1 {name=l162 lab=fall4}
C {lab_pin.sym} 500 2220 0 0 {name=l163 lab=fall4}
C {lab_pin.sym} 540 2220 0 1 {name=l164 lab=fall5}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2220 0 0 {name=M38 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2190 0 1 {name=l165 lab=fall4}
C {lab_pin.sym} 860 2250 0 1 {name=l166 lab=fall3}
C {lab_pin.sym} 820 2220 0 0 {name=l167 lab=fall3}
C {lab_pin.sym} 860 2220 0 1 {name=l168 lab=fall4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2220 0 0 {name=M39 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2190 0 1 {name=l169 lab=fall3}
C {lab_pin.sym} 1180 2250 0 1 {name=l170 lab=fall2}
C {lab_pin.sym} 1140 2220 0 0 {name=l171 lab=fall2}
C {lab_pin.sym} 1180 2220 0 1 {name=l172 lab=fall3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2220 0 0 {name=M40 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2190 0 1 {name=l173 lab=fall2}
C {lab_pin.sym} 1500 2250 0 1 {name=l174 lab=fall1}
C {lab_pin.sym} 1460 2220 0 0 {name=l175 lab=fall1}
C {lab_pin.sym} 1500 2220 0 1 {name=l176 lab=fall2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2220 0 0 {name=M41 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2190 0 1 {name=l177 lab=fall1}
C {lab_pin.sym} 1820 2250 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1780 2220 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1820 2220 0 1 {name=l180 lab=fall1}
C {sg13g2_pr/cap_cmim.sym} 200 2480 0 0 {name=C6 model=cap_cmim w=4e-6 l=4e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 200 2450 0 0 {name=l181 lab=VL}
C {lab_pin.sym} 200 2510 0 0 {name=l182 lab=fall13}
T {13:11 units, the inverse of the 11 and 13 diodes they span} 160 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 2480 0 0 {name=C7 model=cap_cmim w=4e-6 l=4e-6 m=11 spiceprefix=X}
C {lab_pin.sym} 520 2450 0 0 {name=l183 lab=fall13}
C {lab_pin.sym} 520 2510 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 2480 0 0 {name=C8 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2450 0 0 {name=l185 lab=VL}
C {lab_pin.sym} 840 2510 0 0 {name=l186 lab=fall13}
T {balances the gate load of the fall comparator} 800 2530 0 0 0.15 0.15 {}
T {Bias from IB} 100 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2940 0 0 {name=M42 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2910 0 1 {name=l187 lab=IB}
C {lab_pin.sym} 220 2970 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 180 2940 0 0 {name=l189 lab=IB}
C {lab_pin.sym} 220 2940 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l191 lab=IB}
C {lab_pin.sym} 540 2970 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 500 2940 0 0 {name=l193 lab=HKOFF}
C {lab_pin.sym} 540 2940 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2940 0 0 {name=M44 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2910 0 1 {name=l195 lab=pbias}
C {lab_pin.sym} 860 2970 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 820 2940 0 0 {name=l197 lab=IB}
C {lab_pin.sym} 860 2940 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2940 0 0 {name=M45 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2910 0 1 {name=l199 lab=VL}
C {lab_pin.sym} 1180 2970 0 1 {name=l200 lab=pbias}
C {lab_pin.sym} 1140 2940 0 0 {name=l201 lab=pbias}
C {lab_pin.sym} 1180 2940 0 1 {name=l202 lab=VL}
T {pbias: every releasing pull-up of the logic is limited from here} 1120 2990 0 0 0.15 0.15 {}
T {Release comparator: div8 against VREF} 100 3340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3400 0 0 {name=M46 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3370 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 220 3430 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 180 3400 0 0 {name=l205 lab=IB}
C {lab_pin.sym} 220 3400 0 1 {name=l206 lab=VSS}
T {tail about IB/2} 160 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3400 0 0 {name=M47 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l207 lab=mirror}
C {lab_pin.sym} 540 3430 0 1 {name=l208 lab=tail}
C {lab_pin.sym} 500 3400 0 0 {name=l209 lab=div8}
C {lab_pin.sym} 540 3400 0 1 {name=l210 lab=VSS}
T {low is low while div8 is above VREF} 480 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3400 0 0 {name=M48 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 1 {name=l211 lab=compare}
C {lab_pin.sym} 860 3430 0 1 {name=l212 lab=tail}
C {lab_pin.sym} 820 3400 0 0 {name=l213 lab=VREF}
C {lab_pin.sym} 860 3400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 3400 0 0 {name=M49 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3370 0 1 {name=l215 lab=VL}
C {lab_pin.sym} 1180 3430 0 1 {name=l216 lab=mirror}
C {lab_pin.sym} 1140 3400 0 0 {name=l217 lab=mirror}
C {lab_pin.sym} 1180 3400 0 1 {name=l218 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 3400 0 0 {name=M50 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3370 0 1 {name=l219 lab=VL}
C {lab_pin.sym} 1500 3430 0 1 {name=l220 lab=compare}
C {lab_pin.sym} 1460 3400 0 0 {name=l221 lab=mirror}
C {lab_pin.sym} 1500 3400 0 1 {name=l222 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3400 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3370 0 1 {name=l223 lab=compare}
C {lab_pin.sym} 1820 3430 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1780 3400 0 0 {name=l225 lab=HKOFF}
C {lab_pin.sym} 1820 3400 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3660 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l227 lab=VL}
C {lab_pin.sym} 220 3690 0 1 {name=l228 lab=low}
C {lab_pin.sym} 180 3660 0 0 {name=l229 lab=compare}
C {lab_pin.sym} 220 3660 0 1 {name=l230 lab=VL}
T {second stage: the first stage cannot pull compare below its tail} 160 3710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3660 0 0 {name=M53 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3630 0 1 {name=l231 lab=low}
C {lab_pin.sym} 540 3690 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 500 3660 0 0 {name=l233 lab=IB}
C {lab_pin.sym} 540 3660 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 3660 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 3630 0 0 {name=l235 lab=VL}
C {lab_pin.sym} 840 3690 0 0 {name=l236 lab=mirror}
T {each decision node starts at the rail that keeps RST_N low} 800 3710 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 3660 0 0 {name=C10 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 3630 0 0 {name=l237 lab=VL}
C {lab_pin.sym} 1160 3690 0 0 {name=l238 lab=low}
C {sg13g2_pr/cap_cmim.sym} 1480 3660 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 3630 0 0 {name=l239 lab=compare}
C {lab_pin.sym} 1480 3690 0 0 {name=l240 lab=VSS}
T {Fall comparator: fall13 against VREF} 100 4060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4120 0 0 {name=M54 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4090 0 1 {name=l241 lab=fall_tail}
C {lab_pin.sym} 220 4150 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 180 4120 0 0 {name=l243 lab=IB}
C {lab_pin.sym} 220 4120 0 1 {name=l244 lab=VSS}
T {tail about IB/2} 160 4170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4120 0 0 {name=M55 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4090 0 1 {name=l245 lab=fall_mirror}
C {lab_pin.sym} 540 4150 0 1 {name=l246 lab=fall_tail}
C {lab_pin.sym} 500 4120 0 0 {name=l247 lab=fall13}
C {lab_pin.sym} 540 4120 0 1 {name=l248 lab=VSS}
T {fall_low is low while fall13 is above VREF} 480 4170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4120 0 0 {name=M56 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4090 0 1 {name=l249 lab=fall_compare}
C {lab_pin.sym} 860 4150 0 1 {name=l250 lab=fall_tail}
C {lab_pin.sym} 820 4120 0 0 {name=l251 lab=VREF}
C {lab_pin.sym} 860 4120 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 4120 0 0 {name=M57 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4090 0 1 {name=l253 lab=VL}
C {lab_pin.sym} 1180 4150 0 1 {name=l254 lab=fall_mirror}
C {lab_pin.sym} 1140 4120 0 0 {name=l255 lab=fall_mirror}
C {lab_pin.sym} 1180 4120 0 1 {name=l256 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 4120 0 0 {name=M58 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4090 0 1 {name=l257 lab=VL}
C {lab_pin.sym} 1500 4150 0 1 {name=l258 lab=fall_compare}
C {lab_pin.sym} 1460 4120 0 0 {name=l259 lab=fall_mirror}
C {lab_pin.sym} 1500 4120 0 1 {name=l260 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4120 0 0 {name=M59 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4090 0 1 {name=l261 lab=fall_compare}
C {lab_pin.sym} 1820 4150 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 1780 4120 0 0 {name=l263 lab=HKOFF}
C {lab_pin.sym} 1820 4120 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4380 0 0 {name=M60 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4350 0 1 {name=l265 lab=VL}
C {lab_pin.sym} 220 4410 0 1 {name=l266 lab=fall_low}
C {lab_pin.sym} 180 4380 0 0 {name=l267 lab=fall_compare}
C {lab_pin.sym} 220 4380 0 1 {name=l268 lab=VL}
T {second stage: the first stage cannot pull compare below its tail} 160 4430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4380 0 0 {name=M61 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4350 0 1 {name=l269 lab=fall_low}
C {lab_pin.sym} 540 4410 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 500 4380 0 0 {name=l271 lab=IB}
C {lab_pin.sym} 540 4380 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 4380 0 0 {name=C12 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 4350 0 0 {name=l273 lab=VL}
C {lab_pin.sym} 840 4410 0 0 {name=l274 lab=fall_mirror}
T {each decision node starts at the rail that keeps RST_N low} 800 4430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1160 4380 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 4350 0 0 {name=l275 lab=VL}
C {lab_pin.sym} 1160 4410 0 0 {name=l276 lab=fall_low}
C {sg13g2_pr/cap_cmim.sym} 1480 4380 0 0 {name=C14 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 4350 0 0 {name=l277 lab=fall_compare}
C {lab_pin.sym} 1480 4410 0 0 {name=l278 lab=VSS}
T {VREF in range: VREF against div4} 100 4780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4840 0 0 {name=M62 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 4810 0 1 {name=l279 lab=ok_tail}
C {lab_pin.sym} 220 4870 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 180 4840 0 0 {name=l281 lab=IB}
C {lab_pin.sym} 220 4840 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4840 0 0 {name=M63 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4810 0 1 {name=l283 lab=ok_mirror}
C {lab_pin.sym} 540 4870 0 1 {name=l284 lab=ok_tail}
C {lab_pin.sym} 500 4840 0 0 {name=l285 lab=VREF}
C {lab_pin.sym} 540 4840 0 1 {name=l286 lab=VSS}
T {the timer runs only while VREF is above div4, so release waits for a VREF in range} 480 4890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4840 0 0 {name=M64 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4810 0 1 {name=l287 lab=ok_out}
C {lab_pin.sym} 860 4870 0 1 {name=l288 lab=ok_tail}
C {lab_pin.sym} 820 4840 0 0 {name=l289 lab=div4}
C {lab_pin.sym} 860 4840 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 4840 0 0 {name=M65 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 4810 0 1 {name=l291 lab=VL}
C {lab_pin.sym} 1180 4870 0 1 {name=l292 lab=ok_mirror}
C {lab_pin.sym} 1140 4840 0 0 {name=l293 lab=ok_mirror}
C {lab_pin.sym} 1180 4840 0 1 {name=l294 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 4840 0 0 {name=M66 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4810 0 1 {name=l295 lab=VL}
C {lab_pin.sym} 1500 4870 0 1 {name=l296 lab=ok_out}
C {lab_pin.sym} 1460 4840 0 0 {name=l297 lab=ok_mirror}
C {lab_pin.sym} 1500 4840 0 1 {name=l298 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4840 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4810 0 1 {name=l299 lab=VL}
C {lab_pin.sym} 1820 4870 0 1 {name=l300 lab=vref_low}
C {lab_pin.sym} 1780 4840 0 0 {name=l301 lab=ok_out}
C {lab_pin.sym} 1820 4840 0 1 {name=l302 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5100 0 0 {name=M68 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 5070 0 1 {name=l303 lab=vref_low}
C {lab_pin.sym} 220 5130 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 180 5100 0 0 {name=l305 lab=IB}
C {lab_pin.sym} 220 5100 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5100 0 0 {name=M69 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5070 0 1 {name=l307 lab=VL}
C {lab_pin.sym} 540 5130 0 1 {name=l308 lab=ok_top}
C {lab_pin.sym} 500 5100 0 0 {name=l309 lab=pbias}
C {lab_pin.sym} 540 5100 0 1 {name=l310 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 5100 0 0 {name=M70 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5070 0 1 {name=l311 lab=ok_top}
C {lab_pin.sym} 860 5130 0 1 {name=l312 lab=vref_ok}
C {lab_pin.sym} 820 5100 0 0 {name=l313 lab=vref_low}
C {lab_pin.sym} 860 5100 0 1 {name=l314 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 5100 0 0 {name=M71 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 5070 0 1 {name=l315 lab=vref_ok}
C {lab_pin.sym} 1180 5130 0 1 {name=l316 lab=VSS}
C {lab_pin.sym} 1140 5100 0 0 {name=l317 lab=vref_low}
C {lab_pin.sym} 1180 5100 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 5100 0 0 {name=C15 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 5070 0 0 {name=l319 lab=VL}
C {lab_pin.sym} 1480 5130 0 0 {name=l320 lab=ok_mirror}
C {sg13g2_pr/cap_cmim.sym} 1800 5100 0 0 {name=C16 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 5070 0 0 {name=l321 lab=ok_out}
C {lab_pin.sym} 1800 5130 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 5360 0 0 {name=C17 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 5330 0 0 {name=l323 lab=VL}
C {lab_pin.sym} 200 5390 0 0 {name=l324 lab=vref_low}
C {sg13g2_pr/cap_cmim.sym} 520 5360 0 0 {name=C18 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 5330 0 0 {name=l325 lab=vref_ok}
C {lab_pin.sym} 520 5390 0 0 {name=l326 lab=VSS}
T {Headroom of the reference} 100 5760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5820 0 0 {name=M72 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5790 0 1 {name=l327 lab=VL}
C {lab_pin.sym} 220 5850 0 1 {name=l328 lab=room}
C {lab_pin.sym} 180 5820 0 0 {name=l329 lab=pbias}
C {lab_pin.sym} 220 5820 0 1 {name=l330 lab=VL}
T {replica of the reference's stack (hv diode under an lv diode), fed like pbias. It runs out of headroom with the reference, so it sees the sag of VREF at ss_cold} 160 5870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5820 0 0 {name=M73 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/4 um, not the reference's 4/1 um: raises the trip to about 0.71 V at ss_cold} 480 5870 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 5790 0 1 {name=l331 lab=room}
C {lab_pin.sym} 540 5850 0 1 {name=l332 lab=room_hv}
C {lab_pin.sym} 500 5820 0 0 {name=l333 lab=room}
C {lab_pin.sym} 540 5820 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5820 0 0 {name=M74 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5790 0 1 {name=l335 lab=room_hv}
C {lab_pin.sym} 860 5850 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 820 5820 0 0 {name=l337 lab=room_hv}
C {lab_pin.sym} 860 5820 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 5820 0 0 {name=M75 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 5790 0 1 {name=l339 lab=room_low}
C {lab_pin.sym} 1180 5850 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 1140 5820 0 0 {name=l341 lab=room_hv}
C {lab_pin.sym} 1180 5820 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 5820 0 0 {name=M76 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 5790 0 1 {name=l343 lab=VL}
C {lab_pin.sym} 1500 5850 0 1 {name=l344 lab=room_low}
C {lab_pin.sym} 1460 5820 0 0 {name=l345 lab=pbias}
C {lab_pin.sym} 1500 5820 0 1 {name=l346 lab=VL}
T {room_low rises once the stack current falls below about 0.6 of this source} 1440 5870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 5820 0 0 {name=C19 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 5790 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1800 5850 0 0 {name=l348 lab=room_low}
T {on VSS, so a carrier step cannot lift room_low} 1760 5870 0 0 0.15 0.15 {}
T {good: headroom and fall comparator, and the release comparator while hold is high} 100 6220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 6280 0 0 {name=M77 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6250 0 1 {name=l349 lab=VL}
C {lab_pin.sym} 220 6310 0 1 {name=l350 lab=good_top}
C {lab_pin.sym} 180 6280 0 0 {name=l351 lab=pbias}
C {lab_pin.sym} 220 6280 0 1 {name=l352 lab=VL}
T {releasing pull-ups run through pbias, so nothing releases without the reference's bias} 160 6330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6280 0 0 {name=M78 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6250 0 1 {name=l353 lab=good_top}
C {lab_pin.sym} 540 6310 0 1 {name=l354 lab=good_room}
C {lab_pin.sym} 500 6280 0 0 {name=l355 lab=room_low}
C {lab_pin.sym} 540 6280 0 1 {name=l356 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 6280 0 0 {name=M79 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6250 0 1 {name=l357 lab=good_room}
C {lab_pin.sym} 860 6310 0 1 {name=l358 lab=good_mid}
C {lab_pin.sym} 820 6280 0 0 {name=l359 lab=fall_low}
C {lab_pin.sym} 860 6280 0 1 {name=l360 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 6280 0 0 {name=M80 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 6250 0 1 {name=l361 lab=good}
C {lab_pin.sym} 1180 6310 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 1140 6280 0 0 {name=l363 lab=room_low}
C {lab_pin.sym} 1180 6280 0 1 {name=l364 lab=VSS}
T {L=0.5u: a long device conducts at the 0.12 V that room_low keeps at ff_hot} 1120 6330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 6280 0 0 {name=M81 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 6250 0 1 {name=l365 lab=good_mid}
C {lab_pin.sym} 1500 6310 0 1 {name=l366 lab=good}
C {lab_pin.sym} 1460 6280 0 0 {name=l367 lab=low}
C {lab_pin.sym} 1500 6280 0 1 {name=l368 lab=VL}
T {before release both comparators must agree} 1440 6330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6280 0 0 {name=M82 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 6250 0 1 {name=l369 lab=good_mid}
C {lab_pin.sym} 1820 6310 0 1 {name=l370 lab=good}
C {lab_pin.sym} 1780 6280 0 0 {name=l371 lab=hold}
C {lab_pin.sym} 1820 6280 0 1 {name=l372 lab=VL}
T {once hold has fallen after release, the fall comparator and the replica alone hold good} 1760 6330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6540 0 0 {name=M83 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 6510 0 1 {name=l373 lab=good}
C {lab_pin.sym} 220 6570 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 180 6540 0 0 {name=l375 lab=fall_low}
C {lab_pin.sym} 220 6540 0 1 {name=l376 lab=VSS}
T {L=2u: C13 lifts fall_low in a carrier step} 160 6590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6540 0 0 {name=M84 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6510 0 1 {name=l377 lab=good}
C {lab_pin.sym} 540 6570 0 1 {name=l378 lab=good_pull}
C {lab_pin.sym} 500 6540 0 0 {name=l379 lab=low}
C {lab_pin.sym} 540 6540 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6540 0 0 {name=M85 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6510 0 1 {name=l381 lab=good_pull}
C {lab_pin.sym} 860 6570 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 820 6540 0 0 {name=l383 lab=hold}
C {lab_pin.sym} 860 6540 0 1 {name=l384 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 6540 0 0 {name=C20 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 6510 0 0 {name=l385 lab=good}
C {lab_pin.sym} 1160 6570 0 0 {name=l386 lab=VSS}
T {Timer} 100 6940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 7000 0 0 {name=M86 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 6970 0 1 {name=l387 lab=VL}
C {lab_pin.sym} 220 7030 0 1 {name=l388 lab=timer}
C {lab_pin.sym} 180 7000 0 0 {name=l389 lab=good}
C {lab_pin.sym} 220 7000 0 1 {name=l390 lab=VL}
T {rearms the timer while V_L is below the threshold} 160 7050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7000 0 0 {name=M87 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6970 0 1 {name=l391 lab=timer}
C {lab_pin.sym} 540 7030 0 1 {name=l392 lab=sink}
C {lab_pin.sym} 500 7000 0 0 {name=l393 lab=vref_ok}
C {lab_pin.sym} 540 7000 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 7000 0 0 {name=M88 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6970 0 1 {name=l395 lab=timer}
C {lab_pin.sym} 860 7030 0 1 {name=l396 lab=sink}
C {lab_pin.sym} 820 7000 0 0 {name=l397 lab=RST_N}
C {lab_pin.sym} 860 7000 0 1 {name=l398 lab=VSS}
T {holds the timer at VSS after release} 800 7050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 7000 0 0 {name=M89 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 6970 0 1 {name=l399 lab=sink}
C {lab_pin.sym} 1180 7030 0 1 {name=l400 lab=VSS}
C {lab_pin.sym} 1140 7000 0 0 {name=l401 lab=IB}
C {lab_pin.sym} 1180 7000 0 1 {name=l402 lab=VSS}
T {about IB/3} 1120 7050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 7000 0 0 {name=M90 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 6970 0 1 {name=l403 lab=VL}
C {lab_pin.sym} 1500 7030 0 1 {name=l404 lab=done_top}
C {lab_pin.sym} 1460 7000 0 0 {name=l405 lab=pbias}
C {lab_pin.sym} 1500 7000 0 1 {name=l406 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7000 0 0 {name=M91 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 6970 0 1 {name=l407 lab=done_top}
C {lab_pin.sym} 1820 7030 0 1 {name=l408 lab=timer_done}
C {lab_pin.sym} 1780 7000 0 0 {name=l409 lab=timer}
C {lab_pin.sym} 1820 7000 0 1 {name=l410 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 7260 0 0 {name=M92 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7230 0 1 {name=l411 lab=timer_done}
C {lab_pin.sym} 220 7290 0 1 {name=l412 lab=VSS}
C {lab_pin.sym} 180 7260 0 0 {name=l413 lab=timer}
C {lab_pin.sym} 220 7260 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 7260 0 0 {name=C21 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 7230 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 520 7290 0 0 {name=l416 lab=timer}
T {on VSS, so a carrier step cannot lift the timer. M86 charges it while good is low. About 20 us at IB/3} 480 7310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 7260 0 0 {name=C22 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 7230 0 0 {name=l417 lab=timer_done}
C {lab_pin.sym} 840 7290 0 0 {name=l418 lab=VSS}
T {reset = NAND(good, timer_done), then RST_N} 100 7660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 7720 0 0 {name=M93 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 7690 0 1 {name=l419 lab=VL}
C {lab_pin.sym} 220 7750 0 1 {name=l420 lab=reset}
C {lab_pin.sym} 180 7720 0 0 {name=l421 lab=good}
C {lab_pin.sym} 220 7720 0 1 {name=l422 lab=VL}
T {L=2u: good lags a carrier step by up to 0.3 V at ff_hot} 160 7770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 7720 0 0 {name=M94 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 7690 0 1 {name=l423 lab=VL}
C {lab_pin.sym} 540 7750 0 1 {name=l424 lab=reset}
C {lab_pin.sym} 500 7720 0 0 {name=l425 lab=timer_done}
C {lab_pin.sym} 540 7720 0 1 {name=l426 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 7720 0 0 {name=M95 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 7690 0 1 {name=l427 lab=reset}
C {lab_pin.sym} 860 7750 0 1 {name=l428 lab=nand_mid}
C {lab_pin.sym} 820 7720 0 0 {name=l429 lab=good}
C {lab_pin.sym} 860 7720 0 1 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 7720 0 0 {name=M96 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 7690 0 1 {name=l431 lab=nand_mid}
C {lab_pin.sym} 1180 7750 0 1 {name=l432 lab=nand_bottom}
C {lab_pin.sym} 1140 7720 0 0 {name=l433 lab=timer_done}
C {lab_pin.sym} 1180 7720 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 7720 0 0 {name=M97 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 7690 0 1 {name=l435 lab=nand_bottom}
C {lab_pin.sym} 1500 7750 0 1 {name=l436 lab=VSS}
C {lab_pin.sym} 1460 7720 0 0 {name=l437 lab=IB}
C {lab_pin.sym} 1500 7720 0 1 {name=l438 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7720 0 0 {name=M98 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 7690 0 1 {name=l439 lab=VL}
C {lab_pin.sym} 1820 7750 0 1 {name=l440 lab=out_top}
C {lab_pin.sym} 1780 7720 0 0 {name=l441 lab=pbias}
C {lab_pin.sym} 1820 7720 0 1 {name=l442 lab=VL}
T {RST_N rises only through pbias: without IB, or with HKOFF high, it cannot leave VSS} 1760 7770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 7980 0 0 {name=M99 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 7950 0 1 {name=l443 lab=out_top}
C {lab_pin.sym} 220 8010 0 1 {name=l444 lab=RST_N}
C {lab_pin.sym} 180 7980 0 0 {name=l445 lab=reset}
C {lab_pin.sym} 220 7980 0 1 {name=l446 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7980 0 0 {name=M100 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7950 0 1 {name=l447 lab=RST_N}
C {lab_pin.sym} 540 8010 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 500 7980 0 0 {name=l449 lab=reset}
C {lab_pin.sym} 540 7980 0 1 {name=l450 lab=VSS}
T {L=2u: C23 lifts reset in a carrier step} 480 8030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 7980 0 0 {name=M101 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 7950 0 1 {name=l451 lab=RST_N}
C {lab_pin.sym} 860 8010 0 1 {name=l452 lab=VSS}
C {lab_pin.sym} 820 7980 0 0 {name=l453 lab=HKOFF}
C {lab_pin.sym} 860 7980 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1160 7980 0 0 {name=C23 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 7950 0 0 {name=l455 lab=VL}
C {lab_pin.sym} 1160 8010 0 0 {name=l456 lab=reset}
C {sg13g2_pr/cap_cmim.sym} 1480 7980 0 0 {name=C24 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 7950 0 0 {name=l457 lab=RST_N}
C {lab_pin.sym} 1480 8010 0 0 {name=l458 lab=VSS}
T {hold: RST_N inverted with bounded slew} 100 8380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 8440 0 0 {name=M102 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 8410 0 1 {name=l459 lab=VL}
C {lab_pin.sym} 220 8470 0 1 {name=l460 lab=hold_top}
C {lab_pin.sym} 180 8440 0 0 {name=l461 lab=pbias}
C {lab_pin.sym} 220 8440 0 1 {name=l462 lab=VL}
T {both sides are current-limited, so hold moves at a bounded rate and no fast loop closes through good and reset at the fall} 160 8490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 8440 0 0 {name=M103 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 8410 0 1 {name=l463 lab=hold_top}
C {lab_pin.sym} 540 8470 0 1 {name=l464 lab=hold}
C {lab_pin.sym} 500 8440 0 0 {name=l465 lab=RST_N}
C {lab_pin.sym} 540 8440 0 1 {name=l466 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 8440 0 0 {name=M104 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 8410 0 1 {name=l467 lab=hold}
C {lab_pin.sym} 860 8470 0 1 {name=l468 lab=hold_sink}
C {lab_pin.sym} 820 8440 0 0 {name=l469 lab=RST_N}
C {lab_pin.sym} 860 8440 0 1 {name=l470 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 8440 0 0 {name=M105 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 8410 0 1 {name=l471 lab=hold_sink}
C {lab_pin.sym} 1180 8470 0 1 {name=l472 lab=VSS}
C {lab_pin.sym} 1140 8440 0 0 {name=l473 lab=IB}
C {lab_pin.sym} 1180 8440 0 1 {name=l474 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 8440 0 0 {name=C25 model=cap_cmim w=4e-6 l=4e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1480 8410 0 0 {name=l475 lab=hold}
C {lab_pin.sym} 1480 8470 0 0 {name=l476 lab=VSS}
T {on VSS, so a carrier step cannot lift hold} 1440 8490 0 0 0.15 0.15 {}
