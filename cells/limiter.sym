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
L 4 -80 80 80 80 {}
L 4 -80 -10 -80 80 {}
L 4 80 -10 80 80 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VL dir=inout}
L 4 -100 10 -80 10 {}
T {VL} -75 4 0 0 0.12 0.12 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.12 0.12 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VREF dir=inout}
L 4 -100 50 -80 50 {}
T {VREF} -75 44 0 0 0.12 0.12 {}
B 5 97.5 7.5 102.5 12.5 {name=IB dir=inout}
L 4 80 10 100 10 {}
T {IB} 75 4 0 1 0.12 0.12 {}
B 5 97.5 27.5 102.5 32.5 {name=HKOFF dir=inout}
L 4 80 30 100 30 {}
T {HKOFF} 75 24 0 1 0.12 0.12 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
