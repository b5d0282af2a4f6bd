v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_inverter: floating class-AB pair that drives the sinking device} -2000 -880 0 0 0.3 0.3 {}
T {MIP 1u/0.5u: pull-up of the local inverter ENB -> ENL
that drives the PMOS park switch MBP; minimum
device, no static current.} -1980 -658 0 0 0.2 0.2 {}
T {MIN 0.5u/0.5u: pull-down of the local inverter
ENB -> ENL; minimum device, no static current.} -1980 -85 0 0 0.2 0.2 {}
T {MBP 0.5u/0.5u: power-down switch,
VBPC to VDD while ENL is low
(no floating node).} -1450 -85 0 0 0.2 0.2 {}
T {MP1R 2u/0.5u = MP1/10, diode of the PMOS translinear
replica at 2.5 uA: VSG(MP1) + VSG(MPC) =
VSG(MP1R) + VSG(MPCR) sets MP1's rest current ~33 uA (typ).} -1120 -692 0 0 0.2 0.2 {}
T {MPCR 2u/1u: MPC copy in the PMOS replica,
diode on VBPC at 2.5 uA.} -1120 -647 0 0 0.2 0.2 {}
T {MIA 2u/2u on VBN: the PMOS replica's
2.5 uA, sets VBPC with MP1R, MPCR.} -1120 -85 0 0 0.2 0.2 {}
T {MYC 2u/0.5u: NMOS source follower on VBP: Y at least
~VBP - VTN (MP1 VSG at most ~2 V), so Y unwinds fast
after an edge (R3).} -330 -658 0 0 0.2 0.2 {}
T {MPC 4u/1u: PMOS half of the
floating class-AB pair Y -> ZDRV,
gate on VBPC; carries the
fold's IF with MNC (R2).} -720 -669 0 0 0.2 0.2 {}
T {MNC: NMOS half of the pair
4u/0.5u: its gm sets the ZDRV pole
while MPC is off (sourcing load, F2)} 50 -658 0 0 0.2 0.2 {}
T {MZC 2u/0.5u: PMOS source follower on VBN,
body on VDD (its body effect sets the knee):
ZDRV at most ~2.2 V (typ, falling edge), MN1
~1 mA, so ZDRV unwinds fast after an edge (R3).} -720 -85 0 0 0.2 0.2 {}
T {MZD 1u/0.5u: power-down, ZDRV to VSS
(MN1 off, no floating node).} -300 -85 0 0 0.2 0.2 {}
T {MIB 5u/2u on VBP: the NMOS replica's 2.5 uA,
sets VBNC with MN1R, MNCR.} 420 -681 0 0 0.2 0.2 {}
T {MNCR: MNC / 2, replica diode
2u/0.5u on VBNC at 2.5 uA} 420 -647 0 0 0.2 0.2 {}
T {MN1R: MN1 / 5.7, replica diode
0.7u/0.5u at 2.6 uA: MN1 rests
lower than the first cut, for supply
margin under mismatch on the drawn macro} 300 -85 0 0 0.2 0.2 {}
T {MBN 0.5u/0.5u: power-down switch,
VBNC to VSS (no floating node).} 700 -85 0 0 0.2 0.2 {}
N -2000 -600 -1680 -600 {lab=VDD}
N -1680 -600 -1280 -600 {lab=VDD}
N -1280 -600 -920 -600 {lab=VDD}
N -920 -600 -230 -600 {lab=VDD}
N -230 -600 470 -600 {lab=VDD}
N -2000 -100 -1680 -100 {lab=VSS}
N -1680 -100 -920 -100 {lab=VSS}
N -920 -100 -430 -100 {lab=VSS}
N -430 -100 -20 -100 {lab=VSS}
N -20 -100 470 -100 {lab=VSS}
N 470 -100 780 -100 {lab=VSS}
N -2000 -340 -1760 -340 {lab=ENB}
N -1760 -410 -1760 -340 {lab=ENB}
N -1760 -410 -1720 -410 {lab=ENB}
N -1760 -340 -1760 -270 {lab=ENB}
N -1760 -270 -1720 -270 {lab=ENB}
N -1680 -600 -1680 -410 {lab=VDD}
N -1680 -270 -1680 -100 {lab=VSS}
N -1680 -380 -1680 -340 {lab=ENL}
N -1680 -340 -1680 -300 {lab=ENL}
N -1680 -340 -1320 -340 {lab=ENL}
N -1280 -600 -1280 -340 {lab=VDD}
N -1280 -310 -1280 -270 {lab=VBPC}
N -1280 -270 -920 -270 {lab=VBPC}
N -920 -600 -920 -480 {lab=VDD}
N -880 -480 -850 -480 {lab=R1}
N -850 -480 -850 -430 {lab=R1}
N -920 -430 -850 -430 {lab=R1}
N -920 -450 -920 -430 {lab=R1}
N -920 -430 -920 -370 {lab=R1}
N -880 -340 -850 -340 {lab=VBPC}
N -850 -340 -470 -340 {lab=VBPC}
N -850 -340 -850 -290 {lab=VBPC}
N -920 -290 -850 -290 {lab=VBPC}
N -920 -310 -920 -290 {lab=VBPC}
N -920 -290 -920 -270 {lab=VBPC}
N -920 -270 -920 -230 {lab=VBPC}
N -920 -200 -920 -100 {lab=VSS}
N -230 -600 -230 -510 {lab=VDD}
N -430 -420 -430 -370 {lab=Y}
N -20 -420 -20 -370 {lab=Y}
N -230 -450 -230 -420 {lab=Y}
N -500 -420 -430 -420 {lab=Y}
N -430 -420 -230 -420 {lab=Y}
N -230 -420 -20 -420 {lab=Y}
N -430 -310 -430 -280 {lab=ZDRV}
N -20 -310 -20 -280 {lab=ZDRV}
N -430 -280 -20 -280 {lab=ZDRV}
N -430 -280 -430 -230 {lab=ZDRV}
C {lab_pin.sym} -430 -200 0 1 {name=lmzcb sig_type=std_logic lab=VDD}
N -20 -280 -20 -230 {lab=ZDRV}
N -430 -170 -430 -100 {lab=VSS}
N -20 -200 -20 -100 {lab=VSS}
N 470 -600 470 -480 {lab=VDD}
N 470 -450 470 -420 {lab=VBNC}
N 470 -420 470 -400 {lab=VBNC}
N 470 -400 470 -370 {lab=VBNC}
N 20 -340 400 -340 {lab=VBNC}
N 400 -340 430 -340 {lab=VBNC}
N 400 -400 400 -340 {lab=VBNC}
N 400 -400 470 -400 {lab=VBNC}
N 470 -310 470 -250 {lab=R2}
N 470 -250 470 -230 {lab=R2}
N 400 -200 430 -200 {lab=R2}
N 400 -250 400 -200 {lab=R2}
N 400 -250 470 -250 {lab=R2}
N 470 -200 470 -100 {lab=VSS}
N 780 -420 780 -370 {lab=VBNC}
N 470 -420 780 -420 {lab=VBNC}
N 780 -340 780 -100 {lab=VSS}
N -330 -480 -270 -480 {lab=VBP}
N -230 -480 -160 -480 {lab=VSS}
N -430 -340 -360 -340 {lab=VDD}
N -90 -340 -20 -340 {lab=VSS}
N -530 -200 -470 -200 {lab=VBN}
N 20 -200 80 -200 {lab=ENB}
N -990 -340 -920 -340 {lab=VDD}
N -880 -200 -820 -200 {lab=VBN}
N 370 -480 430 -480 {lab=VBP}
N 470 -340 540 -340 {lab=VSS}
N 820 -340 880 -340 {lab=ENB}
C {iopin.sym} -2000 -600 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -2000 -100 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -2000 -200 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -2000 -160 0 0 {name=p_VBP lab=VBP}
C {ipin.sym} -2000 -340 0 0 {name=p_ENB lab=ENB}
C {iopin.sym} -2000 -480 0 1 {name=p_Y lab=Y}
C {opin.sym} 1000 -280 0 0 {name=p_ZDRV lab=ZDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 -410 0 0 {name=MIP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 -270 0 0 {name=MIN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -340 0 0 {name=MBP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -480 0 1 {name=MP1R
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -340 0 1 {name=MPCR
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -200 0 1 {name=MIA
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 -480 0 0 {name=MYC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -340 0 0 {name=MPC
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 1 {name=MNC
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -200 0 0 {name=MZC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 1 {name=MZD
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -480 0 0 {name=MIB
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -340 0 0 {name=MNCR
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -200 0 0 {name=MN1R
l=0.5u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -340 0 1 {name=MBN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 -480 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -160 -480 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 -340 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -90 -340 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -530 -200 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 -200 2 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -990 -340 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -200 2 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 370 -480 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -340 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -340 2 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -500 -420 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_wire.sym} -880 -430 0 0 {name=l13 sig_type=std_logic lab=R1}
C {lab_wire.sym} 440 -250 0 0 {name=l14 sig_type=std_logic lab=R2}
C {lab_wire.sym} -1500 -340 0 0 {name=l15 sig_type=std_logic lab=ENL}
C {lab_wire.sym} -650 -340 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {lab_wire.sym} 230 -340 0 0 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_wire.sym} -230 -280 0 0 {name=l18 sig_type=std_logic lab=ZDRV}
