v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RF}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VL}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
T {Dickson chain of DTMOS pMOS diodes} 0 -260 0 0 0.2 0.2 {}
T {diode: gate, drain and n-well on the cathode, source is the anode} 0 -230 0 0 0.2 0.2 {}
T {w=24u: I_S against input capacitance; 48u gave 215 fF at RF and a lower match voltage} 0 -200 0 0 0.2 0.2 {}
T {l=0.13u: minimum, for the highest I_S} 0 -170 0 0 0.2 0.2 {}
T {coupling and storage 1 pF: 10x the 60 fF node parasitics, I_L/(fC) under 3 mV} 0 -140 0 0 0.2 0.2 {}
T {C_L 20 pF: ripple and the dominant pole of the limiter loop, four 5 pF plates} 0 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l8 lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=n2}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=n3}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=n3}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=n4}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=n4}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=n4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l20 lab=n4}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=n5}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=n5}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=n5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 lab=n5}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=n6}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=n6}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=n6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 lab=n6}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=n7}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=n7}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=n7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M8 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l32 lab=n7}
C {lab_pin.sym} 1420 30 0 1 {name=l33 lab=VL}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=VL}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=VL}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l36 lab=RF}
C {lab_pin.sym} 100 330 0 0 {name=l37 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CS2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 300 330 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CC3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l40 lab=RF}
C {lab_pin.sym} 500 330 0 0 {name=l41 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CS4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l42 lab=n4}
C {lab_pin.sym} 700 330 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CC5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l44 lab=RF}
C {lab_pin.sym} 900 330 0 0 {name=l45 lab=n5}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CS6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l46 lab=n6}
C {lab_pin.sym} 1100 330 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CC7 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l48 lab=RF}
C {lab_pin.sym} 1300 330 0 0 {name=l49 lab=n7}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CL1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l50 lab=VL}
C {lab_pin.sym} 1500 330 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1620 300 0 0 {name=CL2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l52 lab=VL}
C {lab_pin.sym} 1620 330 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1740 300 0 0 {name=CL3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 270 0 0 {name=l54 lab=VL}
C {lab_pin.sym} 1740 330 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 300 0 0 {name=CL4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 270 0 0 {name=l56 lab=VL}
C {lab_pin.sym} 1860 330 0 0 {name=l57 lab=VSS}
T {typed out by scripts/schematics/chain.py; edit the script, not this file} -400 -500 0 0 0.2 0.2 {}
