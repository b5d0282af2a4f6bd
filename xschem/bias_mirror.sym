v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -160 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 100 -120 80 -120 {}
L 4 100 -80 80 -80 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 100 40 80 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=ENQ dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=ENB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VBN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VBP dir=out}
T {VDD} -75 -87 0 0 0.2 0.2 {}
T {VSS} -75 -47 0 0 0.2 0.2 {}
T {IBIAS} -75 -7 0 0 0.2 0.2 {}
T {EN} -75 33 0 0 0.2 0.2 {}
T {ENQ} 75 -127 0 1 0.2 0.2 {}
T {ENB} 75 -87 0 1 0.2 0.2 {}
T {VBN} 75 -47 0 1 0.2 0.2 {}
T {VCN} 75 -7 0 1 0.2 0.2 {}
T {VBP} 75 33 0 1 0.2 0.2 {}
T {@symname} -45 95 0 0 0.25 0.25 {}
T {@name} -80 -180 0 0 0.2 0.2 {}
