v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
T {VDD} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {LOP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOP dir=in}
L 4 -100 10 -80 10 {}
T {LON} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=LON dir=in}
L 4 80 -60 100 -60 {}
T {GIP} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=GIP dir=out}
L 4 80 -30 100 -30 {}
T {GIN} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=GIN dir=out}
L 4 80 20 100 20 {}
T {GQP} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=GQP dir=out}
L 4 80 50 100 50 {}
T {GQN} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=GQN dir=out}
L 4 -100 60 -80 60 {}
T {VIQ} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VIQ dir=in}
L 4 -100 90 -80 90 {}
T {IREF} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=IREF dir=in}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 75 -132 0 0 0.2 0.2 {}
