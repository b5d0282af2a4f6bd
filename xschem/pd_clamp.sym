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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ENB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=GATE dir=inout}
T {VDD} -55 -47 0 0 0.2 0.2 {}
T {VSS} -55 -27 0 0 0.2 0.2 {}
T {ENB} -55 -7 0 0 0.2 0.2 {}
T {GATE} 55 -7 0 1 0.2 0.2 {}
T {@symname} -40 30 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
