v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -105 80 -105 {}
L 4 -80 105 80 105 {}
L 4 -80 -105 -80 105 {}
L 4 80 -105 80 105 {}
L 4 -100 -75 -80 -75 {}
T {VDD} -75 -81 0 0 0.2 0.2 {}
B 5 -102.5 -77.5 -97.5 -72.5 {name=VDD dir=inout}
L 4 -100 -45 -80 -45 {}
T {VSS} -75 -51 0 0 0.2 0.2 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=VSS dir=inout}
L 4 -100 -15 -80 -15 {}
T {GP} -75 -21 0 0 0.2 0.2 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=GP dir=in}
L 4 -100 15 -80 15 {}
T {GN} -75 9 0 0 0.2 0.2 {}
B 5 -102.5 12.5 -97.5 17.5 {name=GN dir=in}
L 4 -100 45 -80 45 {}
T {VGQ} -75 39 0 0 0.2 0.2 {}
B 5 -102.5 42.5 -97.5 47.5 {name=VGQ dir=in}
L 4 -100 75 -80 75 {}
T {IREF} -75 69 0 0 0.2 0.2 {}
B 5 -102.5 72.5 -97.5 77.5 {name=IREF dir=in}
L 4 80 -75 100 -75 {}
T {VREF} 75 -81 0 1 0.2 0.2 {}
B 5 97.5 -77.5 102.5 -72.5 {name=VREF dir=out}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 75 -117 0 0 0.2 0.2 {}
