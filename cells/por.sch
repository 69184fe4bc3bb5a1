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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=VL}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=div16}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=div16}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VL}
T {div8 = 8/17 of VL, 8/14 after release. W/L = 20: about 0.3 nA at 1.2 V, tt} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l11 lab=div16}
C {lab_pin.sym} 520 230 0 1 {name=l12 lab=div15}
C {lab_pin.sym} 480 200 0 0 {name=l13 lab=div15}
C {lab_pin.sym} 520 200 0 1 {name=l14 lab=div16}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l15 lab=div15}
C {lab_pin.sym} 820 230 0 1 {name=l16 lab=div14}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=div14}
C {lab_pin.sym} 820 200 0 1 {name=l18 lab=div15}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l19 lab=div14}
C {lab_pin.sym} 1120 230 0 1 {name=l20 lab=div13}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=div13}
C {lab_pin.sym} 1120 200 0 1 {name=l22 lab=div14}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l23 lab=div13}
C {lab_pin.sym} 1420 230 0 1 {name=l24 lab=div12}
C {lab_pin.sym} 1380 200 0 0 {name=l25 lab=div12}
C {lab_pin.sym} 1420 200 0 1 {name=l26 lab=div13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l27 lab=div12}
C {lab_pin.sym} 1720 230 0 1 {name=l28 lab=div11}
C {lab_pin.sym} 1680 200 0 0 {name=l29 lab=div11}
C {lab_pin.sym} 1720 200 0 1 {name=l30 lab=div12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M7 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l31 lab=div11}
C {lab_pin.sym} 220 480 0 1 {name=l32 lab=div10}
C {lab_pin.sym} 180 450 0 0 {name=l33 lab=div10}
C {lab_pin.sym} 220 450 0 1 {name=l34 lab=div11}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M8 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l35 lab=div10}
C {lab_pin.sym} 520 480 0 1 {name=l36 lab=div9}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=div9}
C {lab_pin.sym} 520 450 0 1 {name=l38 lab=div10}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l39 lab=div9}
C {lab_pin.sym} 820 480 0 1 {name=l40 lab=div8}
C {lab_pin.sym} 780 450 0 0 {name=l41 lab=div8}
C {lab_pin.sym} 820 450 0 1 {name=l42 lab=div9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=M10 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l43 lab=div8}
C {lab_pin.sym} 1120 480 0 1 {name=l44 lab=div7}
C {lab_pin.sym} 1080 450 0 0 {name=l45 lab=div7}
C {lab_pin.sym} 1120 450 0 1 {name=l46 lab=div8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=M11 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l47 lab=div7}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=div6}
C {lab_pin.sym} 1380 450 0 0 {name=l49 lab=div6}
C {lab_pin.sym} 1420 450 0 1 {name=l50 lab=div7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M12 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l51 lab=div6}
C {lab_pin.sym} 1720 480 0 1 {name=l52 lab=div5}
C {lab_pin.sym} 1680 450 0 0 {name=l53 lab=div5}
C {lab_pin.sym} 1720 450 0 1 {name=l54 lab=div6}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M13 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=div5}
C {lab_pin.sym} 220 730 0 1 {name=l56 lab=div4}
C {lab_pin.sym} 180 700 0 0 {name=l57 lab=div4}
C {lab_pin.sym} 220 700 0 1 {name=l58 lab=div5}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M14 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l59 lab=div4}
C {lab_pin.sym} 520 730 0 1 {name=l60 lab=div3}
C {lab_pin.sym} 480 700 0 0 {name=l61 lab=div3}
C {lab_pin.sym} 520 700 0 1 {name=l62 lab=div4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M15 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l63 lab=div3}
C {lab_pin.sym} 820 730 0 1 {name=l64 lab=div2}
C {lab_pin.sym} 780 700 0 0 {name=l65 lab=div2}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=div3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M16 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l67 lab=div2}
C {lab_pin.sym} 1120 730 0 1 {name=l68 lab=div1}
C {lab_pin.sym} 1080 700 0 0 {name=l69 lab=div1}
C {lab_pin.sym} 1120 700 0 1 {name=l70 lab=div2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=M17 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l71 lab=div1}
C {lab_pin.sym} 1420 730 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1380 700 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l74 lab=div1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=M18 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l75 lab=VL}
C {lab_pin.sym} 1720 730 0 1 {name=l76 lab=div16}
C {lab_pin.sym} 1680 700 0 0 {name=l77 lab=hysteresis}
C {lab_pin.sym} 1720 700 0 1 {name=l78 lab=VL}
T {M18..M20 short M1..M3 after release, one switch per node so that none floats. Their gates hang on their own inverter, M62 and M63, because a carrier step couples them up by about 0.2 V} 1660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=M19 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l79 lab=VL}
C {lab_pin.sym} 220 980 0 1 {name=l80 lab=div15}
C {lab_pin.sym} 180 950 0 0 {name=l81 lab=hysteresis}
C {lab_pin.sym} 220 950 0 1 {name=l82 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 950 0 0 {name=M20 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l83 lab=VL}
C {lab_pin.sym} 520 980 0 1 {name=l84 lab=div14}
C {lab_pin.sym} 480 950 0 0 {name=l85 lab=hysteresis}
C {lab_pin.sym} 520 950 0 1 {name=l86 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l87 lab=IB}
C {lab_pin.sym} 820 980 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 780 950 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 820 950 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 1 {name=l91 lab=IB}
C {lab_pin.sym} 1120 980 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1080 950 0 0 {name=l93 lab=HKOFF}
C {lab_pin.sym} 1120 950 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=M23 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l95 lab=pbias}
C {lab_pin.sym} 1420 980 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1380 950 0 0 {name=l97 lab=IB}
C {lab_pin.sym} 1420 950 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 950 0 0 {name=M24 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 1 {name=l99 lab=vl_filtered}
C {lab_pin.sym} 1720 980 0 1 {name=l100 lab=pbias}
C {lab_pin.sym} 1680 950 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 1720 950 0 1 {name=l102 lab=vl_filtered}
T {pbias: every pull-up of the logic is limited from here} 1660 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M25 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 220 1230 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l105 lab=IB}
C {lab_pin.sym} 220 1200 0 1 {name=l106 lab=VSS}
T {tail about IB/2} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l107 lab=mirror}
C {lab_pin.sym} 520 1230 0 1 {name=l108 lab=tail}
C {lab_pin.sym} 480 1200 0 0 {name=l109 lab=div8}
C {lab_pin.sym} 520 1200 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M27 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l111 lab=compare}
C {lab_pin.sym} 820 1230 0 1 {name=l112 lab=tail}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=VREF}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=M28 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l115 lab=VL}
C {lab_pin.sym} 1120 1230 0 1 {name=l116 lab=mirror}
C {lab_pin.sym} 1080 1200 0 0 {name=l117 lab=mirror}
C {lab_pin.sym} 1120 1200 0 1 {name=l118 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M29 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l119 lab=VL}
C {lab_pin.sym} 1420 1230 0 1 {name=l120 lab=compare}
C {lab_pin.sym} 1380 1200 0 0 {name=l121 lab=mirror}
C {lab_pin.sym} 1420 1200 0 1 {name=l122 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l123 lab=compare}
C {lab_pin.sym} 1720 1230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1680 1200 0 0 {name=l125 lab=HKOFF}
C {lab_pin.sym} 1720 1200 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l127 lab=vl_filtered}
C {lab_pin.sym} 220 1480 0 1 {name=l128 lab=low}
C {lab_pin.sym} 180 1450 0 0 {name=l129 lab=compare}
C {lab_pin.sym} 220 1450 0 1 {name=l130 lab=vl_filtered}
T {second stage: the first stage cannot pull compare below its tail. W=1u keeps low up while V_L falls below 0.3 V, where IB and VREF fade} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1450 0 0 {name=M32 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1420 0 1 {name=l131 lab=low}
C {lab_pin.sym} 520 1480 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 480 1450 0 0 {name=l133 lab=IB}
C {lab_pin.sym} 520 1450 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=M33 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l135 lab=ok_tail}
C {lab_pin.sym} 820 1480 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 780 1450 0 0 {name=l137 lab=IB}
C {lab_pin.sym} 820 1450 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1450 0 0 {name=M34 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1420 0 1 {name=l139 lab=ok_mirror}
C {lab_pin.sym} 1120 1480 0 1 {name=l140 lab=ok_tail}
C {lab_pin.sym} 1080 1450 0 0 {name=l141 lab=VREF}
C {lab_pin.sym} 1120 1450 0 1 {name=l142 lab=VSS}
T {the timer runs only while VREF is above div4, so release waits for a VREF in range} 1060 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=M35 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l143 lab=ok_out}
C {lab_pin.sym} 1420 1480 0 1 {name=l144 lab=ok_tail}
C {lab_pin.sym} 1380 1450 0 0 {name=l145 lab=div4}
C {lab_pin.sym} 1420 1450 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1450 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1420 0 1 {name=l147 lab=VL}
C {lab_pin.sym} 1720 1480 0 1 {name=l148 lab=ok_mirror}
C {lab_pin.sym} 1680 1450 0 0 {name=l149 lab=ok_mirror}
C {lab_pin.sym} 1720 1450 0 1 {name=l150 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=M37 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l151 lab=VL}
C {lab_pin.sym} 220 1730 0 1 {name=l152 lab=ok_out}
C {lab_pin.sym} 180 1700 0 0 {name=l153 lab=ok_mirror}
C {lab_pin.sym} 220 1700 0 1 {name=l154 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=M38 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l155 lab=VL}
C {lab_pin.sym} 520 1730 0 1 {name=l156 lab=vref_low}
C {lab_pin.sym} 480 1700 0 0 {name=l157 lab=ok_out}
C {lab_pin.sym} 520 1700 0 1 {name=l158 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=M39 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l159 lab=vref_low}
C {lab_pin.sym} 820 1730 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 780 1700 0 0 {name=l161 lab=IB}
C {lab_pin.sym} 820 1700 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=M40 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 1 {name=l163 lab=vl_filtered}
C {lab_pin.sym} 1120 1730 0 1 {name=l164 lab=good_top}
C {lab_pin.sym} 1080 1700 0 0 {name=l165 lab=pbias}
C {lab_pin.sym} 1120 1700 0 1 {name=l166 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=M41 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l167 lab=good_top}
C {lab_pin.sym} 1420 1730 0 1 {name=l168 lab=good}
C {lab_pin.sym} 1380 1700 0 0 {name=l169 lab=low}
C {lab_pin.sym} 1420 1700 0 1 {name=l170 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=M42 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l171 lab=good}
C {lab_pin.sym} 1720 1730 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 1680 1700 0 0 {name=l173 lab=low}
C {lab_pin.sym} 1720 1700 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=M43 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l175 lab=VL}
C {lab_pin.sym} 220 1980 0 1 {name=l176 lab=ok_top}
C {lab_pin.sym} 180 1950 0 0 {name=l177 lab=pbias}
C {lab_pin.sym} 220 1950 0 1 {name=l178 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1950 0 0 {name=M44 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1920 0 1 {name=l179 lab=ok_top}
C {lab_pin.sym} 520 1980 0 1 {name=l180 lab=vref_ok}
C {lab_pin.sym} 480 1950 0 0 {name=l181 lab=vref_low}
C {lab_pin.sym} 520 1950 0 1 {name=l182 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=M45 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l183 lab=vref_ok}
C {lab_pin.sym} 820 1980 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 780 1950 0 0 {name=l185 lab=vref_low}
C {lab_pin.sym} 820 1950 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1950 0 0 {name=M46 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1920 0 1 {name=l187 lab=vl_filtered}
C {lab_pin.sym} 1120 1980 0 1 {name=l188 lab=timer}
C {lab_pin.sym} 1080 1950 0 0 {name=l189 lab=good}
C {lab_pin.sym} 1120 1950 0 1 {name=l190 lab=vl_filtered}
T {rearms the timer while V_L is below the threshold} 1060 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=M47 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l191 lab=timer}
C {lab_pin.sym} 1420 1980 0 1 {name=l192 lab=sink}
C {lab_pin.sym} 1380 1950 0 0 {name=l193 lab=vref_ok}
C {lab_pin.sym} 1420 1950 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1950 0 0 {name=M48 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1920 0 1 {name=l195 lab=timer}
C {lab_pin.sym} 1720 1980 0 1 {name=l196 lab=sink}
C {lab_pin.sym} 1680 1950 0 0 {name=l197 lab=RST_N}
C {lab_pin.sym} 1720 1950 0 1 {name=l198 lab=VSS}
T {holds the timer at VSS after release} 1660 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=M49 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l199 lab=sink}
C {lab_pin.sym} 220 2230 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 180 2200 0 0 {name=l201 lab=IB}
C {lab_pin.sym} 220 2200 0 1 {name=l202 lab=VSS}
T {about IB/3} 160 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2200 0 0 {name=M50 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l203 lab=vl_filtered}
C {lab_pin.sym} 520 2230 0 1 {name=l204 lab=done_top}
C {lab_pin.sym} 480 2200 0 0 {name=l205 lab=pbias}
C {lab_pin.sym} 520 2200 0 1 {name=l206 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l207 lab=done_top}
C {lab_pin.sym} 820 2230 0 1 {name=l208 lab=timer_done}
C {lab_pin.sym} 780 2200 0 0 {name=l209 lab=timer}
C {lab_pin.sym} 820 2200 0 1 {name=l210 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 1 {name=l211 lab=timer_done}
C {lab_pin.sym} 1120 2230 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 1080 2200 0 0 {name=l213 lab=timer}
C {lab_pin.sym} 1120 2200 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=M53 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l215 lab=vl_filtered}
C {lab_pin.sym} 1420 2230 0 1 {name=l216 lab=reset}
C {lab_pin.sym} 1380 2200 0 0 {name=l217 lab=good}
C {lab_pin.sym} 1420 2200 0 1 {name=l218 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2200 0 0 {name=M54 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 1 {name=l219 lab=vl_filtered}
C {lab_pin.sym} 1720 2230 0 1 {name=l220 lab=reset}
C {lab_pin.sym} 1680 2200 0 0 {name=l221 lab=timer_done}
C {lab_pin.sym} 1720 2200 0 1 {name=l222 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2450 0 0 {name=M55 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l223 lab=reset}
C {lab_pin.sym} 220 2480 0 1 {name=l224 lab=nand_mid}
C {lab_pin.sym} 180 2450 0 0 {name=l225 lab=good}
C {lab_pin.sym} 220 2450 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2450 0 0 {name=M56 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2420 0 1 {name=l227 lab=nand_mid}
C {lab_pin.sym} 520 2480 0 1 {name=l228 lab=nand_bottom}
C {lab_pin.sym} 480 2450 0 0 {name=l229 lab=timer_done}
C {lab_pin.sym} 520 2450 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2450 0 0 {name=M57 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2420 0 1 {name=l231 lab=nand_bottom}
C {lab_pin.sym} 820 2480 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 780 2450 0 0 {name=l233 lab=IB}
C {lab_pin.sym} 820 2450 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2450 0 0 {name=M58 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2420 0 1 {name=l235 lab=vl_filtered}
C {lab_pin.sym} 1120 2480 0 1 {name=l236 lab=out_top}
C {lab_pin.sym} 1080 2450 0 0 {name=l237 lab=pbias}
C {lab_pin.sym} 1120 2450 0 1 {name=l238 lab=vl_filtered}
T {RST_N rises only through pbias: without IB, or with HKOFF high, it cannot leave VSS} 1060 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2450 0 0 {name=M59 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 1 {name=l239 lab=out_top}
C {lab_pin.sym} 1420 2480 0 1 {name=l240 lab=RST_N}
C {lab_pin.sym} 1380 2450 0 0 {name=l241 lab=reset}
C {lab_pin.sym} 1420 2450 0 1 {name=l242 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2450 0 0 {name=M60 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2420 0 1 {name=l243 lab=RST_N}
C {lab_pin.sym} 1720 2480 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1680 2450 0 0 {name=l245 lab=reset}
C {lab_pin.sym} 1720 2450 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=M61 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l247 lab=RST_N}
C {lab_pin.sym} 220 2730 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 180 2700 0 0 {name=l249 lab=HKOFF}
C {lab_pin.sym} 220 2700 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=M62 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l305 lab=vl_filtered}
C {lab_pin.sym} 520 2730 0 1 {name=l306 lab=hysteresis}
C {lab_pin.sym} 480 2700 0 0 {name=l307 lab=RST_N}
C {lab_pin.sym} 520 2700 0 1 {name=l308 lab=vl_filtered}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=M63 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l309 lab=hysteresis}
C {lab_pin.sym} 820 2730 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 780 2700 0 0 {name=l311 lab=RST_N}
C {lab_pin.sym} 820 2700 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 2950 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 2920 0 0 {name=l251 lab=VL}
C {lab_pin.sym} 200 2980 0 0 {name=l252 lab=div14}
T {C1..C4 = 4:2:3:3 units, the inverse of the diode counts they span} 160 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2950 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 500 2920 0 0 {name=l253 lab=div14}
C {lab_pin.sym} 500 2980 0 0 {name=l254 lab=div8}
C {sg13g2_pr/cap_cmim.sym} 800 2950 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 800 2920 0 0 {name=l255 lab=div8}
C {lab_pin.sym} 800 2980 0 0 {name=l256 lab=div4}
C {sg13g2_pr/cap_cmim.sym} 1100 2950 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1100 2920 0 0 {name=l257 lab=div4}
C {lab_pin.sym} 1100 2980 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 2950 0 0 {name=C5 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2920 0 0 {name=l259 lab=VL}
C {lab_pin.sym} 1400 2980 0 0 {name=l260 lab=div8}
T {balances the gate load of the comparator on div8} 1360 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2950 0 0 {name=C6 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2920 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1700 2980 0 0 {name=l262 lab=timer}
T {on VSS, so a carrier step cannot lift the timer. M46 charges it while good is low. About 20 us at IB/3} 1660 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3200 0 0 {name=C7 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3170 0 0 {name=l263 lab=VL}
C {lab_pin.sym} 200 3230 0 0 {name=l264 lab=mirror}
T {C7..C17: each decision node starts at the rail that keeps RST_N low} 160 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3200 0 0 {name=C8 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l265 lab=vl_filtered}
C {lab_pin.sym} 500 3230 0 0 {name=l266 lab=low}
C {sg13g2_pr/cap_cmim.sym} 800 3200 0 0 {name=C9 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l267 lab=vl_filtered}
C {lab_pin.sym} 800 3230 0 0 {name=l268 lab=reset}
C {sg13g2_pr/cap_cmim.sym} 1100 3200 0 0 {name=C10 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 3170 0 0 {name=l269 lab=compare}
C {lab_pin.sym} 1100 3230 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 3200 0 0 {name=C11 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3170 0 0 {name=l271 lab=good}
C {lab_pin.sym} 1400 3230 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 3200 0 0 {name=C12 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 0 {name=l273 lab=timer_done}
C {lab_pin.sym} 1700 3230 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 3450 0 0 {name=C13 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3420 0 0 {name=l275 lab=RST_N}
C {lab_pin.sym} 200 3480 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 3450 0 0 {name=C14 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3420 0 0 {name=l277 lab=VL}
C {lab_pin.sym} 500 3480 0 0 {name=l278 lab=ok_mirror}
C {sg13g2_pr/cap_cmim.sym} 800 3450 0 0 {name=C15 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3420 0 0 {name=l279 lab=ok_out}
C {lab_pin.sym} 800 3480 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 3450 0 0 {name=C16 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 3420 0 0 {name=l281 lab=VL}
C {lab_pin.sym} 1100 3480 0 0 {name=l282 lab=vref_low}
C {sg13g2_pr/cap_cmim.sym} 1400 3450 0 0 {name=C17 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3420 0 0 {name=l283 lab=vref_ok}
C {lab_pin.sym} 1400 3480 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 3700 0 0 {name=R1 w=0.5e-6 l=33.5e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 200 3670 0 0 {name=l301 lab=VL}
C {lab_pin.sym} 200 3730 0 0 {name=l302 lab=vl_filtered}
C {sg13g2_pr/cap_cmim.sym} 500 3700 0 0 {name=C18 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3670 0 0 {name=l303 lab=vl_filtered}
C {lab_pin.sym} 500 3730 0 0 {name=l304 lab=VSS}
T {R1, C18: the reset logic's supply follows V_L over about 1 us, so a carrier step cannot move it. The divider, the comparators and the VREF check see V_L itself} 160 3780 0 0 0.2 0.2 {}
