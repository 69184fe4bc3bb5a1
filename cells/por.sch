v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VL}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=div5}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=VL}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {stack of six, tap div3: release near 0.87 V} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l5 lab=div5}
C {lab_pin.sym} 480 230 0 1 {name=l6 lab=div4}
C {lab_pin.sym} 440 200 0 0 {name=l7 lab=div5}
C {lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=div4}
C {lab_pin.sym} 740 230 0 1 {name=l10 lab=div3}
C {lab_pin.sym} 700 200 0 0 {name=l11 lab=div4}
C {lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4 l=32u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=div3}
C {lab_pin.sym} 1000 230 0 1 {name=l14 lab=div2}
C {lab_pin.sym} 960 200 0 0 {name=l15 lab=div3}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
T {M4..M6 L=32u: raise the tap 6% above half} 920 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M5 l=32u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=div2}
C {lab_pin.sym} 1260 230 0 1 {name=l18 lab=div1}
C {lab_pin.sym} 1220 200 0 0 {name=l19 lab=div2}
C {lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6 l=32u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=div1}
C {lab_pin.sym} 1520 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l23 lab=div1}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=VL}
C {lab_pin.sym} 220 430 0 1 {name=l26 lab=div5}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=reset}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=VL}
T {shorts M1 after release: hysteresis} 140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l29 lab=IB}
C {lab_pin.sym} 480 430 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 480 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 740 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=VSS}
T {tail 1:1 with IB} 660 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l37 lab=IB}
C {lab_pin.sym} 1000 430 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 960 400 0 0 {name=l39 lab=HKOFF}
C {lab_pin.sym} 1000 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 1260 430 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 1220 400 0 0 {name=l43 lab=div3}
C {lab_pin.sym} 1260 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=compare}
C {lab_pin.sym} 1520 430 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 1480 400 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=VL}
C {lab_pin.sym} 220 630 0 1 {name=l50 lab=mirror}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=mirror}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=M14 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l53 lab=VL}
C {lab_pin.sym} 480 630 0 1 {name=l54 lab=compare}
C {lab_pin.sym} 440 600 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 480 600 0 1 {name=l56 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l57 lab=compare}
C {lab_pin.sym} 740 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l59 lab=HKOFF}
C {lab_pin.sym} 740 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l61 lab=VL}
C {lab_pin.sym} 980 630 0 1 {name=l62 lab=timer}
T {0.5 pF timer, rearmed by each rise of VL: release waits about 100 us for VREF} 920 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=M17 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l63 lab=timer}
C {lab_pin.sym} 1260 630 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l65 lab=IB}
C {lab_pin.sym} 1260 600 0 1 {name=l66 lab=VSS}
T {timer sink, IB/7} 1180 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l67 lab=VL}
C {lab_pin.sym} 1520 630 0 1 {name=l68 lab=low}
C {lab_pin.sym} 1480 600 0 0 {name=l69 lab=compare}
C {lab_pin.sym} 1520 600 0 1 {name=l70 lab=VL}
T {second stage: the first stage cannot pull compare below its tail} 1440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M27 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l71 lab=low}
C {lab_pin.sym} 220 830 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l73 lab=IB}
C {lab_pin.sym} 220 800 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=M28 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l75 lab=VL}
C {lab_pin.sym} 480 830 0 1 {name=l76 lab=good}
C {lab_pin.sym} 440 800 0 0 {name=l77 lab=low}
C {lab_pin.sym} 480 800 0 1 {name=l78 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M29 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l79 lab=good}
C {lab_pin.sym} 740 830 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=l81 lab=low}
C {lab_pin.sym} 740 800 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 800 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l83 lab=VL}
C {lab_pin.sym} 1000 830 0 1 {name=l84 lab=timer_done}
C {lab_pin.sym} 960 800 0 0 {name=l85 lab=timer}
C {lab_pin.sym} 1000 800 0 1 {name=l86 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l87 lab=timer_done}
C {lab_pin.sym} 1260 830 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l89 lab=timer}
C {lab_pin.sym} 1260 800 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l91 lab=VL}
C {lab_pin.sym} 1520 830 0 1 {name=l92 lab=reset}
C {lab_pin.sym} 1480 800 0 0 {name=l93 lab=good}
C {lab_pin.sym} 1520 800 0 1 {name=l94 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l95 lab=VL}
C {lab_pin.sym} 220 1030 0 1 {name=l96 lab=reset}
C {lab_pin.sym} 180 1000 0 0 {name=l97 lab=timer_done}
C {lab_pin.sym} 220 1000 0 1 {name=l98 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l99 lab=reset}
C {lab_pin.sym} 480 1030 0 1 {name=l100 lab=nand_mid}
C {lab_pin.sym} 440 1000 0 0 {name=l101 lab=good}
C {lab_pin.sym} 480 1000 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l103 lab=nand_mid}
C {lab_pin.sym} 740 1030 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l105 lab=timer_done}
C {lab_pin.sym} 740 1000 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l107 lab=VL}
C {lab_pin.sym} 1000 1030 0 1 {name=l108 lab=RST_N}
C {lab_pin.sym} 960 1000 0 0 {name=l109 lab=reset}
C {lab_pin.sym} 1000 1000 0 1 {name=l110 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l111 lab=RST_N}
C {lab_pin.sym} 1260 1030 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l113 lab=reset}
C {lab_pin.sym} 1260 1000 0 1 {name=l114 lab=VSS}
C {iopin.sym} -100 100 0 0 {name=l115 lab=VL}
C {iopin.sym} -100 140 0 0 {name=l116 lab=VSS}
C {iopin.sym} -100 180 0 0 {name=l117 lab=VREF}
C {iopin.sym} -100 220 0 0 {name=l118 lab=IB}
C {iopin.sym} -100 260 0 0 {name=l119 lab=HKOFF}
C {iopin.sym} -100 300 0 0 {name=l120 lab=RST_N}
