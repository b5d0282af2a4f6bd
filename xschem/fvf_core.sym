v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -60 120 -60 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 -40 120 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=FB dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=GATE dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ZDRV dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=CB dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VCN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=in}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {VIN} -95 -67 0 0 0.2 0.2 {}
T {FB} -95 -47 0 0 0.2 0.2 {}
T {VBN} -95 13 0 0 0.2 0.2 {}
T {VCN} -95 33 0 0 0.2 0.2 {}
T {VBP} -95 53 0 0 0.2 0.2 {}
T {GATE} 95 -67 0 1 0.2 0.2 {}
T {CB} 95 -47 0 1 0.2 0.2 {}
T {Y} 95 -7 0 1 0.2 0.2 {}
T {ZDRV} 95 13 0 1 0.2 0.2 {}
T {@symname} -45 -25 0 0 0.25 0.25 {}
T {class-AB FVF core} -50 0 0 0 0.18 0.18 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
