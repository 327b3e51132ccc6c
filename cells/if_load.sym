v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -20 30 -20 50 {}
T {VDD} -24 25 3 0 0.15 0.15 {}
B 5 -22.5 47.5 -17.5 52.5 {name=VDD dir=inout}
L 4 60 -10 80 -10 {}
T {IFP} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=IFP dir=inout}
L 4 60 10 80 10 {}
T {IFN} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=IFN dir=inout}
T {@symname} -60 -60 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
