v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -40 50 -40 70 {}
T {DP} -44 45 3 0 0.15 0.15 {}
B 5 -42.5 67.5 -37.5 72.5 {name=DP dir=inout}
L 4 0 50 0 70 {}
T {DN} -4 45 3 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=DN dir=inout}
L 4 -100 -30 -80 -30 {}
T {LOP} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=LOP dir=in}
L 4 -100 -10 -80 -10 {}
T {LON} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LON dir=in}
L 4 -100 10 -80 10 {}
T {VGQ} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VGQ dir=in}
L 4 -100 30 -80 30 {}
T {VREF} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VREF dir=in}
L 4 80 -30 100 -30 {}
T {IFP} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=IFP dir=inout}
L 4 80 -10 100 -10 {}
T {IFN} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IFN dir=inout}
L 4 40 50 40 70 {}
T {VSS} 36 45 3 0 0.15 0.15 {}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
