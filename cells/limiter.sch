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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MB0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VSS}
T {IB diode: 20 nA from the reference} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l11 lab=IB}
C {lab_pin.sym} 520 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l13 lab=HKOFF}
C {lab_pin.sym} 520 200 0 1 {name=l14 lab=VSS}
T {HKOFF stops the bias} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MB1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 820 230 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 820 200 0 1 {name=l18 lab=VSS}
T {1/4 of IB} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l19 lab=VL}
C {lab_pin.sym} 1120 230 0 1 {name=l20 lab=PB}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 1120 200 0 1 {name=l22 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l23 lab=VL}
C {lab_pin.sym} 1420 230 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 1380 200 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 1420 200 0 1 {name=l26 lab=VL}
T {tail 10 nA} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M1 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1720 230 0 1 {name=l28 lab=NA}
C {lab_pin.sym} 1680 200 0 0 {name=l29 lab=DIV}
C {lab_pin.sym} 1720 200 0 1 {name=l30 lab=TAIL}
T {pMOS pair: VREF at 0.4 V is too low for nMOS; M1 2.5x M2 puts DIV 30 mV above VREF, clamp 1.30 V} 1660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 220 480 0 1 {name=l32 lab=NB}
C {lab_pin.sym} 180 450 0 0 {name=l33 lab=VREF}
C {lab_pin.sym} 220 450 0 1 {name=l34 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l35 lab=NA}
C {lab_pin.sym} 520 480 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=NA}
C {lab_pin.sym} 520 450 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l39 lab=G}
C {lab_pin.sym} 820 480 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 820 450 0 1 {name=l42 lab=VSS}
T {output mirrors: G swings to within 0.15 V of either rail} 760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l43 lab=NB}
C {lab_pin.sym} 1120 480 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1080 450 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1120 450 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l47 lab=PD}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1380 450 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1420 450 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l51 lab=VL}
C {lab_pin.sym} 1720 480 0 1 {name=l52 lab=PD}
C {lab_pin.sym} 1680 450 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1720 450 0 1 {name=l54 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MAE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=VL}
C {lab_pin.sym} 220 730 0 1 {name=l56 lab=PD}
C {lab_pin.sym} 180 700 0 0 {name=l57 lab=RST_N}
C {lab_pin.sym} 220 700 0 1 {name=l58 lab=VL}
T {off while RST_N is low: VREF lags VL/3 on a ramp and the amplifier would clamp at 3 VREF} 160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l59 lab=VL}
C {lab_pin.sym} 520 730 0 1 {name=l60 lab=G}
C {lab_pin.sym} 480 700 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 520 700 0 1 {name=l62 lab=VL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l63 lab=VL}
C {lab_pin.sym} 820 730 0 1 {name=l64 lab=N1}
C {lab_pin.sym} 780 700 0 0 {name=l65 lab=N1}
C {lab_pin.sym} 820 700 0 1 {name=l66 lab=VL}
T {divider: six equal pMOS, own wells, DIV = VL/3} 760 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MD2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l67 lab=N1}
C {lab_pin.sym} 1120 730 0 1 {name=l68 lab=N2}
C {lab_pin.sym} 1080 700 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 1120 700 0 1 {name=l70 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MD3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l71 lab=N2}
C {lab_pin.sym} 1420 730 0 1 {name=l72 lab=N3}
C {lab_pin.sym} 1380 700 0 0 {name=l73 lab=N3}
C {lab_pin.sym} 1420 700 0 1 {name=l74 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MD4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l75 lab=N3}
C {lab_pin.sym} 1720 730 0 1 {name=l76 lab=DIV}
C {lab_pin.sym} 1680 700 0 0 {name=l77 lab=DIV}
C {lab_pin.sym} 1720 700 0 1 {name=l78 lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 0 {name=MD5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l79 lab=DIV}
C {lab_pin.sym} 220 980 0 1 {name=l80 lab=N5}
C {lab_pin.sym} 180 950 0 0 {name=l81 lab=N5}
C {lab_pin.sym} 220 950 0 1 {name=l82 lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 950 0 0 {name=MD6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l83 lab=N5}
C {lab_pin.sym} 520 980 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 480 950 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 520 950 0 1 {name=l86 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MS l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l87 lab=VL}
C {lab_pin.sym} 820 980 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 780 950 0 0 {name=l89 lab=G}
C {lab_pin.sym} 820 950 0 1 {name=l90 lab=VSS}
T {shunt: 300 uA at ss_cold with G 0.3 V below VL, narrow for leakage at ff_hot} 760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=MKG l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 1 {name=l91 lab=G}
C {lab_pin.sym} 1120 980 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1080 950 0 0 {name=l93 lab=HKOFF}
C {lab_pin.sym} 1120 950 0 1 {name=l94 lab=VSS}
T {HKOFF pulls G down: CF leaves it high after a ramp} 1060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=MTP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 1 {name=l95 lab=TOP}
C {lab_pin.sym} 1420 980 0 1 {name=l96 lab=SENSE}
C {lab_pin.sym} 1380 950 0 0 {name=l97 lab=SENSE}
C {lab_pin.sym} 1420 950 0 1 {name=l98 lab=TOP}
T {long stack: the held clamp draws 91 nA at 0.6 V (tt)} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 950 0 0 {name=MTN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 920 0 1 {name=l99 lab=SENSE}
C {lab_pin.sym} 1720 980 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1680 950 0 0 {name=l101 lab=SENSE}
C {lab_pin.sym} 1720 950 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MTM l=2u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l103 lab=TOP}
C {lab_pin.sym} 220 1230 0 1 {name=l104 lab=TRIP}
C {lab_pin.sym} 180 1200 0 0 {name=l105 lab=SENSE}
C {lab_pin.sym} 220 1200 0 1 {name=l106 lab=TOP}
T {stack current times 3 into TRIP} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MTL l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l107 lab=TRIP}
C {lab_pin.sym} 520 1230 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l109 lab=TOP}
C {lab_pin.sym} 520 1200 0 1 {name=l110 lab=VSS}
T {loads on TOP and TOP/3: their mix sets the trip and narrows its spread over the corners} 460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MTD l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l111 lab=TRIP}
C {lab_pin.sym} 820 1230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=THIRD}
C {lab_pin.sym} 820 1200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MQ1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l115 lab=TOP}
C {lab_pin.sym} 1120 1230 0 1 {name=l116 lab=Q1}
C {lab_pin.sym} 1080 1200 0 0 {name=l117 lab=Q1}
C {lab_pin.sym} 1120 1200 0 1 {name=l118 lab=TOP}
T {own divider for MTD, TOP/3: a gate on DIV costs the loop 3 deg} 1060 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MQ2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l119 lab=Q1}
C {lab_pin.sym} 1420 1230 0 1 {name=l120 lab=THIRD}
C {lab_pin.sym} 1380 1200 0 0 {name=l121 lab=THIRD}
C {lab_pin.sym} 1420 1200 0 1 {name=l122 lab=Q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MQ3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l123 lab=THIRD}
C {lab_pin.sym} 1720 1230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1680 1200 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1720 1200 0 1 {name=l126 lab=THIRD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1450 0 0 {name=MTH l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l127 lab=TOP}
C {lab_pin.sym} 220 1480 0 1 {name=l128 lab=TRIP}
C {lab_pin.sym} 180 1450 0 0 {name=l129 lab=ARM}
C {lab_pin.sym} 220 1450 0 1 {name=l130 lab=TOP}
T {hysteresis: snaps TRIP high once ARM falls} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1450 0 0 {name=MIP l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1420 0 1 {name=l131 lab=TOP}
C {lab_pin.sym} 520 1480 0 1 {name=l132 lab=ARM}
C {lab_pin.sym} 480 1450 0 0 {name=l133 lab=TRIP}
C {lab_pin.sym} 520 1450 0 1 {name=l134 lab=TOP}
T {long inverter: little crowbar current near the trip} 460 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=MIN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l135 lab=ARM}
C {lab_pin.sym} 820 1480 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 780 1450 0 0 {name=l137 lab=TRIP}
C {lab_pin.sym} 820 1450 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1450 0 0 {name=MCS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1420 0 1 {name=l139 lab=VL}
C {lab_pin.sym} 1120 1480 0 1 {name=l140 lab=TOP}
C {lab_pin.sym} 1080 1450 0 0 {name=l141 lab=RELEASE}
C {lab_pin.sym} 1120 1450 0 1 {name=l142 lab=VL}
T {switch: off once HOLD has fallen} 1060 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=MCT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l143 lab=TOP}
C {lab_pin.sym} 1420 1480 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1380 1450 0 0 {name=l145 lab=RELEASE}
C {lab_pin.sym} 1420 1450 0 1 {name=l146 lab=VSS}
T {grounds TOP once released: a floating detector stalls the operating point} 1360 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1450 0 0 {name=MCE l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1420 0 1 {name=l147 lab=TOP}
C {lab_pin.sym} 1720 1480 0 1 {name=l148 lab=FEED}
C {lab_pin.sym} 1680 1450 0 0 {name=l149 lab=ARM}
C {lab_pin.sym} 1720 1450 0 1 {name=l150 lab=TOP}
T {enable: wide, little drop at 50 uA in MS} 1660 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l151 lab=FEED}
C {lab_pin.sym} 220 1730 0 1 {name=l152 lab=DIODE}
C {lab_pin.sym} 180 1700 0 0 {name=l153 lab=DIODE}
C {lab_pin.sym} 220 1700 0 1 {name=l154 lab=FEED}
T {pMOS diode, own well} 160 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MCN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l155 lab=DIODE}
C {lab_pin.sym} 520 1730 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 480 1700 0 0 {name=l157 lab=DIODE}
C {lab_pin.sym} 520 1700 0 1 {name=l158 lab=VSS}
T {nMOS diode: MS/MCN = 10} 460 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MDL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l159 lab=DIODE}
C {lab_pin.sym} 820 1730 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 780 1700 0 0 {name=l161 lab=ARM}
C {lab_pin.sym} 820 1700 0 1 {name=l162 lab=VSS}
T {holds G low below the trip against CF} 760 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1700 0 0 {name=MCG l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 1 {name=l163 lab=G}
C {lab_pin.sym} 1120 1730 0 1 {name=l164 lab=DIODE}
C {lab_pin.sym} 1080 1700 0 0 {name=l165 lab=CLAMP}
C {lab_pin.sym} 1120 1700 0 1 {name=l166 lab=VSS}
T {pass switch: when open, G keeps its level and sees no diode} 1060 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MHD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l167 lab=HOLD}
C {lab_pin.sym} 1420 1730 0 1 {name=l168 lab=SINK}
C {lab_pin.sym} 1380 1700 0 0 {name=l169 lab=IB}
C {lab_pin.sym} 1420 1700 0 1 {name=l170 lab=VSS}
T {IB/2 drains CH} 1360 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MHV l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l171 lab=SINK}
C {lab_pin.sym} 1720 1730 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 1680 1700 0 0 {name=l173 lab=RST_N}
C {lab_pin.sym} 1720 1700 0 1 {name=l174 lab=VSS}
T {the drain waits for RST_N, which waits for VREF} 1660 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1950 0 0 {name=MHK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l175 lab=HOLD}
C {lab_pin.sym} 220 1980 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 180 1950 0 0 {name=l177 lab=HKOFF}
C {lab_pin.sym} 220 1950 0 1 {name=l178 lab=VSS}
T {HKOFF drops HOLD at once} 160 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1950 0 0 {name=MRP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1920 0 1 {name=l179 lab=VL}
C {lab_pin.sym} 520 1980 0 1 {name=l180 lab=RELEASE}
C {lab_pin.sym} 480 1950 0 0 {name=l181 lab=HOLD}
C {lab_pin.sym} 520 1950 0 1 {name=l182 lab=VL}
T {inverter, weak pMOS: trips near 0.35 V} 460 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=MRN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l183 lab=RELEASE}
C {lab_pin.sym} 820 1980 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 780 1950 0 0 {name=l185 lab=HOLD}
C {lab_pin.sym} 820 1950 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1950 0 0 {name=MBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1920 0 1 {name=l187 lab=VL}
C {lab_pin.sym} 1120 1980 0 1 {name=l188 lab=CLAMP}
C {lab_pin.sym} 1080 1950 0 0 {name=l189 lab=RELEASE}
C {lab_pin.sym} 1120 1950 0 1 {name=l190 lab=VL}
T {inverter: both switches open together} 1060 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=MBN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l191 lab=CLAMP}
C {lab_pin.sym} 1420 1980 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1380 1950 0 0 {name=l193 lab=RELEASE}
C {lab_pin.sym} 1420 1950 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=CF model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l195 lab=VL}
C {lab_pin.sym} 200 2230 0 0 {name=l196 lab=G}
T {CF: proportional path} 240 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CH model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l197 lab=VL}
C {lab_pin.sym} 800 2230 0 0 {name=l198 lab=HOLD}
T {CH: 0.1 pF, holds the clamp on through power-up} 840 2200 0 0 0.2 0.2 {}
T {typed out by scripts/schematics/limiter.py; edit the script, not this file} -400 -500 0 0 0.2 0.2 {}
