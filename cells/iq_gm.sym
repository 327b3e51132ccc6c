v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {RFP} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RFP dir=in}
L 4 -80 -15 -60 -15 {}
T {RFN} -55 -21 0 0 0.15 0.15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=RFN dir=in}
L 4 -80 10 -60 10 {}
T {VBRF} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBRF dir=in}
L 4 -80 35 -60 35 {}
T {VBLD} -55 29 0 0 0.15 0.15 {}
B 5 -82.5 32.5 -77.5 37.5 {name=VBLD dir=in}
L 4 60 -40 80 -40 {}
T {DIP} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=DIP dir=inout}
L 4 60 -15 80 -15 {}
T {DIN} 55 -21 0 1 0.15 0.15 {}
B 5 77.5 -17.5 82.5 -12.5 {name=DIN dir=inout}
L 4 60 10 80 10 {}
T {DQP} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=DQP dir=inout}
L 4 60 35 80 35 {}
T {DQN} 55 29 0 1 0.15 0.15 {}
B 5 77.5 32.5 82.5 37.5 {name=DQN dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 4 -65 1 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 60 0 80 {}
T {VSS} -4 55 3 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} 10 -75 0 0 0.2 0.2 {}
