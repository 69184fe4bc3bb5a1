v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDDT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VREFBUF}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ATEST}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=MUX_SEL}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=MUX_EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VDDT}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=MUX_EN}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNENB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=ENB}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=MUX_EN}
C {lab_pin.sym} 20 120 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPSELB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=VDDT}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=SELB}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=MUX_SEL}
C {lab_pin.sym} 220 0 0 1 {name=l19 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MNSELB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l20 lab=SELB}
C {lab_pin.sym} 220 150 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=MUX_SEL}
C {lab_pin.sym} 220 120 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPNV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l24 lab=VDDT}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=NV_1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNNV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l28 lab=EN_VL}
C {lab_pin.sym} 220 430 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 220 400 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPNV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l32 lab=NV_1}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=NV_2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=MUX_SEL}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MNNV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l36 lab=EN_VL}
C {lab_pin.sym} 220 550 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 180 520 0 0 {name=l38 lab=MUX_SEL}
C {lab_pin.sym} 220 520 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPNV3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l40 lab=NV_2}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=EN_VL}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=EN_REF}
C {lab_pin.sym} 20 640 0 1 {name=l43 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MNNV3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l44 lab=EN_VL}
C {lab_pin.sym} 220 670 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 180 640 0 0 {name=l46 lab=EN_REF}
C {lab_pin.sym} 220 640 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l48 lab=VDDT}
C {lab_pin.sym} 520 430 0 1 {name=l49 lab=NR_1}
C {lab_pin.sym} 480 400 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 520 400 0 1 {name=l51 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l52 lab=EN_REF}
C {lab_pin.sym} 720 430 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 720 400 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MPNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l56 lab=NR_1}
C {lab_pin.sym} 520 550 0 1 {name=l57 lab=NR_2}
C {lab_pin.sym} 480 520 0 0 {name=l58 lab=SELB}
C {lab_pin.sym} 520 520 0 1 {name=l59 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MNNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l60 lab=EN_REF}
C {lab_pin.sym} 720 550 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 680 520 0 0 {name=l62 lab=SELB}
C {lab_pin.sym} 720 520 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 640 0 0 {name=MPNR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l64 lab=NR_2}
C {lab_pin.sym} 520 670 0 1 {name=l65 lab=EN_REF}
C {lab_pin.sym} 480 640 0 0 {name=l66 lab=EN_VL}
C {lab_pin.sym} 520 640 0 1 {name=l67 lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MNNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l68 lab=EN_REF}
C {lab_pin.sym} 720 670 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 680 640 0 0 {name=l70 lab=EN_VL}
C {lab_pin.sym} 720 640 0 1 {name=l71 lab=VSS}
T {cross-coupled NOR3: a channel enable rises only after the other has fallen} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPGV l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l72 lab=VL}
C {lab_pin.sym} 1020 30 0 1 {name=l73 lab=PG_VL}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=EN_VL}
C {lab_pin.sym} 1020 0 0 1 {name=l75 lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MNGV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l76 lab=PG_VL}
C {lab_pin.sym} 1020 150 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 980 120 0 0 {name=l78 lab=EN_VL}
C {lab_pin.sym} 1020 120 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPGR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l80 lab=VL}
C {lab_pin.sym} 1220 30 0 1 {name=l81 lab=PG_REF}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=EN_REF}
C {lab_pin.sym} 1220 0 0 1 {name=l83 lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MNGR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l84 lab=PG_REF}
C {lab_pin.sym} 1220 150 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1180 120 0 0 {name=l86 lab=EN_REF}
C {lab_pin.sym} 1220 120 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l88 lab=VL}
C {lab_pin.sym} 1420 30 0 1 {name=l89 lab=PD}
C {lab_pin.sym} 1380 0 0 0 {name=l90 lab=MUX_EN}
C {lab_pin.sym} 1420 0 0 1 {name=l91 lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MNPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l92 lab=PD}
C {lab_pin.sym} 1420 150 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1380 120 0 0 {name=l94 lab=MUX_EN}
C {lab_pin.sym} 1420 120 0 1 {name=l95 lab=VSS}
T {thick-oxide nMOS: VDDT-level inputs turn them on, and they leak nothing from VL in the field} 1000 -60 0 0 0.2 0.2 {}
T {VL-powered inverters: pMOS gate levels are V_L and 0, PD is high whenever MUX_EN is 0} 1000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l96 lab=VL}
C {lab_pin.sym} 1020 430 0 1 {name=l97 lab=ATEST}
C {lab_pin.sym} 980 400 0 0 {name=l98 lab=EN_VL}
C {lab_pin.sym} 1020 400 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPV l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l100 lab=VL}
C {lab_pin.sym} 1220 430 0 1 {name=l101 lab=ATEST}
C {lab_pin.sym} 1180 400 0 0 {name=l102 lab=PG_VL}
C {lab_pin.sym} 1220 400 0 1 {name=l103 lab=VL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNR l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l104 lab=VREFBUF}
C {lab_pin.sym} 1420 430 0 1 {name=l105 lab=ATEST}
C {lab_pin.sym} 1380 400 0 0 {name=l106 lab=EN_REF}
C {lab_pin.sym} 1420 400 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPR l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l108 lab=VREFBUF}
C {lab_pin.sym} 1620 430 0 1 {name=l109 lab=ATEST}
C {lab_pin.sym} 1580 400 0 0 {name=l110 lab=PG_REF}
C {lab_pin.sym} 1620 400 0 1 {name=l111 lab=VL}
T {thick-oxide MNV: 1 pA off from VL at ff_hot where a thin one leaks 12 nA} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNAT l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l112 lab=ATEST}
C {lab_pin.sym} 1820 430 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 1820 400 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNATT l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l116 lab=ATEST}
C {lab_pin.sym} 2020 430 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 2020 400 0 1 {name=l119 lab=VSS}
T {thick-oxide MNAT holds ATEST in the field, where a thin gate at V_L tunnels about 1 nA/um2} 1800 480 0 0 0.2 0.2 {}
T {MNATT from ENB pulls down in test at any V_L. Both are weak, so a short break keeps ATEST precharged} 1800 500 0 0 0.2 0.2 {}
T {typed out by scripts/schematics/test_cells.py; edit the script, not this file} -400 -500 0 0 0.2 0.2 {}
