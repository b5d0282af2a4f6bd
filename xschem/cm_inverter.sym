v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=Y dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ZDRV dir=out}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {VBN} -75 13 0 0 0.2 0.2 {}
T {VBP} -75 -7 0 0 0.2 0.2 {}
T {ENB} -75 33 0 0 0.2 0.2 {}
T {Y} -75 -47 0 0 0.2 0.2 {}
T {ZDRV} 75 -47 0 1 0.2 0.2 {}
T {@symname} -45 -20 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
