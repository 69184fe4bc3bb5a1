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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 220 200 0 1 {name=l9 lab=VSS}
T {IB diode: 20 nA from the reference} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l10 lab=IB}
C {lab_pin.sym} 520 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l12 lab=HKOFF}
C {lab_pin.sym} 520 200 0 1 {name=l13 lab=VSS}
T {HKOFF stops the bias} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MB1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 820 200 0 1 {name=l17 lab=VSS}
T {1/4 of IB} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l18 lab=VL}
C {lab_pin.sym} 1120 230 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 1080 200 0 0 {name=l20 lab=PB}
C {lab_pin.sym} 1120 200 0 1 {name=l21 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l22 lab=VL}
C {lab_pin.sym} 1420 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1380 200 0 0 {name=l24 lab=PB}
C {lab_pin.sym} 1420 200 0 1 {name=l25 lab=VL}
T {tail 10 nA} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M1 l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 1720 230 0 1 {name=l27 lab=NA}
C {lab_pin.sym} 1680 200 0 0 {name=l28 lab=DIV}
C {lab_pin.sym} 1720 200 0 1 {name=l29 lab=TAIL}
T {pMOS pair: VREF at 0.4 V is too low for nMOS. M1 3.5x M2 puts the clamp above the 1.2 V of the idle-current row} 1660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 220 480 0 1 {name=l31 lab=NB}
C {lab_pin.sym} 180 450 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 220 450 0 1 {name=l33 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l34 lab=NA}
C {lab_pin.sym} 520 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l36 lab=NA}
C {lab_pin.sym} 520 450 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l38 lab=G}
C {lab_pin.sym} 820 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l40 lab=NA}
C {lab_pin.sym} 820 450 0 1 {name=l41 lab=VSS}
T {output mirrors about 8x, 80 nA into G. L=1u keeps the gate area and its tunnelling small} 760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l42 lab=NB}
C {lab_pin.sym} 1120 480 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1080 450 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 1120 450 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l46 lab=PD}
C {lab_pin.sym} 1420 480 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1380 450 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 1420 450 0 1 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l50 lab=VL}
C {lab_pin.sym} 1720 480 0 1 {name=l51 lab=PD}
C {lab_pin.sym} 1680 450 0 0 {name=l52 lab=PD}
C {lab_pin.sym} 1720 450 0 1 {name=l53 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l54 lab=VL}
C {lab_pin.sym} 220 730 0 1 {name=l55 lab=G}
C {lab_pin.sym} 180 700 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 220 700 0 1 {name=l57 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l58 lab=VL}
C {lab_pin.sym} 520 730 0 1 {name=l59 lab=N1}
C {lab_pin.sym} 480 700 0 0 {name=l60 lab=N1}
C {lab_pin.sym} 520 700 0 1 {name=l61 lab=VL}
T {divider: six equal pMOS, own wells, N2 = 2/3 and DIV = 1/3 of VL} 460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MD2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l62 lab=N1}
C {lab_pin.sym} 820 730 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 780 700 0 0 {name=l64 lab=N2}
C {lab_pin.sym} 820 700 0 1 {name=l65 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MD3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l66 lab=N2}
C {lab_pin.sym} 1120 730 0 1 {name=l67 lab=N3}
C {lab_pin.sym} 1080 700 0 0 {name=l68 lab=N3}
C {lab_pin.sym} 1120 700 0 1 {name=l69 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MD4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l70 lab=N3}
C {lab_pin.sym} 1420 730 0 1 {name=l71 lab=DIV}
C {lab_pin.sym} 1380 700 0 0 {name=l72 lab=DIV}
C {lab_pin.sym} 1420 700 0 1 {name=l73 lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MD5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l74 lab=DIV}
C {lab_pin.sym} 1720 730 0 1 {name=l75 lab=N5}
C {lab_pin.sym} 1680 700 0 0 {name=l76 lab=N5}
C {lab_pin.sym} 1720 700 0 1 {name=l77 lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MD6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l78 lab=N5}
C {lab_pin.sym} 220 980 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 180 950 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 220 950 0 1 {name=l81 lab=N5}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 950 0 0 {name=MS l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l82 lab=VL}
C {lab_pin.sym} 520 980 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 480 950 0 0 {name=l84 lab=G}
C {lab_pin.sym} 520 950 0 1 {name=l85 lab=VSS}
T {shunt 40/0.5 um, thick oxide: wide, so that G moves only about 0.15 V from the -15 dBm clamp to the 0 dBm current, which CF alone can give. G sits at 0.32 to 0.54 V with 0.1 uA} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MKG l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l86 lab=G}
C {lab_pin.sym} 820 980 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 780 950 0 0 {name=l88 lab=HKOFF}
C {lab_pin.sym} 820 950 0 1 {name=l89 lab=VSS}
T {HKOFF pulls G down} 760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=MGU l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 1 {name=l90 lab=VL}
C {lab_pin.sym} 1120 980 0 1 {name=l91 lab=RAWG}
C {lab_pin.sym} 1080 950 0 0 {name=l92 lab=N1}
C {lab_pin.sym} 1120 950 0 1 {name=l93 lab=VL}
T {bias detector: RAWG high without IB, so MGD holds G low} 1060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MGI l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l94 lab=RAWG}
C {lab_pin.sym} 1420 980 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1380 950 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 1420 950 0 1 {name=l97 lab=VSS}
T {4 IB pulls RAWG down, so the loop runs whenever its bias does} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=MGD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 1 {name=l98 lab=G}
C {lab_pin.sym} 1720 980 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1680 950 0 0 {name=l100 lab=RAWG}
C {lab_pin.sym} 1720 950 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MFT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l102 lab=VL}
C {lab_pin.sym} 220 1230 0 1 {name=l103 lab=FTAIL}
C {lab_pin.sym} 180 1200 0 0 {name=l104 lab=PB}
C {lab_pin.sym} 220 1200 0 1 {name=l105 lab=VL}
T {hand-over comparator, 10 nA tail} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MF1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l106 lab=FTAIL}
C {lab_pin.sym} 520 1230 0 1 {name=l107 lab=FA}
C {lab_pin.sym} 480 1200 0 0 {name=l108 lab=DIV}
C {lab_pin.sym} 520 1200 0 1 {name=l109 lab=FTAIL}
T {MF2 4x MF1: trips with DIV about 50 mV above VREF, so the protection returns above about 1.37 V} 460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MF2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l110 lab=FTAIL}
C {lab_pin.sym} 820 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l112 lab=VREF}
C {lab_pin.sym} 820 1200 0 1 {name=l113 lab=FTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MF3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l114 lab=FA}
C {lab_pin.sym} 1120 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1080 1200 0 0 {name=l116 lab=FA}
C {lab_pin.sym} 1120 1200 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MF4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l118 lab=RAW}
C {lab_pin.sym} 1420 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l120 lab=FA}
C {lab_pin.sym} 1420 1200 0 1 {name=l121 lab=VSS}
T {pulls RAW down while the loop holds VL} 1360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MFU l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l122 lab=VL}
C {lab_pin.sym} 1720 1230 0 1 {name=l123 lab=RAW}
C {lab_pin.sym} 1680 1200 0 0 {name=l124 lab=N1}
C {lab_pin.sym} 1720 1200 0 1 {name=l125 lab=VL}
T {weak pull-up: RAW high without IB, so the protection is on from the first edge} 1660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=MFK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l126 lab=RAW}
C {lab_pin.sym} 220 1480 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 180 1450 0 0 {name=l128 lab=HKOFF}
C {lab_pin.sym} 220 1450 0 1 {name=l129 lab=VSS}
T {HKOFF turns the protection off for the test sweep} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1450 0 0 {name=MPA l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1420 0 1 {name=l130 lab=PD1}
C {lab_pin.sym} 520 1480 0 1 {name=l131 lab=CS}
C {lab_pin.sym} 480 1450 0 0 {name=l132 lab=VL}
C {lab_pin.sym} 520 1450 0 1 {name=l133 lab=VSS}
T {protection pair: thick-oxide gate on VL against thin-oxide gate on 2/3 VL. The gate voltage difference tracks like VREF, so the clamp holds 1.4 V at 60 uA at every corner} 460 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=MPN l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l134 lab=VL}
C {lab_pin.sym} 820 1480 0 1 {name=l135 lab=CS}
C {lab_pin.sym} 780 1450 0 0 {name=l136 lab=N2}
C {lab_pin.sym} 820 1450 0 1 {name=l137 lab=VSS}
T {w=1.3u sets the clamp level} 760 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1450 0 0 {name=MTL l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1420 0 1 {name=l138 lab=CS}
C {lab_pin.sym} 1120 1480 0 1 {name=l139 lab=TS}
C {lab_pin.sym} 1080 1450 0 0 {name=l140 lab=VL}
C {lab_pin.sym} 1120 1450 0 1 {name=l141 lab=VSS}
T {tail from VL itself: works before the reference} 1060 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MTS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l142 lab=TS}
C {lab_pin.sym} 1420 1480 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1380 1450 0 0 {name=l144 lab=RAW}
C {lab_pin.sym} 1420 1450 0 1 {name=l145 lab=VSS}
T {tail fades with RAW: a switched hand-over rang against CFD} 1360 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1450 0 0 {name=MPD l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1420 0 1 {name=l146 lab=VL}
C {lab_pin.sym} 1720 1480 0 1 {name=l147 lab=PD1}
C {lab_pin.sym} 1680 1450 0 0 {name=l148 lab=PD1}
C {lab_pin.sym} 1720 1450 0 1 {name=l149 lab=VL}
T {a diode at each node keeps the path proportional, so each pole follows the current} 1660 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPX l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l150 lab=VL}
C {lab_pin.sym} 220 1730 0 1 {name=l151 lab=T2}
C {lab_pin.sym} 180 1700 0 0 {name=l152 lab=PD1}
C {lab_pin.sym} 220 1700 0 1 {name=l153 lab=VL}
T {8x into the tail of a second pair: the two pairs multiply, so the clamp current rises a decade in about 130 mV} 160 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MN2D l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l154 lab=T2}
C {lab_pin.sym} 520 1730 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 480 1700 0 0 {name=l156 lab=T2}
C {lab_pin.sym} 520 1700 0 1 {name=l157 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MT2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l158 lab=CS2}
C {lab_pin.sym} 820 1730 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 780 1700 0 0 {name=l160 lab=T2}
C {lab_pin.sym} 820 1700 0 1 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1700 0 0 {name=MPA2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 1 {name=l162 lab=PD2}
C {lab_pin.sym} 1120 1730 0 1 {name=l163 lab=CS2}
C {lab_pin.sym} 1080 1700 0 0 {name=l164 lab=VL}
C {lab_pin.sym} 1120 1700 0 1 {name=l165 lab=VSS}
T {second pair, sized as the first} 1060 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MPN2 l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l166 lab=VL}
C {lab_pin.sym} 1420 1730 0 1 {name=l167 lab=CS2}
C {lab_pin.sym} 1380 1700 0 0 {name=l168 lab=N2}
C {lab_pin.sym} 1420 1700 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1700 0 0 {name=MPD2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l170 lab=VL}
C {lab_pin.sym} 1720 1730 0 1 {name=l171 lab=PD2}
C {lab_pin.sym} 1680 1700 0 0 {name=l172 lab=PD2}
C {lab_pin.sym} 1720 1700 0 1 {name=l173 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1950 0 0 {name=MPG l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l174 lab=VL}
C {lab_pin.sym} 220 1980 0 1 {name=l175 lab=GP}
C {lab_pin.sym} 180 1950 0 0 {name=l176 lab=PD2}
C {lab_pin.sym} 220 1950 0 1 {name=l177 lab=VL}
T {8x, then 50x into MSP} 160 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1950 0 0 {name=MCN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1920 0 1 {name=l178 lab=GP}
C {lab_pin.sym} 520 1980 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 480 1950 0 0 {name=l180 lab=GP}
C {lab_pin.sym} 520 1950 0 1 {name=l181 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1950 0 0 {name=MSP l=0.5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l182 lab=VL}
C {lab_pin.sym} 820 1980 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 780 1950 0 0 {name=l184 lab=GP}
C {lab_pin.sym} 820 1950 0 1 {name=l185 lab=VSS}
T {protection shunt} 760 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1950 0 0 {name=MFG l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1920 0 1 {name=l198 lab=GP}
C {lab_pin.sym} 1120 1980 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1080 1950 0 0 {name=l200 lab=FA}
C {lab_pin.sym} 1120 1950 0 1 {name=l201 lab=VSS}
T {holds GP low while the loop is in control. At ff_hot the faded pairs leak about 1 nA into GP, which MSP would multiply into most of a 0.1 uA clamp} 1060 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CD1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l186 lab=VL}
C {lab_pin.sym} 200 2230 0 0 {name=l187 lab=N2}
T {CD1..CD3 equal: the divider taps follow fast edges of VL} 240 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2200 0 0 {name=CD2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l188 lab=N2}
C {lab_pin.sym} 500 2230 0 0 {name=l189 lab=DIV}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CD3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l190 lab=DIV}
C {lab_pin.sym} 800 2230 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 2200 0 0 {name=CF model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 2170 0 0 {name=l192 lab=VL}
C {lab_pin.sym} 1100 2230 0 0 {name=l193 lab=G}
T {CF 0.8 pF: the loop's zero lies below its crossover at 0.1 uA, and G follows V_L through a carrier gap and step} 1140 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2200 0 0 {name=CFD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2170 0 0 {name=l194 lab=VL}
C {lab_pin.sym} 1400 2230 0 0 {name=l195 lab=RAW}
T {RAW follows VL at power-up} 1440 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2200 0 0 {name=CGU model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l196 lab=VL}
C {lab_pin.sym} 1700 2230 0 0 {name=l197 lab=RAWG}
T {6 fF: RAWG follows VL at power-up. Small, so a carrier step on a running tag moves RAWG less than MGI holds} 1740 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2450 0 0 {name=MWB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l202 lab=VL}
C {lab_pin.sym} 220 2480 0 1 {name=l203 lab=Y}
C {lab_pin.sym} 180 2450 0 0 {name=l204 lab=PB}
C {lab_pin.sym} 220 2450 0 1 {name=l205 lab=VL}
T {gate floor: 5 nA from PB, so the floor goes with the loop's bias} 160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2450 0 0 {name=MWD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2420 0 1 {name=l206 lab=Y}
C {lab_pin.sym} 520 2480 0 1 {name=l207 lab=R}
C {lab_pin.sym} 480 2450 0 0 {name=l208 lab=Y}
C {lab_pin.sym} 520 2450 0 1 {name=l209 lab=VSS}
T {MWD and MWF matched: G rests near R while the amplifier sinks a few nA} 460 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2450 0 0 {name=MWR l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2420 0 1 {name=l210 lab=R}
C {lab_pin.sym} 820 2480 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 780 2450 0 0 {name=l212 lab=R}
C {lab_pin.sym} 820 2450 0 1 {name=l213 lab=VSS}
T {replica: four of the shunt's eight fingers at 5 nA, so on the floor the shunt draws 12 to 32 nA over the corners} 760 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2450 0 0 {name=MWF l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2420 0 1 {name=l214 lab=TAIL}
C {lab_pin.sym} 1120 2480 0 1 {name=l215 lab=G}
C {lab_pin.sym} 1080 2450 0 0 {name=l216 lab=Y}
C {lab_pin.sym} 1120 2450 0 1 {name=l217 lab=VSS}
T {follower holds G up: a 0 dBm arrival needs G within about 0.3 V of its 0 dBm level, which CF and CPD can add. Drain on TAIL: what it gives G comes out of the pair, so M4 then sinks no more than that and the follower adds no supply current} 1060 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2450 0 0 {name=CPD model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2420 0 0 {name=l218 lab=PD}
C {lab_pin.sym} 1400 2480 0 0 {name=l219 lab=PC}
T {0.25 pF: PD lags a fast rise of VL, so M8 pushes uA into G. A slow rise or mV of ripple moves PD with VL} 1440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2450 0 0 {name=MWK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2420 0 1 {name=l220 lab=Y}
C {lab_pin.sym} 1720 2480 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1680 2450 0 0 {name=l222 lab=HKOFF}
C {lab_pin.sym} 1720 2450 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MWG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l224 lab=Y}
C {lab_pin.sym} 220 2730 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 180 2700 0 0 {name=l226 lab=RAWG}
C {lab_pin.sym} 220 2700 0 1 {name=l227 lab=VSS}
T {HKOFF and the bias detector pull Y down, so the follower stays off wherever MKG or MGD holds G low} 160 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MWS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l228 lab=PC}
C {lab_pin.sym} 520 2730 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 480 2700 0 0 {name=l230 lab=Y}
C {lab_pin.sym} 520 2700 0 1 {name=l231 lab=VSS}
T {CPD acts only once the floor has its bias: without IB the amplifier's output is not valid and a held PD would push G up during start-up} 460 2750 0 0 0.2 0.2 {}
