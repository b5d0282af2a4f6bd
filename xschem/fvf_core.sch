v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvf_core: folded class-AB flipped voltage follower core} -1000 -900 0 0 0.4 0.4 {}
T {follower and error replica} -1000 -780 0 0 0.3 0.3 {}
T {class-AB X sink} -400 -780 0 0 0.3 0.3 {}
T {fold node X} 400 -780 0 0 0.3 0.3 {}
T {output devices} 1200 -780 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1000 -660 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1000 -620 0 0 {name=p3 lab=VIN}
C {ipin.sym} -1000 -580 0 0 {name=p4 lab=FB}
C {ipin.sym} -1000 -540 0 0 {name=p5 lab=VBN}
C {ipin.sym} -1000 -500 0 0 {name=p6 lab=VCN}
C {ipin.sym} -1000 -460 0 0 {name=p7 lab=VBP}
C {opin.sym} -700 -700 0 0 {name=p8 lab=GATE}
C {opin.sym} -700 -660 0 0 {name=p9 lab=Y}
C {iopin.sym} -700 -620 0 0 {name=p10 lab=ZDRV}
C {iopin.sym} -700 -580 0 0 {name=p11 lab=CB}

C {sg13g2_pr/sg13_hv_pmos.sym} -900 -300 0 0 {name=MP2
l=1u
w=6u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -330 0 1 {name=l1 lab=FB}
C {lab_pin.sym} -920 -300 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -880 -270 0 1 {name=l3 lab=X}
C {lab_pin.sym} -880 -300 0 1 {name=l4 lab=FB}
T {MP2  follower, well on FB
6u/1u at 12.5 uA: VSG ~1.0 V
gm2/Cc sets the crossover} -990 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -650 -300 0 0 {name=MP2S
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -630 -330 0 1 {name=l5 lab=FB}
C {lab_pin.sym} -670 -300 0 0 {name=l6 lab=VIN}
C {lab_pin.sym} -630 -270 0 1 {name=l7 lab=D2}
C {lab_pin.sym} -630 -300 0 1 {name=l8 lab=FB}
T {MP2S  MP2 / 6
senses the loop's
error as MP2 does} -740 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -650 -80 0 0 {name=MND
l=1u
w=1u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -630 -110 0 1 {name=l9 lab=D2}
C {lab_pin.sym} -670 -80 0 0 {name=l10 lab=D2}
C {lab_pin.sym} -630 -50 0 1 {name=l11 lab=DF}
C {lab_pin.sym} -630 -80 0 1 {name=l12 lab=VSS}
T {MND  replica's diode} -740 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -650 120 0 0 {name=MNDF
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -630 90 0 1 {name=l13 lab=DF}
C {lab_pin.sym} -670 120 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} -630 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -630 120 0 1 {name=l16 lab=VSS}
T {MNDF  power-down foot
VCN at VSS opens it: the
parked gate would feed MND} -740 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MPW
l=2u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} -280 -270 0 1 {name=l19 lab=W}
C {lab_pin.sym} -280 -300 0 1 {name=l20 lab=VDD}
T {MPW  threshold, 3 uA
0.6 VBP unit, against
MNM's 2.5 x I2 / 6} -390 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 -80 0 0 {name=MNM
l=1u
w=2.5u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -110 0 1 {name=l21 lab=W}
C {lab_pin.sym} -420 -80 0 0 {name=l22 lab=D2}
C {lab_pin.sym} -380 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -380 -80 0 1 {name=l24 lab=VSS}
T {MNM  2.5 x MND
holds W low while MP2
keeps 0.6 of its rest current} -490 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -150 -80 0 0 {name=MNW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -130 -110 0 1 {name=l25 lab=W}
C {lab_pin.sym} -170 -80 0 0 {name=l26 lab=W}
C {lab_pin.sym} -130 -50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -130 -80 0 1 {name=l28 lab=VSS}
T {MNW  boost diode
small: W charges in ~5 ns} -240 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=MNB
l=0.5u
w=4.5u
ng=9
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -110 0 1 {name=l29 lab=X}
C {lab_pin.sym} 80 -80 0 0 {name=l30 lab=W}
C {lab_pin.sym} 120 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 -80 0 1 {name=l32 lab=VSS}
T {MNB  class-AB X sink
9 x MNW: up to ~30 uA
off at rest} 10 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MNX
l=2u
w=22u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -110 0 1 {name=l33 lab=X}
C {lab_pin.sym} 380 -80 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 420 -50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l36 lab=VSS}
T {MNX  X sink, I2 + IF
5.5 VBN units, 28 uA
L=2u for ro} 310 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 650 -80 0 0 {name=MXC
l=0.5u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 -110 0 1 {name=l37 lab=X}
C {lab_pin.sym} 630 -80 0 0 {name=l38 lab=X}
C {lab_pin.sym} 670 -50 0 1 {name=l39 lab=XS}
C {lab_pin.sym} 670 -80 0 1 {name=l40 lab=VSS}
T {MXC  X clamp
keeps X below ~0.9 V on
a falling edge: less undershoot} 560 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 650 120 0 0 {name=MXS
l=0.5u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 90 0 1 {name=l41 lab=XS}
C {lab_pin.sym} 630 120 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 670 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 670 120 0 1 {name=l44 lab=VSS}
T {MXS  clamp foot
open in power-down} 560 180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=CC
model=cap_cmim
w=23.3u
l=23.3u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -430 0 1 {name=l45 lab=CB}
C {lab_pin.sym} 400 -370 0 1 {name=l46 lab=X}
T {CC  Ahuja, gate side into X
0.9 pF: gm2/Cc ~9 MHz at slow_hot,
fold pole gm_F/Cc ~4 x above} 310 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MNF
l=0.5u
w=18u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l47 lab=ZDRV}
C {lab_pin.sym} 880 -300 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 920 -270 0 1 {name=l49 lab=X}
C {lab_pin.sym} 920 -300 0 1 {name=l50 lab=VSS}
T {MNF  fold, X -> ZDRV
wide: ~290 uS at 15 uA
puts the fold pole above
the crossover} 810 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MPF
l=2u
w=30u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 1220 -570 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 1220 -600 0 1 {name=l54 lab=VDD}
T {MPF  IF into Y, 15 uA
3 VBP units, uncascoded
for headroom at fast (R4)} 1110 -540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP1
l=0.5u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l56 lab=Y}
C {lab_pin.sym} 1220 -270 0 1 {name=l57 lab=GATE}
C {lab_pin.sym} 1220 -300 0 1 {name=l58 lab=VDD}
T {MP1  sourcing device
0.6 mA at 0.6 V VSD (R10)} 1110 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MN1
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -110 0 1 {name=l59 lab=GATE}
C {lab_pin.sym} 1180 -80 0 0 {name=l60 lab=ZDRV}
C {lab_pin.sym} 1220 -50 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l62 lab=VSS}
T {MN1  sinking device
W/L 8, small gate on ZDRV} 1110 -20 0 0 0.2 0.2 {}

