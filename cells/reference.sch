v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=12u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=VL}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VL}
T {M1..M3 2u/12u: VREF rests on the M3 to M1 ratio} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M2 l=12u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l5 lab=VL}
C {lab_pin.sym} 480 230 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 440 200 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 480 200 0 1 {name=l8 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M3 l=12u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=VL}
C {lab_pin.sym} 740 230 0 1 {name=l10 lab=stack}
C {lab_pin.sym} 700 200 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 740 200 0 1 {name=l12 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M4 l=3u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l13 lab=VL}
C {lab_pin.sym} 1000 230 0 1 {name=l14 lab=IB_POR}
C {lab_pin.sym} 960 200 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1000 200 0 1 {name=l16 lab=VL}
T {w=1.3u: IB_POR and IB_LIM about 18 nA} 920 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M5 l=3u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l17 lab=VL}
C {lab_pin.sym} 1260 230 0 1 {name=l18 lab=IB_LIM}
C {lab_pin.sym} 1220 200 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1260 200 0 1 {name=l20 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M6 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=VL}
C {lab_pin.sym} 1520 230 0 1 {name=l22 lab=started}
C {lab_pin.sym} 1480 200 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=VL}
T {w=0.15u: started charges slowly, so the kick lasts a few us} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l25 lab=nbias}
C {lab_pin.sym} 220 430 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=VSS}
T {weak inversion, M8..M10 with M7: ratio 3} 140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M8 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 480 430 0 1 {name=l30 lab=degen}
C {lab_pin.sym} 440 400 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 480 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M9 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 740 430 0 1 {name=l34 lab=degen}
C {lab_pin.sym} 700 400 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M10 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1000 430 0 1 {name=l38 lab=degen}
C {lab_pin.sym} 960 400 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 1000 400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M11 l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l41 lab=degen}
C {lab_pin.sym} 1260 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l43 lab=hvgate}
C {lab_pin.sym} 1260 400 0 1 {name=l44 lab=VSS}
T {triode resistor, gate on the hv diode: its overdrive tracks VT, so the loop has one point} 1180 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=hvgate}
C {lab_pin.sym} 1520 430 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l47 lab=hvgate}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=VSS}
T {hv diode, VREF = VGS(M12) - VGS(M15); W/L=1/8 keeps ff_hot within 5%} 1440 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l49 lab=stack}
C {lab_pin.sym} 220 630 0 1 {name=l50 lab=hvgate}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=stack}
C {lab_pin.sym} 220 600 0 1 {name=l52 lab=VSS}
T {lifts the cascode gate above hvgate} 140 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M14 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l53 lab=VL}
C {lab_pin.sym} 480 630 0 1 {name=l54 lab=follow}
C {lab_pin.sym} 440 600 0 0 {name=l55 lab=stack}
C {lab_pin.sym} 480 600 0 1 {name=l56 lab=VSS}
T {cascode: M15 drain held near hvgate, not on V_L} 400 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M15 l=1u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l57 lab=follow}
C {lab_pin.sym} 740 630 0 1 {name=l58 lab=VREF}
C {lab_pin.sym} 700 600 0 0 {name=l59 lab=hvgate}
C {lab_pin.sym} 740 600 0 1 {name=l60 lab=VSS}
T {w=3.5u sets VREF to 0.40 V} 660 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=M16 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 1000 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 1000 600 0 1 {name=l64 lab=VSS}
T {follower load, one unit} 920 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=M17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l65 lab=started}
C {lab_pin.sym} 1260 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1260 600 0 1 {name=l68 lab=VSS}
T {leak: clears started after a brown-out} 1180 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M18 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l69 lab=VL}
C {lab_pin.sym} 1520 630 0 1 {name=l70 lab=kick_mid}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=HKOFF}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=VL}
T {M18 and M21 hold the kick off while HKOFF is high} 1440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M19 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l73 lab=kick_mid}
C {lab_pin.sym} 220 830 0 1 {name=l74 lab=kick}
C {lab_pin.sym} 180 800 0 0 {name=l75 lab=started}
C {lab_pin.sym} 220 800 0 1 {name=l76 lab=VL}
T {kick inverter, high until started} 140 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 800 0 0 {name=M20 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l77 lab=kick}
C {lab_pin.sym} 480 830 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 440 800 0 0 {name=l79 lab=started}
C {lab_pin.sym} 480 800 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l81 lab=kick}
C {lab_pin.sym} 740 830 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=l83 lab=HKOFF}
C {lab_pin.sym} 740 800 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=M22 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l85 lab=pbias}
C {lab_pin.sym} 1000 830 0 1 {name=l86 lab=kick_limit}
C {lab_pin.sym} 960 800 0 0 {name=l87 lab=kick}
C {lab_pin.sym} 1000 800 0 1 {name=l88 lab=VSS}
T {small kick switch: little charge into pbias} 920 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 800 0 0 {name=M23 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l89 lab=kick_limit}
C {lab_pin.sym} 1260 830 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l91 lab=VL}
C {lab_pin.sym} 1260 800 0 1 {name=l92 lab=VSS}
T {L=30u bounds the kick, hv: no gate leakage at 1.45 V} 1180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l93 lab=started}
C {lab_pin.sym} 1520 830 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l95 lab=HKOFF}
C {lab_pin.sym} 1520 800 0 1 {name=l96 lab=VSS}
T {M24..M27 stop the core while HKOFF is high, hv for low leakage at ff_hot} 1440 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=M25 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l97 lab=nbias}
C {lab_pin.sym} 220 1030 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 180 1000 0 0 {name=l99 lab=HKOFF}
C {lab_pin.sym} 220 1000 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=M26 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l101 lab=VREF}
C {lab_pin.sym} 480 1030 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 440 1000 0 0 {name=l103 lab=HKOFF}
C {lab_pin.sym} 480 1000 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=M27 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l105 lab=hvgate}
C {lab_pin.sym} 740 1030 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l107 lab=HKOFF}
C {lab_pin.sym} 740 1000 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 1000 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l109 lab=started}
C {lab_pin.sym} 980 1030 0 1 {name=l110 lab=VSS}
T {4u x 4u: with M6 sets the kick length} 920 1050 0 0 0.15 0.15 {}
C {iopin.sym} -100 100 0 0 {name=l111 lab=VL}
C {iopin.sym} -100 140 0 0 {name=l112 lab=VSS}
C {iopin.sym} -100 180 0 0 {name=l113 lab=HKOFF}
C {iopin.sym} -100 220 0 0 {name=l114 lab=VREF}
C {iopin.sym} -100 260 0 0 {name=l115 lab=IB_POR}
C {iopin.sym} -100 300 0 0 {name=l116 lab=IB_LIM}
