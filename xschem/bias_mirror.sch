v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror
Bias lines from IBIAS, and the enable qualified by a bias-present detection.} -1700 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -2100 -900 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -2100 -860 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -2100 -820 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} -2100 -780 0 0 {name=p_EN lab=EN}
C {opin.sym} -2100 -740 0 0 {name=p_ENQ lab=ENQ}
C {opin.sym} -2100 -700 0 0 {name=p_ENB lab=ENB}
C {opin.sym} -2100 -660 0 0 {name=p_VBN lab=VBN}
C {opin.sym} -2100 -620 0 0 {name=p_VCN lab=VCN}
C {opin.sym} -2100 -580 0 0 {name=p_VBP lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -900 0 0 {name=MPR
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1620 -900 -1660 -900 {lab=ENI}
C {lab_pin.sym} -1660 -900 0 0 {name=r1 sig_type=std_logic lab=ENI}
N -1580 -930 -1580 -960 {lab=VDD}
C {lab_pin.sym} -1580 -960 0 1 {name=r2 sig_type=std_logic lab=VDD}
N -1580 -870 -1580 -840 {lab=ENR}
C {lab_pin.sym} -1580 -840 0 1 {name=r3 sig_type=std_logic lab=ENR}
N -1580 -900 -1540 -900 {lab=VDD}
C {lab_pin.sym} -1540 -900 0 1 {name=r4 sig_type=std_logic lab=VDD}
T {ENI inverted, for the pin switch only:
MSW must close at ENI, before the bias is known.} -1490 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -500 0 0 {name=MNR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1620 -500 -1660 -500 {lab=ENI}
C {lab_pin.sym} -1660 -500 0 0 {name=r5 sig_type=std_logic lab=ENI}
N -1580 -530 -1580 -560 {lab=ENR}
C {lab_pin.sym} -1580 -560 0 1 {name=r6 sig_type=std_logic lab=ENR}
N -1580 -470 -1580 -440 {lab=VSS}
C {lab_pin.sym} -1580 -440 0 1 {name=r7 sig_type=std_logic lab=VSS}
N -1580 -500 -1540 -500 {lab=VSS}
C {lab_pin.sym} -1540 -500 0 1 {name=r8 sig_type=std_logic lab=VSS}
T {Small: one switch gate to drive.} -1490 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -100 0 0 {name=MAP1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1620 -100 -1660 -100 {lab=ENI}
C {lab_pin.sym} -1660 -100 0 0 {name=r9 sig_type=std_logic lab=ENI}
N -1580 -130 -1580 -160 {lab=VDD}
C {lab_pin.sym} -1580 -160 0 1 {name=r10 sig_type=std_logic lab=VDD}
N -1580 -70 -1580 -40 {lab=ENO}
C {lab_pin.sym} -1580 -40 0 1 {name=r11 sig_type=std_logic lab=ENO}
N -1580 -100 -1540 -100 {lab=VDD}
C {lab_pin.sym} -1540 -100 0 1 {name=r12 sig_type=std_logic lab=VDD}
T {NAND of ENI and BOK: ENI falling acts at once,
so power-down entry keeps its order (R9).} -1490 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 300 0 0 {name=MAP2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1620 300 -1660 300 {lab=BOK}
C {lab_pin.sym} -1660 300 0 0 {name=r13 sig_type=std_logic lab=BOK}
N -1580 270 -1580 240 {lab=VDD}
C {lab_pin.sym} -1580 240 0 1 {name=r14 sig_type=std_logic lab=VDD}
N -1580 330 -1580 360 {lab=ENO}
C {lab_pin.sym} -1580 360 0 1 {name=r15 sig_type=std_logic lab=ENO}
N -1580 300 -1540 300 {lab=VDD}
C {lab_pin.sym} -1540 300 0 1 {name=r16 sig_type=std_logic lab=VDD}
T {No bias current, no enable.} -1490 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 700 0 0 {name=MAN1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1620 700 -1660 700 {lab=ENI}
C {lab_pin.sym} -1660 700 0 0 {name=r17 sig_type=std_logic lab=ENI}
N -1580 670 -1580 640 {lab=ENO}
C {lab_pin.sym} -1580 640 0 1 {name=r18 sig_type=std_logic lab=ENO}
N -1580 730 -1580 760 {lab=NA}
C {lab_pin.sym} -1580 760 0 1 {name=r19 sig_type=std_logic lab=NA}
N -1580 700 -1540 700 {lab=VSS}
C {lab_pin.sym} -1540 700 0 1 {name=r20 sig_type=std_logic lab=VSS}
T {Series pull-down, 2u/0.5u:
ENO drives only MPI2, MNI2.} -1490 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 1100 0 0 {name=MAN2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1620 1100 -1660 1100 {lab=BOK}
C {lab_pin.sym} -1660 1100 0 0 {name=r21 sig_type=std_logic lab=BOK}
N -1580 1070 -1580 1040 {lab=NA}
C {lab_pin.sym} -1580 1040 0 1 {name=r22 sig_type=std_logic lab=NA}
N -1580 1130 -1580 1160 {lab=VSS}
C {lab_pin.sym} -1580 1160 0 1 {name=r23 sig_type=std_logic lab=VSS}
N -1580 1100 -1540 1100 {lab=VSS}
C {lab_pin.sym} -1540 1100 0 1 {name=r24 sig_type=std_logic lab=VSS}
T {As MAN1.} -1490 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -900 0 0 {name=MPI2
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -820 -900 -860 -900 {lab=ENO}
C {lab_pin.sym} -860 -900 0 0 {name=l11 sig_type=std_logic lab=ENO}
N -780 -930 -780 -960 {lab=VDD}
C {lab_pin.sym} -780 -960 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -780 -870 -780 -840 {lab=ENQ}
C {lab_pin.sym} -780 -840 0 1 {name=l15 sig_type=std_logic lab=ENQ}
N -780 -900 -740 -900 {lab=VDD}
C {lab_pin.sym} -740 -900 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {ENQ, the qualified enable. 8u/0.5u: drives the
up-kicks CK2, CK3 and the precharge's EN in ~1 ns.} -690 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -500 0 0 {name=MNI2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -820 -500 -860 -500 {lab=ENO}
C {lab_pin.sym} -860 -500 0 0 {name=l21 sig_type=std_logic lab=ENO}
N -780 -530 -780 -560 {lab=ENQ}
C {lab_pin.sym} -780 -560 0 1 {name=l23 sig_type=std_logic lab=ENQ}
N -780 -470 -780 -440 {lab=VSS}
C {lab_pin.sym} -780 -440 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -780 -500 -740 -500 {lab=VSS}
C {lab_pin.sym} -740 -500 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {ENQ pull-down, 4u/0.5u: falls one gate
before ENB rises, as EN did (R9).} -690 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -100 0 0 {name=MPI1
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -820 -100 -860 -100 {lab=ENQ}
C {lab_pin.sym} -860 -100 0 0 {name=l31 sig_type=std_logic lab=ENQ}
N -780 -130 -780 -160 {lab=VDD}
C {lab_pin.sym} -780 -160 0 1 {name=l33 sig_type=std_logic lab=VDD}
N -780 -70 -780 -40 {lab=ENB}
C {lab_pin.sym} -780 -40 0 1 {name=l35 sig_type=std_logic lab=ENB}
N -780 -100 -740 -100 {lab=VDD}
C {lab_pin.sym} -740 -100 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {ENB pull-up, 8u/0.5u: rises in ~1 ns
through CK1 and the other cells' gates.} -690 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 300 0 0 {name=MNI1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -820 300 -860 300 {lab=ENQ}
C {lab_pin.sym} -860 300 0 0 {name=l41 sig_type=std_logic lab=ENQ}
N -780 270 -780 240 {lab=ENB}
C {lab_pin.sym} -780 240 0 1 {name=l43 sig_type=std_logic lab=ENB}
N -780 330 -780 360 {lab=VSS}
C {lab_pin.sym} -780 360 0 1 {name=l45 sig_type=std_logic lab=VSS}
N -780 300 -740 300 {lab=VSS}
C {lab_pin.sym} -740 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {ENB pull-down, 4u/0.5u.} -690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MP0
l=2u
w=9.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -900 -60 -900 {lab=VBPI}
C {lab_pin.sym} -60 -900 0 0 {name=l51 sig_type=std_logic lab=VBPI}
N 20 -930 20 -960 {lab=VDD}
C {lab_pin.sym} 20 -960 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 20 -870 20 -840 {lab=VBPI}
C {lab_pin.sym} 20 -840 0 1 {name=l55 sig_type=std_logic lab=VBPI}
N 20 -900 60 -900 {lab=VDD}
C {lab_pin.sym} 60 -900 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {IBIAS diode. 9.5u/2u, with MPX the unit 10u/2u
at 5 uA (contract) once MLS closes; alone on
VBPI while EN waits for the bias current.} 110 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MSW
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -500 -60 -500 {lab=ENR}
C {lab_pin.sym} -60 -500 0 0 {name=l61 sig_type=std_logic lab=ENR}
N 20 -530 20 -560 {lab=VBPI}
C {lab_pin.sym} 20 -560 0 1 {name=l63 sig_type=std_logic lab=VBPI}
N 20 -470 20 -440 {lab=IBIAS}
C {lab_pin.sym} 20 -440 0 1 {name=l65 sig_type=std_logic lab=IBIAS}
N 20 -500 60 -500 {lab=VDD}
C {lab_pin.sym} 60 -500 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {IBIAS pin switch (R8): opens in power-down,
closes at EN; few mV at 5 uA. Short L: low
Cgd on VBPI.} 110 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPU1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -100 -60 -100 {lab=ENI}
C {lab_pin.sym} -60 -100 0 0 {name=l71 sig_type=std_logic lab=ENI}
N 20 -130 20 -160 {lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 20 -70 20 -40 {lab=VBP}
C {lab_pin.sym} 20 -40 0 1 {name=l75 sig_type=std_logic lab=VBP}
N 20 -100 60 -100 {lab=VDD}
C {lab_pin.sym} 60 -100 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {Parks VBP at VDD in power-down. Gate on ENI,
not ENQ: a park that fed MLS would starve the
detection and give a second operating point.} 110 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPN
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 300 -60 300 {lab=VBP}
C {lab_pin.sym} -60 300 0 0 {name=l81 sig_type=std_logic lab=VBP}
N 20 270 20 240 {lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 20 330 20 360 {lab=VBN}
C {lab_pin.sym} 20 360 0 1 {name=l85 sig_type=std_logic lab=VBN}
N 20 300 60 300 {lab=VDD}
C {lab_pin.sym} 60 300 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {Copy of the unit (5 uA) into MN0. 10u/2u:
5 uA keeps VBN's time constant ~40 ns on 1 pF (R11).} 110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 700 -60 700 {lab=VBN}
C {lab_pin.sym} -60 700 0 0 {name=l91 sig_type=std_logic lab=VBN}
N 20 670 20 640 {lab=VBN}
C {lab_pin.sym} 20 640 0 1 {name=l93 sig_type=std_logic lab=VBN}
N 20 730 20 760 {lab=VSS}
C {lab_pin.sym} 20 760 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 20 700 60 700 {lab=VSS}
C {lab_pin.sym} 60 700 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {VBN diode. 4u/2u = the unit NMOS
at 5 uA (contract).} 110 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -900 0 0 {name=MPC
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 780 -900 740 -900 {lab=VBP}
C {lab_pin.sym} 740 -900 0 0 {name=l101 sig_type=std_logic lab=VBP}
N 820 -930 820 -960 {lab=VDD}
C {lab_pin.sym} 820 -960 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 820 -870 820 -840 {lab=VCN}
C {lab_pin.sym} 820 -840 0 1 {name=l105 sig_type=std_logic lab=VCN}
N 820 -900 860 -900 {lab=VDD}
C {lab_pin.sym} 860 -900 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {Uncascoded feed of the VCN stack, 1.5 uA
(0.3 unit): starts from VBP alone (R6).} 910 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -500 0 0 {name=MNC
l=1u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 -500 740 -500 {lab=VCN}
C {lab_pin.sym} 740 -500 0 0 {name=l111 sig_type=std_logic lab=VCN}
N 820 -530 820 -560 {lab=VCN}
C {lab_pin.sym} 820 -560 0 1 {name=l113 sig_type=std_logic lab=VCN}
N 820 -470 820 -440 {lab=RN}
C {lab_pin.sym} 820 -440 0 1 {name=l115 sig_type=std_logic lab=RN}
N 820 -500 860 -500 {lab=VSS}
C {lab_pin.sym} 860 -500 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {Diode replica of the cascode 4u/1u at 5 uA:
1.2u/1u at 1.5 uA, same density; RN stands
for the node under a real cascode.} 910 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MNT
l=5.5u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 -100 740 -100 {lab=VCN}
C {lab_pin.sym} 740 -100 0 0 {name=l121 sig_type=std_logic lab=VCN}
N 820 -130 820 -160 {lab=RN}
C {lab_pin.sym} 820 -160 0 1 {name=l123 sig_type=std_logic lab=RN}
N 820 -70 820 -40 {lab=VSS}
C {lab_pin.sym} 820 -40 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 820 -100 860 -100 {lab=VSS}
C {lab_pin.sym} 860 -100 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {Triode foot of the VCN replica. 0.9u/5.5u:
VCN ~80 mV below the first cut's, so the
fold device keeps its margin at fast (R4).} 910 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MND1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 300 740 300 {lab=ENB}
C {lab_pin.sym} 740 300 0 0 {name=l131 sig_type=std_logic lab=ENB}
N 820 270 820 240 {lab=VBN}
C {lab_pin.sym} 820 240 0 1 {name=l133 sig_type=std_logic lab=VBN}
N 820 330 820 360 {lab=VSS}
C {lab_pin.sym} 820 360 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 820 300 860 300 {lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {Parks VBN at VSS until ENQ.} 910 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MND2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 700 740 700 {lab=ENB}
C {lab_pin.sym} 740 700 0 0 {name=l141 sig_type=std_logic lab=ENB}
N 820 670 820 640 {lab=VCN}
C {lab_pin.sym} 820 640 0 1 {name=l143 sig_type=std_logic lab=VCN}
N 820 730 820 760 {lab=VSS}
C {lab_pin.sym} 820 760 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 820 700 860 700 {lab=VSS}
C {lab_pin.sym} 860 700 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {Parks VCN at VSS until ENQ.} 910 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -900 0 0 {name=MPU0
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 -900 1540 -900 {lab=ENI}
C {lab_pin.sym} 1540 -900 0 0 {name=d1 sig_type=std_logic lab=ENI}
N 1620 -930 1620 -960 {lab=VDD}
C {lab_pin.sym} 1620 -960 0 1 {name=d2 sig_type=std_logic lab=VDD}
N 1620 -870 1620 -840 {lab=VBPI}
C {lab_pin.sym} 1620 -840 0 1 {name=d3 sig_type=std_logic lab=VBPI}
N 1620 -900 1660 -900 {lab=VDD}
C {lab_pin.sym} 1660 -900 0 1 {name=d4 sig_type=std_logic lab=VDD}
T {Parks VBPI at VDD in power-down.} 1710 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MLS
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 -500 1540 -500 {lab=ENBD}
C {lab_pin.sym} 1540 -500 0 0 {name=d5 sig_type=std_logic lab=ENBD}
N 1620 -530 1620 -560 {lab=VBPI}
C {lab_pin.sym} 1620 -560 0 1 {name=d6 sig_type=std_logic lab=VBPI}
N 1620 -470 1620 -440 {lab=VBP}
C {lab_pin.sym} 1620 -440 0 1 {name=d7 sig_type=std_logic lab=VBP}
N 1620 -500 1660 -500 {lab=VDD}
C {lab_pin.sym} 1660 -500 0 1 {name=d8 sig_type=std_logic lab=VDD}
T {Line switch, closes two gates after ENB, once
CK1 has kicked the line down. Until then the
1 pF line and its kicks stay off VBPI: a kicked
line fakes ~1 uA for ~0.3 us with no IBIAS.
8u/0.5u: MP0 still pulls back the kick's overshoot,
and MPX's 0.25 uA drops < 1 mV across it.} 1710 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MPX
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 -100 1540 -100 {lab=VBP}
C {lab_pin.sym} 1540 -100 0 0 {name=d9 sig_type=std_logic lab=VBP}
N 1620 -130 1620 -160 {lab=VDD}
C {lab_pin.sym} 1620 -160 0 1 {name=d10 sig_type=std_logic lab=VDD}
N 1620 -70 1620 -40 {lab=VBP}
C {lab_pin.sym} 1620 -40 0 1 {name=d11 sig_type=std_logic lab=VBP}
N 1620 -100 1660 -100 {lab=VDD}
C {lab_pin.sym} 1660 -100 0 1 {name=d12 sig_type=std_logic lab=VDD}
T {1/20 of the unit diode, on the line side:
with MLS open (no bias) the line relaxes
to VDD instead of floating. L = 4u: its share,
through MLS, is small.} 1710 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPD
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 300 1540 300 {lab=VBPI}
C {lab_pin.sym} 1540 300 0 0 {name=d13 sig_type=std_logic lab=VBPI}
N 1620 270 1620 240 {lab=VDD}
C {lab_pin.sym} 1620 240 0 1 {name=d14 sig_type=std_logic lab=VDD}
N 1620 330 1620 360 {lab=BOK}
C {lab_pin.sym} 1620 360 0 1 {name=d15 sig_type=std_logic lab=BOK}
N 1620 300 1660 300 {lab=VDD}
C {lab_pin.sym} 1660 300 0 1 {name=d16 sig_type=std_logic lab=VDD}
T {Detection copy, one unit: sources ~IBIAS into
BOK. Once BOK is high it passes only the weak
pull-down's current (~0.35 uA at typ), the
detection's whole cost.} 1710 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 750 0 0 {name=CBD
model=cap_cmim
w=6.3u
l=6.3u
m=1
spiceprefix=X
}
N 1640 720 1640 690 {lab=BOK}
C {lab_pin.sym} 1640 690 0 1 {name=d17 sig_type=std_logic lab=BOK}
N 1640 780 1640 810 {lab=VSS}
C {lab_pin.sym} 1640 810 0 1 {name=d18 sig_type=std_logic lab=VSS}
T {0.06 pF deglitch: holds BOK through the first
ns of MSW's edge, before MNSK has the pin's
charge in hand (the pin's load is MNSK's job).} 1710 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -900 0 0 {name=MNW1
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 -900 2340 -900 {lab=VDD}
C {lab_pin.sym} 2340 -900 0 0 {name=d19 sig_type=std_logic lab=VDD}
N 2420 -930 2420 -960 {lab=BOK}
C {lab_pin.sym} 2420 -960 0 1 {name=d20 sig_type=std_logic lab=BOK}
N 2420 -870 2420 -840 {lab=W1}
C {lab_pin.sym} 2420 -840 0 1 {name=d21 sig_type=std_logic lab=W1}
N 2420 -900 2460 -900 {lab=VSS}
C {lab_pin.sym} 2460 -900 0 1 {name=d22 sig_type=std_logic lab=VSS}
T {Weak pull-down, three 0.3u/60u in series: the
threshold, with no bias at hand to make one. IBIAS
7 to 12 % of nominal enables, 2.4 to 7 % drops out.
Split so that BOK sees one channel, not 180u.} 2510 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -500 0 0 {name=MNW2
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 -500 2340 -500 {lab=VDD}
C {lab_pin.sym} 2340 -500 0 0 {name=d23 sig_type=std_logic lab=VDD}
N 2420 -530 2420 -560 {lab=W1}
C {lab_pin.sym} 2420 -560 0 1 {name=d24 sig_type=std_logic lab=W1}
N 2420 -470 2420 -440 {lab=W2}
C {lab_pin.sym} 2420 -440 0 1 {name=d25 sig_type=std_logic lab=W2}
N 2420 -500 2460 -500 {lab=VSS}
C {lab_pin.sym} 2460 -500 0 1 {name=d26 sig_type=std_logic lab=VSS}
T {As MNW1.} 2510 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MNW3
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 -100 2340 -100 {lab=VDD}
C {lab_pin.sym} 2340 -100 0 0 {name=d27 sig_type=std_logic lab=VDD}
N 2420 -130 2420 -160 {lab=W2}
C {lab_pin.sym} 2420 -160 0 1 {name=d28 sig_type=std_logic lab=W2}
N 2420 -70 2420 -40 {lab=VSS}
C {lab_pin.sym} 2420 -40 0 1 {name=d29 sig_type=std_logic lab=VSS}
N 2420 -100 2460 -100 {lab=VSS}
C {lab_pin.sym} 2460 -100 0 1 {name=d30 sig_type=std_logic lab=VSS}
T {As MNW1; shorted by MNH while ENB is high.} 2510 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNH
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 300 2340 300 {lab=ENB}
C {lab_pin.sym} 2340 300 0 0 {name=d31 sig_type=std_logic lab=ENB}
N 2420 270 2420 240 {lab=W2}
C {lab_pin.sym} 2420 240 0 1 {name=d32 sig_type=std_logic lab=W2}
N 2420 330 2420 360 {lab=VSS}
C {lab_pin.sym} 2420 360 0 1 {name=d33 sig_type=std_logic lab=VSS}
N 2420 300 2460 300 {lab=VSS}
C {lab_pin.sym} 2460 300 0 1 {name=d34 sig_type=std_logic lab=VSS}
T {Hysteresis: 1.5 x the pull-down until ENQ,
so a slow IBIAS enables once and drops out
only below the lower threshold.} 2510 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 700 0 0 {name=MPI3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -820 700 -860 700 {lab=ENB}
C {lab_pin.sym} -860 700 0 0 {name=e1 sig_type=std_logic lab=ENB}
N -780 670 -780 640 {lab=VDD}
C {lab_pin.sym} -780 640 0 1 {name=e2 sig_type=std_logic lab=VDD}
N -780 730 -780 760 {lab=ENBN}
C {lab_pin.sym} -780 760 0 1 {name=e3 sig_type=std_logic lab=ENBN}
N -780 700 -740 700 {lab=VDD}
C {lab_pin.sym} -740 700 0 1 {name=e4 sig_type=std_logic lab=VDD}
T {Two small inverters delay ENB to MLS: a line
joined to VBPI before its kick lands pulls VBPI
up and made ENQ chatter once at fast.} -690 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 1100 0 0 {name=MNI3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -820 1100 -860 1100 {lab=ENB}
C {lab_pin.sym} -860 1100 0 0 {name=e5 sig_type=std_logic lab=ENB}
N -780 1070 -780 1040 {lab=ENBN}
C {lab_pin.sym} -780 1040 0 1 {name=e6 sig_type=std_logic lab=ENBN}
N -780 1130 -780 1160 {lab=VSS}
C {lab_pin.sym} -780 1160 0 1 {name=e7 sig_type=std_logic lab=VSS}
N -780 1100 -740 1100 {lab=VSS}
C {lab_pin.sym} -740 1100 0 1 {name=e8 sig_type=std_logic lab=VSS}
T {As MPI3.} -690 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPI4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 1100 -60 1100 {lab=ENBN}
C {lab_pin.sym} -60 1100 0 0 {name=e9 sig_type=std_logic lab=ENBN}
N 20 1070 20 1040 {lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=e10 sig_type=std_logic lab=VDD}
N 20 1130 20 1160 {lab=ENBD}
C {lab_pin.sym} 20 1160 0 1 {name=e11 sig_type=std_logic lab=ENBD}
N 20 1100 60 1100 {lab=VDD}
C {lab_pin.sym} 60 1100 0 1 {name=e12 sig_type=std_logic lab=VDD}
T {As MPI3.} 110 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MNI4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 1100 740 1100 {lab=ENBN}
C {lab_pin.sym} 740 1100 0 0 {name=e13 sig_type=std_logic lab=ENBN}
N 820 1070 820 1040 {lab=ENBD}
C {lab_pin.sym} 820 1040 0 1 {name=e14 sig_type=std_logic lab=ENBD}
N 820 1130 820 1160 {lab=VSS}
C {lab_pin.sym} 820 1160 0 1 {name=e15 sig_type=std_logic lab=VSS}
N 820 1100 860 1100 {lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=e16 sig_type=std_logic lab=VSS}
T {As MPI3.} 910 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2440 750 0 0 {name=CFB
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X
}
N 2440 720 2440 690 {lab=BOK}
C {lab_pin.sym} 2440 690 0 1 {name=d35 sig_type=std_logic lab=BOK}
N 2440 780 2440 810 {lab=ENQ}
C {lab_pin.sym} 2440 810 0 1 {name=d36 sig_type=std_logic lab=ENQ}
T {~15 fF from ENQ back to BOK: once ENQ moves
it kicks BOK ~0.4 V the same way, a clean edge
on a slow IBIAS; no DC loop, so no second
operating point.} 2510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 1550 0 0 {name=CK1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
N -760 1520 -760 1490 {lab=VBP}
C {lab_pin.sym} -760 1490 0 1 {name=l151 sig_type=std_logic lab=VBP}
N -760 1580 -760 1610 {lab=ENB}
C {lab_pin.sym} -760 1610 0 1 {name=l153 sig_type=std_logic lab=ENB}
T {0.60 pF kick, ENB to VBP: ~1.0 V on the
1 pF line in ~1 ns instead of ~250 ns at 5 uA;
20u, not 19u, for the drawn line's wiring.} -670 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1550 0 0 {name=CK2
model=cap_cmim
w=17.3u
l=17.3u
m=1
spiceprefix=X
}
N 40 1520 40 1490 {lab=VBN}
C {lab_pin.sym} 40 1490 0 1 {name=l157 sig_type=std_logic lab=VBN}
N 40 1580 40 1610 {lab=ENQ}
C {lab_pin.sym} 40 1610 0 1 {name=l159 sig_type=std_logic lab=ENQ}
T {0.45 pF kick, ENQ to VBN: lifts VBN to
~0.9 V (VGS at ss -40 C) on its 1 pF load.} 130 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1550 0 0 {name=CK3
model=cap_cmim
w=15.5u
l=15.5u
m=1
spiceprefix=X
}
N 840 1520 840 1490 {lab=VCN}
C {lab_pin.sym} 840 1490 0 1 {name=l163 sig_type=std_logic lab=VCN}
N 840 1580 840 1610 {lab=ENQ}
C {lab_pin.sym} 840 1610 0 1 {name=l165 sig_type=std_logic lab=ENQ}
T {0.36 pF kick, ENQ to VCN: lifts VCN to
~1.25 V on its 0.5 pF load (1.5 uA branch).} 930 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 1850 0 0 {name=CFN1
model=cap_cmim
w=30u
l=21.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 1820 0 1 {name=l201 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 1880 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {CFN  VBN noise filter, ~2 pF
the X sink copies VBN 5.5 times:
gate noise 313 -> 244 uVrms (typ),
wake +0.1 us} 500 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 2150 0 0 {name=CFN2
model=cap_cmim
w=30u
l=21.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 2120 0 1 {name=l203 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 2180 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {CFN's second plate: 36u x 36u of area
in two, the kit draws 30u at most} 500 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -900 0 0 {name=MPE1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -900 3240 -900 {lab=EN}
C {lab_pin.sym} 3240 -900 0 0 {name=g_MPE1 sig_type=std_logic lab=EN}
N 3320 -930 3320 -960 {lab=VDD}
C {lab_pin.sym} 3320 -960 0 1 {name=t_MPE1 sig_type=std_logic lab=VDD}
N 3320 -870 3320 -840 {lab=EA}
C {lab_pin.sym} 3320 -840 0 1 {name=u_MPE1 sig_type=std_logic lab=EA}
N 3320 -900 3360 -900 {lab=VDD}
C {lab_pin.sym} 3360 -900 0 1 {name=b_MPE1 sig_type=std_logic lab=VDD}
T {Schmitt on the EN pin (G2): switches at
~0.67 and ~0.33 VDD. L = 1u: ~0.6 uA at
most with EN 0.6 V from a rail (fast).} 3410 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -500 0 0 {name=MPE2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -500 3240 -500 {lab=EN}
C {lab_pin.sym} 3240 -500 0 0 {name=g_MPE2 sig_type=std_logic lab=EN}
N 3320 -530 3320 -560 {lab=EA}
C {lab_pin.sym} 3320 -560 0 1 {name=t_MPE2 sig_type=std_logic lab=EA}
N 3320 -470 3320 -440 {lab=ENS}
C {lab_pin.sym} 3320 -440 0 1 {name=u_MPE2 sig_type=std_logic lab=ENS}
N 3320 -500 3360 -500 {lab=VDD}
C {lab_pin.sym} 3360 -500 0 1 {name=b_MPE2 sig_type=std_logic lab=VDD}
T {As MPE1.} 3410 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -100 0 0 {name=MPEF
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -100 3240 -100 {lab=ENS}
C {lab_pin.sym} 3240 -100 0 0 {name=g_MPEF sig_type=std_logic lab=ENS}
N 3320 -130 3320 -160 {lab=EA}
C {lab_pin.sym} 3320 -160 0 1 {name=t_MPEF sig_type=std_logic lab=EA}
N 3320 -70 3320 -40 {lab=VSS}
C {lab_pin.sym} 3320 -40 0 1 {name=u_MPEF sig_type=std_logic lab=VSS}
N 3320 -100 3360 -100 {lab=VDD}
C {lab_pin.sym} 3360 -100 0 1 {name=b_MPEF sig_type=std_logic lab=VDD}
T {Feedback: lowers the falling threshold.} 3410 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=MNE1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 300 3240 300 {lab=EN}
C {lab_pin.sym} 3240 300 0 0 {name=g_MNE1 sig_type=std_logic lab=EN}
N 3320 270 3320 240 {lab=EB}
C {lab_pin.sym} 3320 240 0 1 {name=t_MNE1 sig_type=std_logic lab=EB}
N 3320 330 3320 360 {lab=VSS}
C {lab_pin.sym} 3320 360 0 1 {name=u_MNE1 sig_type=std_logic lab=VSS}
N 3320 300 3360 300 {lab=VSS}
C {lab_pin.sym} 3360 300 0 1 {name=b_MNE1 sig_type=std_logic lab=VSS}
T {As MPE1.} 3410 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 700 0 0 {name=MNE2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 700 3240 700 {lab=EN}
C {lab_pin.sym} 3240 700 0 0 {name=g_MNE2 sig_type=std_logic lab=EN}
N 3320 670 3320 640 {lab=ENS}
C {lab_pin.sym} 3320 640 0 1 {name=t_MNE2 sig_type=std_logic lab=ENS}
N 3320 730 3320 760 {lab=EB}
C {lab_pin.sym} 3320 760 0 1 {name=u_MNE2 sig_type=std_logic lab=EB}
N 3320 700 3360 700 {lab=VSS}
C {lab_pin.sym} 3360 700 0 1 {name=b_MNE2 sig_type=std_logic lab=VSS}
T {As MPE1.} 3410 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1100 0 0 {name=MNEF
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 1100 3240 1100 {lab=ENS}
C {lab_pin.sym} 3240 1100 0 0 {name=g_MNEF sig_type=std_logic lab=ENS}
N 3320 1070 3320 1040 {lab=VDD}
C {lab_pin.sym} 3320 1040 0 1 {name=t_MNEF sig_type=std_logic lab=VDD}
N 3320 1130 3320 1160 {lab=EB}
C {lab_pin.sym} 3320 1160 0 1 {name=u_MNEF sig_type=std_logic lab=EB}
N 3320 1100 3360 1100 {lab=VSS}
C {lab_pin.sym} 3360 1100 0 1 {name=b_MNEF sig_type=std_logic lab=VSS}
T {Feedback: raises the rising threshold.} 3410 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1500 0 0 {name=MPE3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 1500 3240 1500 {lab=ENS}
C {lab_pin.sym} 3240 1500 0 0 {name=g_MPE3 sig_type=std_logic lab=ENS}
N 3320 1470 3320 1440 {lab=VDD}
C {lab_pin.sym} 3320 1440 0 1 {name=t_MPE3 sig_type=std_logic lab=VDD}
N 3320 1530 3320 1560 {lab=ENSB}
C {lab_pin.sym} 3320 1560 0 1 {name=u_MPE3 sig_type=std_logic lab=ENSB}
N 3320 1500 3360 1500 {lab=VDD}
C {lab_pin.sym} 3360 1500 0 1 {name=b_MPE3 sig_type=std_logic lab=VDD}
T {ENSB, the clean EN for MNED.} 3410 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1900 0 0 {name=MNE3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 1900 3240 1900 {lab=ENS}
C {lab_pin.sym} 3240 1900 0 0 {name=g_MNE3 sig_type=std_logic lab=ENS}
N 3320 1870 3320 1840 {lab=ENSB}
C {lab_pin.sym} 3320 1840 0 1 {name=t_MNE3 sig_type=std_logic lab=ENSB}
N 3320 1930 3320 1960 {lab=VSS}
C {lab_pin.sym} 3320 1960 0 1 {name=u_MNE3 sig_type=std_logic lab=VSS}
N 3320 1900 3360 1900 {lab=VSS}
C {lab_pin.sym} 3360 1900 0 1 {name=b_MNE3 sig_type=std_logic lab=VSS}
T {As MPE3.} 3410 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4100 -900 0 0 {name=RF
w=0.5e-6
l=135e-6
model=rhigh
body=VSS
b=0
m=1
spiceprefix=X
}
N 4100 -930 4100 -960 {lab=ENS}
C {lab_pin.sym} 4100 -960 0 1 {name=t_RF sig_type=std_logic lab=ENS}
N 4100 -870 4100 -840 {lab=ENF}
C {lab_pin.sym} 4100 -840 0 1 {name=u_RF sig_type=std_logic lab=ENF}
T {Low-pass 400 kOhm x 0.15 pF (G3): EN falling
reaches ENI after ~60 ns; a 20 ns glitch low
lifts ENF to ~0.3 VDD, below MPG's threshold.} 4170 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 -500 0 0 {name=CF
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
N 4100 -530 4100 -560 {lab=ENF}
C {lab_pin.sym} 4100 -560 0 1 {name=t_CF sig_type=std_logic lab=ENF}
N 4100 -470 4100 -440 {lab=VSS}
C {lab_pin.sym} 4100 -440 0 1 {name=u_CF sig_type=std_logic lab=VSS}
T {As RF.} 4170 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -100 0 0 {name=MNED
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4080 -100 4040 -100 {lab=ENSB}
C {lab_pin.sym} 4040 -100 0 0 {name=g_MNED sig_type=std_logic lab=ENSB}
N 4120 -130 4120 -160 {lab=ENF}
C {lab_pin.sym} 4120 -160 0 1 {name=t_MNED sig_type=std_logic lab=ENF}
N 4120 -70 4120 -40 {lab=VSS}
C {lab_pin.sym} 4120 -40 0 1 {name=u_MNED sig_type=std_logic lab=VSS}
N 4120 -100 4160 -100 {lab=VSS}
C {lab_pin.sym} 4160 -100 0 1 {name=b_MNED sig_type=std_logic lab=VSS}
T {Empties CF at EN rising: wake is not
delayed, the glitch filter is one-sided.} 4210 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 -900 0 0 {name=CRS
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
N 4900 -930 4900 -960 {lab=IBIAS}
C {lab_pin.sym} 4900 -960 0 1 {name=t_CRS sig_type=std_logic lab=IBIAS}
N 4900 -870 4900 -840 {lab=S}
C {lab_pin.sym} 4900 -840 0 1 {name=u_CRS sig_type=std_logic lab=S}
T {Pin replica (G1), 0.15 pF: S takes the pin's
dV/dt, and MNSK sinks 12 x 0.15 pF x dV/dt
from BOK, 1.8 times the charge current of
a 1 pF pin through MP0: a pin being charged
(EN edge, VDD ramp) never reads as bias.
S on the bottom plate: the kit's model puts
55 mOhm in series with the top plate, and on
S, which can float, that left the operating
point unsolved (supply bench).} 4970 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 -500 0 0 {name=CKS
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X
}
N 4900 -530 4900 -560 {lab=ENI}
C {lab_pin.sym} 4900 -560 0 1 {name=t_CKS sig_type=std_logic lab=ENI}
N 4900 -470 4900 -440 {lab=S}
C {lab_pin.sym} 4900 -440 0 1 {name=u_CKS sig_type=std_logic lab=S}
T {0.1 pF kick: lifts S to ~1 V at ENI, so MNSK
sinks from the first ns of MSW's edge, when
the pin has not moved yet and MP0 already
pulls VBPI down.} 4970 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -100 0 0 {name=MNSD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4880 -100 4840 -100 {lab=S}
C {lab_pin.sym} 4840 -100 0 0 {name=g_MNSD sig_type=std_logic lab=S}
N 4920 -130 4920 -160 {lab=S}
C {lab_pin.sym} 4920 -160 0 1 {name=t_MNSD sig_type=std_logic lab=S}
N 4920 -70 4920 -40 {lab=VSS}
C {lab_pin.sym} 4920 -40 0 1 {name=u_MNSD sig_type=std_logic lab=VSS}
N 4920 -100 4960 -100 {lab=VSS}
C {lab_pin.sym} 4960 -100 0 1 {name=b_MNSD sig_type=std_logic lab=VSS}
T {Replica diode, 2u/1u: S settles
in ~50 ns after its kick.} 5010 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 300 0 0 {name=MNSK
l=1u
w=24u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4880 300 4840 300 {lab=S}
C {lab_pin.sym} 4840 300 0 0 {name=g_MNSK sig_type=std_logic lab=S}
N 4920 270 4920 240 {lab=BOK}
C {lab_pin.sym} 4920 240 0 1 {name=t_MNSK sig_type=std_logic lab=BOK}
N 4920 330 4920 360 {lab=VSS}
C {lab_pin.sym} 4920 360 0 1 {name=u_MNSK sig_type=std_logic lab=VSS}
N 4920 300 4960 300 {lab=VSS}
C {lab_pin.sym} 4960 300 0 1 {name=b_MNSK sig_type=std_logic lab=VSS}
T {Mirror, 12 x MNSD, in fingers of
MNSD's width.} 5010 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 700 0 0 {name=MNSZ
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4880 700 4840 700 {lab=ENS}
C {lab_pin.sym} 4840 700 0 0 {name=g_MNSZ sig_type=std_logic lab=ENS}
N 4920 670 4920 640 {lab=S}
C {lab_pin.sym} 4920 640 0 1 {name=t_MNSZ sig_type=std_logic lab=S}
N 4920 730 4920 760 {lab=VSS}
C {lab_pin.sym} 4920 760 0 1 {name=u_MNSZ sig_type=std_logic lab=VSS}
N 4920 700 4960 700 {lab=VSS}
C {lab_pin.sym} 4960 700 0 1 {name=b_MNSZ sig_type=std_logic lab=VSS}
T {Holds S at VSS in power-down; lets go
at the EN edge, just before CKS kicks S.} 5010 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1100 0 0 {name=MNSQ
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4880 1100 4840 1100 {lab=ENQ}
C {lab_pin.sym} 4840 1100 0 0 {name=g_MNSQ sig_type=std_logic lab=ENQ}
N 4920 1070 4920 1040 {lab=S}
C {lab_pin.sym} 4920 1040 0 1 {name=t_MNSQ sig_type=std_logic lab=S}
N 4920 1130 4920 1160 {lab=VSS}
C {lab_pin.sym} 4920 1160 0 1 {name=u_MNSQ sig_type=std_logic lab=VSS}
N 4920 1100 4960 1100 {lab=VSS}
C {lab_pin.sym} 4960 1100 0 1 {name=b_MNSQ sig_type=std_logic lab=VSS}
T {Holds S at VSS once qualified: a supply
step then cannot take the enable away.} 5010 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 300 0 0 {name=MPG
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4080 300 4040 300 {lab=ENF}
C {lab_pin.sym} 4040 300 0 0 {name=g_MPG sig_type=std_logic lab=ENF}
N 4120 270 4120 240 {lab=VDD}
C {lab_pin.sym} 4120 240 0 1 {name=t_MPG sig_type=std_logic lab=VDD}
N 4120 330 4120 360 {lab=ENI}
C {lab_pin.sym} 4120 360 0 1 {name=u_MPG sig_type=std_logic lab=ENI}
N 4120 300 4160 300 {lab=VDD}
C {lab_pin.sym} 4160 300 0 1 {name=b_MPG sig_type=std_logic lab=VDD}
T {ENI, the filtered enable that all else uses.
Strong PMOS, weak NMOS: switches at ~0.57 to
0.61 VDD, and ENI rises at once. No Schmitt
here: ENF is slow only when it rises, and a
second regenerative stage stalled the transient.} 4210 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 700 0 0 {name=MNG
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4080 700 4040 700 {lab=ENF}
C {lab_pin.sym} 4040 700 0 0 {name=g_MNG sig_type=std_logic lab=ENF}
N 4120 670 4120 640 {lab=ENI}
C {lab_pin.sym} 4120 640 0 1 {name=t_MNG sig_type=std_logic lab=ENI}
N 4120 730 4120 760 {lab=VSS}
C {lab_pin.sym} 4120 760 0 1 {name=u_MNG sig_type=std_logic lab=VSS}
N 4120 700 4160 700 {lab=VSS}
C {lab_pin.sym} 4160 700 0 1 {name=b_MNG sig_type=std_logic lab=VSS}
T {As MPG.} 4210 650 0 0 0.2 0.2 {}
