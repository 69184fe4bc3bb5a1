v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 220 80 220 {}
L 4 -80 -10 -80 220 {}
L 4 80 -10 80 220 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDT dir=inout}
L 4 -100 10 -80 10 {}
T {VDDT} -75 4 0 0 0.12 0.12 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VL dir=inout}
L 4 -100 30 -80 30 {}
T {VL} -75 24 0 0 0.12 0.12 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.12 0.12 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SCAN_CLK dir=inout}
L 4 -100 70 -80 70 {}
T {SCAN_CLK} -75 64 0 0 0.12 0.12 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SCAN_IN dir=inout}
L 4 -100 90 -80 90 {}
T {SCAN_IN} -75 84 0 0 0.12 0.12 {}
B 5 -102.5 107.5 -97.5 112.5 {name=SCAN_LOAD dir=inout}
L 4 -100 110 -80 110 {}
T {SCAN_LOAD} -75 104 0 0 0.12 0.12 {}
B 5 -102.5 127.5 -97.5 132.5 {name=SCAN_RST_N dir=inout}
L 4 -100 130 -80 130 {}
T {SCAN_RST_N} -75 124 0 0 0.12 0.12 {}
B 5 -102.5 147.5 -97.5 152.5 {name=CODE0 dir=inout}
L 4 -100 150 -80 150 {}
T {CODE0} -75 144 0 0 0.12 0.12 {}
B 5 -102.5 167.5 -97.5 172.5 {name=CODE1 dir=inout}
L 4 -100 170 -80 170 {}
T {CODE1} -75 164 0 0 0.12 0.12 {}
B 5 -102.5 187.5 -97.5 192.5 {name=CODE2 dir=inout}
L 4 -100 190 -80 190 {}
T {CODE2} -75 184 0 0 0.12 0.12 {}
B 5 97.5 7.5 102.5 12.5 {name=CODE3 dir=inout}
L 4 80 10 100 10 {}
T {CODE3} 75 4 0 1 0.12 0.12 {}
B 5 97.5 27.5 102.5 32.5 {name=CODE4 dir=inout}
L 4 80 30 100 30 {}
T {CODE4} 75 24 0 1 0.12 0.12 {}
B 5 97.5 47.5 102.5 52.5 {name=MUX_SEL dir=inout}
L 4 80 50 100 50 {}
T {MUX_SEL} 75 44 0 1 0.12 0.12 {}
B 5 97.5 67.5 102.5 72.5 {name=MUX_EN dir=inout}
L 4 80 70 100 70 {}
T {MUX_EN} 75 64 0 1 0.12 0.12 {}
B 5 97.5 87.5 102.5 92.5 {name=HK_BIT dir=inout}
L 4 80 90 100 90 {}
T {HK_BIT} 75 84 0 1 0.12 0.12 {}
B 5 97.5 107.5 102.5 112.5 {name=HKOFF dir=inout}
L 4 80 110 100 110 {}
T {HKOFF} 75 104 0 1 0.12 0.12 {}
B 5 97.5 127.5 102.5 132.5 {name=HKOFF_N dir=inout}
L 4 80 130 100 130 {}
T {HKOFF_N} 75 124 0 1 0.12 0.12 {}
B 5 97.5 147.5 102.5 152.5 {name=VREF dir=inout}
L 4 80 150 100 150 {}
T {VREF} 75 144 0 1 0.12 0.12 {}
B 5 97.5 167.5 102.5 172.5 {name=VREFBUF dir=inout}
L 4 80 170 100 170 {}
T {VREFBUF} 75 164 0 1 0.12 0.12 {}
T {@symname} -40 225 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
