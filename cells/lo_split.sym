v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 75 -112 0 0 0.2 0.2 {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 50 -80 50 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOIN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=LOP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LON dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=VBAL dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IBS dir=inout}
T {VDD} -75 -86 0 0 0.2 0.2 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
T {LOIN} -75 -26 0 0 0.2 0.2 {}
T {LOP} 75 -26 0 1 0.2 0.2 {}
T {LON} 75 14 0 1 0.2 0.2 {}
T {VBAL} -75 44 0 0 0.2 0.2 {}
T {IBS} -75 74 0 0 0.2 0.2 {}
