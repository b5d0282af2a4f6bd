v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake_precharge: holds the compensation capacitor Cc across power-down (architecture section 4, finding R3).
Enabled (EN high, ENB low): MSN and MSP tie CB, the gate side of Cc, to GATE; MCU and MYU are off.
Power-down (EN low, ENB high): the switch opens; MCU parks CB at VDD, where pd_clamp parks GATE,
so the switch closes at wake with no step; MYU parks Y at VDD (MP1 off), so at wake the sink side
(ZDRV) rises first. Every gate sits at a rail in either state: no static current, leakage only.} -240 -620 0 0 0.3 0.3 {}
T {MCU: power-down pull-up, CB to VDD.
1u/0.5u: parks CB where the clamp parks
GATE, so the switch closes at wake with
no step.} 260 -300 0 0 0.2 0.2 {}
T {MYU: power-down pull-up, Y to VDD.
1u/0.5u: holds MP1 off; at wake the sink
side (ZDRV) rises first.} 780 -300 0 0 0.2 0.2 {}
T {MSN, MSP: transmission gate, CB to GATE while enabled.
MSN 2u/0.5u, MSP 4u/0.5u: ~2 kOhm over GATE 1.2 to 2.4 V
(MSP carries the top of the range, MSN the bottom).} 120 140 0 0 0.2 0.2 {}
N -240 -360 180 -360 {lab=VDD}
N 180 -360 700 -360 {lab=VDD}
N 180 -360 180 -250 {lab=VDD}
N 700 -360 700 -250 {lab=VDD}
N -240 -220 40 -220 {lab=EN}
N 40 -220 140 -220 {lab=EN}
N 40 -220 40 0 {lab=EN}
N 40 0 140 0 {lab=EN}
N 180 -190 180 -100 {lab=CB}
N 180 -100 180 -30 {lab=CB}
N 180 -100 460 -100 {lab=CB}
N 460 -100 460 -30 {lab=CB}
N 460 -100 960 -100 {lab=CB}
N 700 -190 700 -160 {lab=Y}
N 700 -160 960 -160 {lab=Y}
N 180 -220 300 -220 {lab=VDD}
N 700 -220 820 -220 {lab=VDD}
N 180 0 300 0 {lab=VSS}
N 460 0 580 0 {lab=VDD}
N 180 30 180 100 {lab=GATE}
N 460 30 460 100 {lab=GATE}
N 180 100 460 100 {lab=GATE}
N 460 100 960 100 {lab=GATE}
C {iopin.sym} -240 -360 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -220 0 0 {name=p3 lab=EN}
C {ipin.sym} -240 60 0 0 {name=p4 lab=ENB}
C {iopin.sym} 960 100 0 0 {name=p5 lab=GATE}
C {opin.sym} 960 -160 0 0 {name=p6 lab=Y}
C {iopin.sym} 960 -100 0 0 {name=p7 lab=CB}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -220 0 0 {name=MCU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -220 0 0 {name=MYU
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MSN
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 2 1 {name=MSP
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -220 2 0 {name=p8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -220 2 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -220 0 0 {name=p10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 300 0 2 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 2 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=p13 sig_type=std_logic lab=ENB}
