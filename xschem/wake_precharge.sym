v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 100 40 80 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ENB dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=GATE dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CB dir=inout}
T {VDD} -75 -67 0 0 0.2 0.2 {}
T {VSS} -75 -27 0 0 0.2 0.2 {}
T {EN} -75 13 0 0 0.2 0.2 {}
T {ENB} -75 53 0 0 0.2 0.2 {}
T {GATE} 75 -47 0 1 0.2 0.2 {}
T {Y} 75 -7 0 1 0.2 0.2 {}
T {CB} 75 33 0 1 0.2 0.2 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
