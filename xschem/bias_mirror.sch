v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: bias lines of pleat-drive (architecture section 4; findings R6, R8, R11).
IBIAS (5 uA, sunk by the chip's NMOS mirror) flows through MSW into the PMOS diode MP0: VBP.
Unit densities (the contract): hv PMOS 10u/2u at 5 uA on VBP, hv NMOS 4u/2u at 5 uA on VBN;
cascode hv NMOS 4u/1u at 5 uA on VCN (no PMOS cascode line: the core's IF source is
uncascoded for headroom at the fast corner, finding R4).
VBN: MPN copies IBIAS into the NMOS diode MN0. VCN: a self-cascode replica (a diode replica of the
cascode over a long triode device on the same gate) fed by the uncascoded copy MPC: every branch
hangs on VBP through uncascoded devices, so no zero-current state survives EN (R6).
Power-down (EN low): MSW opens the IBIAS pin path (R8); MPU1 parks VBP at VDD; MND1, MND2
park VBN, VCN at VSS; every branch has its gate at a rail: leakage only (1.7 nA at ff 125 C).
Wake (R11): the lines swing about 1 V on 1 pF at 5 uA (~200 ns of slewing); CK1..CK3 kick each line
toward its final level on the EN edge (ENB falling pulls VBP down; ENI rising pushes VBN, VCN up),
sized to land just past the final level at ss -40 C, where the diode's excess current pulls it back.
Enabled: 5 uA (IBIAS) + 5 (VBN) + 1.5 (VCN) uA nominal.} -1400 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -900 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -1300 -860 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -1300 -820 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} -1300 -780 0 0 {name=p_EN lab=EN}
C {opin.sym} -1300 -740 0 0 {name=p_ENB lab=ENB}
C {opin.sym} -1300 -700 0 0 {name=p_VBN lab=VBN}
C {opin.sym} -1300 -660 0 0 {name=p_VCN lab=VCN}
C {opin.sym} -1300 -620 0 0 {name=p_VBP lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -900 0 0 {name=MPI1
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -820 -900 -860 -900 {lab=EN}
C {lab_pin.sym} -860 -900 0 0 {name=l11 sig_type=std_logic lab=EN}
N -780 -930 -780 -960 {lab=VDD}
C {lab_pin.sym} -780 -960 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -780 -870 -780 -840 {lab=ENB}
C {lab_pin.sym} -780 -840 0 1 {name=l15 sig_type=std_logic lab=ENB}
N -780 -900 -740 -900 {lab=VDD}
C {lab_pin.sym} -740 -900 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {MPI1: EN inverter pull-up. 8u/0.5u: ENB rises in ~1 ns
through the kick caps; gate at a rail, no static current.} -690 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -500 0 0 {name=MNI1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -820 -500 -860 -500 {lab=EN}
C {lab_pin.sym} -860 -500 0 0 {name=l21 sig_type=std_logic lab=EN}
N -780 -530 -780 -560 {lab=ENB}
C {lab_pin.sym} -780 -560 0 1 {name=l23 sig_type=std_logic lab=ENB}
N -780 -470 -780 -440 {lab=VSS}
C {lab_pin.sym} -780 -440 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -780 -500 -740 -500 {lab=VSS}
C {lab_pin.sym} -740 -500 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MNI1: EN inverter pull-down. 4u/0.5u: ENB falls in ~1 ns
(EN 50% to ENB 50%) into CK1 and the other cells;
off in power-down: leakage only.} -690 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -100 0 0 {name=MPI2
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -820 -100 -860 -100 {lab=ENB}
C {lab_pin.sym} -860 -100 0 0 {name=l31 sig_type=std_logic lab=ENB}
N -780 -130 -780 -160 {lab=VDD}
C {lab_pin.sym} -780 -160 0 1 {name=l33 sig_type=std_logic lab=VDD}
N -780 -70 -780 -40 {lab=ENI}
C {lab_pin.sym} -780 -40 0 1 {name=l35 sig_type=std_logic lab=ENI}
N -780 -100 -740 -100 {lab=VDD}
C {lab_pin.sym} -740 -100 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {MPI2: ENI = buffered EN, drives the up-kicks CK2, CK3
so that the EN pin carries no kick load. 8u/0.5u.} -690 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 300 0 0 {name=MNI2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -820 300 -860 300 {lab=ENB}
C {lab_pin.sym} -860 300 0 0 {name=l41 sig_type=std_logic lab=ENB}
N -780 270 -780 240 {lab=ENI}
C {lab_pin.sym} -780 240 0 1 {name=l43 sig_type=std_logic lab=ENI}
N -780 330 -780 360 {lab=VSS}
C {lab_pin.sym} -780 360 0 1 {name=l45 sig_type=std_logic lab=VSS}
N -780 300 -740 300 {lab=VSS}
C {lab_pin.sym} -740 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {MNI2: ENI pull-down. 4u/0.5u, as MNI1.} -690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MP0
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -900 -60 -900 {lab=VBP}
C {lab_pin.sym} -60 -900 0 0 {name=l51 sig_type=std_logic lab=VBP}
N 20 -930 20 -960 {lab=VDD}
C {lab_pin.sym} 20 -960 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 20 -870 20 -840 {lab=VBP}
C {lab_pin.sym} 20 -840 0 1 {name=l55 sig_type=std_logic lab=VBP}
N 20 -900 60 -900 {lab=VDD}
C {lab_pin.sym} 60 -900 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {MP0: IBIAS diode, the VBP line. 10u/2u = the unit PMOS
at 5 uA (contract); L = 2u for output resistance, matching.} 110 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MSW
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -500 -60 -500 {lab=ENB}
C {lab_pin.sym} -60 -500 0 0 {name=l61 sig_type=std_logic lab=ENB}
N 20 -530 20 -560 {lab=VBP}
C {lab_pin.sym} 20 -560 0 1 {name=l63 sig_type=std_logic lab=VBP}
N 20 -470 20 -440 {lab=IBIAS}
C {lab_pin.sym} 20 -440 0 1 {name=l65 sig_type=std_logic lab=IBIAS}
N 20 -500 60 -500 {lab=VDD}
C {lab_pin.sym} 60 -500 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {MSW: IBIAS pin switch (R8). PMOS: VSG ~2 V when on,
few mV drop at 5 uA; opens in power-down so the chip's
mirror draws nothing. Short L: low Cgd on VBP.} 110 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPU1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -100 -60 -100 {lab=EN}
C {lab_pin.sym} -60 -100 0 0 {name=l71 sig_type=std_logic lab=EN}
N 20 -130 20 -160 {lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 20 -70 20 -40 {lab=VBP}
C {lab_pin.sym} 20 -40 0 1 {name=l75 sig_type=std_logic lab=VBP}
N 20 -100 60 -100 {lab=VDD}
C {lab_pin.sym} 60 -100 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {MPU1: parks VBP at VDD in power-down (gate EN).
Small: off-leakage into VBP << 5 uA when enabled.} 110 -150 0 0 0.2 0.2 {}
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
T {MPN: copy of MP0 (5 uA) into MN0. 10u/2u unit: 5 uA
keeps VBN's time constant ~40 ns on 1 pF (R11).} 110 250 0 0 0.2 0.2 {}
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
T {MN0: NMOS diode, the VBN line. 4u/2u = the unit NMOS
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
T {MPC: uncascoded copy feeding the VCN stack, 1.5 uA
(3u/2u = 0.3 unit): keeps the budget, starts from VBP alone (R6).} 910 -950 0 0 0.2 0.2 {}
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
T {MNC: diode replica of the NMOS cascode 4u/1u at 5 uA:
1.2u/1u at 1.5 uA, same density, source RN = the node X
of a real unit-plus-cascode, so VCN = V(RN) + VGS(casc).} 910 -550 0 0 0.2 0.2 {}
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
T {MNT: triode foot of the VCN replica
0.9u/5.5u: VCN ~80 mV below the first cut's,
so the wide fold device MNF keeps its
VDS margin at the fast corner (R4)} 910 -150 0 0 0.2 0.2 {}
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
T {MND1: parks VBN at VSS in power-down (gate ENB).} 910 250 0 0 0.2 0.2 {}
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
T {MND2: parks VCN at VSS in power-down (gate ENB).} 910 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 1150 0 0 {name=CK1
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X
}
N -760 1120 -760 1090 {lab=VBP}
C {lab_pin.sym} -760 1090 0 1 {name=l151 sig_type=std_logic lab=VBP}
N -760 1180 -760 1210 {lab=ENB}
C {lab_pin.sym} -760 1210 0 1 {name=l153 sig_type=std_logic lab=ENB}
T {CK1: 0.54 pF kick, ENB to VBP. Ratio ~0.32 of VDD
moves VBP by ~1.0 V (its VSG at ss -40 C) on the
1 pF line load in ~1 ns instead of ~250 ns at 5 uA.} -670 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1150 0 0 {name=CK2
model=cap_cmim
w=17.3u
l=17.3u
m=1
spiceprefix=X
}
N 40 1120 40 1090 {lab=VBN}
C {lab_pin.sym} 40 1090 0 1 {name=l157 sig_type=std_logic lab=VBN}
N 40 1180 40 1210 {lab=ENI}
C {lab_pin.sym} 40 1210 0 1 {name=l159 sig_type=std_logic lab=ENI}
T {CK2: 0.45 pF kick, ENI to VBN: lifts VBN to
~0.9 V (VGS at ss -40 C) on its 1 pF load.} 130 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1150 0 0 {name=CK3
model=cap_cmim
w=15.5u
l=15.5u
m=1
spiceprefix=X
}
N 840 1120 840 1090 {lab=VCN}
C {lab_pin.sym} 840 1090 0 1 {name=l163 sig_type=std_logic lab=VCN}
N 840 1180 840 1210 {lab=ENI}
C {lab_pin.sym} 840 1210 0 1 {name=l165 sig_type=std_logic lab=ENI}
T {CK3: 0.36 pF kick, ENI to VCN: lifts VCN to
~1.25 V on its 0.5 pF load (1.5 uA branch).} 930 1100 0 0 0.2 0.2 {}
