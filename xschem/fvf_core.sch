v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fvf_core: folded class-AB flipped voltage follower, the drawn block of pleat-drive
(PMOS-follower form of Padilla-Cantoya Fig. 2b; architecture section 4).
MP2 follows VIN up by its VSG onto FB, which the top ties to GATE at the pass gate (Kelvin).
MP2's drain X is the low-impedance fold node: MNX sinks I2 + IF there, and common-gate MNF carries IF from ZDRV into X.
MPF sources IF into Y; cm_inverter's floating class-AB pair carries it from Y to ZDRV,
so Y drives the sourcing device MP1 and ZDRV the sinking device MN1 as one high-impedance node.
Cc (Ahuja) returns GATE's side CB into X; MNB/CB0/RB boost the rising edge, MXC/MXS clamp X on the falling edge.
Y and ZDRV are not joined in this cell: the IF path closes through cm_inverter.} -900 -800 0 0 0.3 0.3 {}
C {iopin.sym} -900 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -900 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -900 -500 0 0 {name=p3 lab=VBN}
C {ipin.sym} -900 -470 0 0 {name=p4 lab=VCN}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=VBP}
T {bias lines (bias_mirror)} -880 -505 0 0 0.2 0.2 {}
C {ipin.sym} -900 -280 0 0 {name=p6 lab=FB}
C {ipin.sym} -900 -200 0 0 {name=p7 lab=VIN}
C {opin.sym} 1420 -200 0 0 {name=p8 lab=GATE}
C {opin.sym} 1420 -460 0 0 {name=p9 lab=Y}
C {iopin.sym} 1420 -120 0 0 {name=p10 lab=ZDRV}
C {iopin.sym} 1420 -60 0 0 {name=p11 lab=CB}
N -900 -560 780 -560 {lab=VDD}
N 780 -560 1040 -560 {lab=VDD}
N -900 300 -560 300 {lab=VSS}
N -560 300 -360 300 {lab=VSS}
N -360 300 -20 300 {lab=VSS}
N -20 300 280 300 {lab=VSS}
N 280 300 1040 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -200 0 0 {name=MP2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -360 -200 -360 -230 {lab=}
N -900 -280 -360 -280 {lab=FB}
N -360 -280 -360 -230 {lab=FB}
N -900 -200 -560 -200 {lab=VIN}
N -560 -200 -400 -200 {lab=VIN}
N -360 -170 -360 0 {lab=X}
T {MP2: follower, source FB, own n-well on FB (no body effect,
shift = VSG). 6u/1u at I2 ~12.5 uA: VSG ~1.0 V keeps VIN in
0.2..1.4 V for gate 1.2..2.4 V; gm2 ~65 uS sets the loop's
crossover gm2/Cc with Cc 1.2 pF.} -290 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -60 0 0 {name=CB0
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -560 200 2 1 {name=RB
w=0.5u
l=180u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 120 0 0 {name=MNB
l=0.5u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -360 120 -360 150 {lab=}
N -560 -200 -560 -90 {lab=VIN}
N -560 -30 -560 120 {lab=VBNX}
N -560 120 -560 170 {lab=VBNX}
N -560 120 -400 120 {lab=VBNX}
C {lab_wire.sym} -470 120 0 0 {name=l1 sig_type=std_logic lab=VBNX}
N -560 230 -560 300 {lab=VSS}
N -360 0 -360 90 {lab=X}
N -360 150 -360 300 {lab=VSS}
T {Rising-edge boost (finding R1): MNB is off at rest,
its gate held at VSS by RB. A VIN step up of 1.2 V
kicks its gate ~1 V through CB0 (0.1 pF against
~20 fF of gate), so it sinks up to ~100 uA from X
for ~40 ns (RB x (CB0 + Cg)); that pulls ZDRV and Y
down and absorbs Cc's current while GATE rises.} -880 -170 0 0 0.2 0.2 {}
T {MNB: boost sink,
12u/0.5u ng=2: ~100 uA
from X for ~40 ns.} -290 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 120 0 0 {name=MNX
l=2u
w=18u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 120 -20 150 {lab=}
N -20 0 -20 90 {lab=X}
N -20 150 -20 300 {lab=VSS}
N -60 120 -100 120 {lab=VBN}
C {lab_pin.sym} -100 120 0 0 {name=l2 sig_type=std_logic lab=VBN}
T {MNX: X sink, 4.5 VBN
units (4u/2u at 5 uA)
= 23 uA = I2 + IF; L=2u
for output resistance
and mirror match.} -5 172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MXC
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MXS
l=0.5u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 0 280 40 {lab=X}
N 280 40 280 70 {lab=X}
N 240 100 240 40 {lab=X}
N 240 40 280 40 {lab=X}
N 280 100 340 100 {lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 280 130 280 170 {lab=XS}
C {lab_wire.sym} 280 150 0 0 {name=l4 sig_type=std_logic lab=XS}
N 280 200 280 230 {lab=}
N 280 230 280 300 {lab=VSS}
N 240 200 200 200 {lab=VCN}
C {lab_pin.sym} 200 200 0 0 {name=l5 sig_type=std_logic lab=VCN}
T {MXC: X clamp, takes the follower's excess current
when GATE is far above its level (falling edge, wake),
so X stays below ~1 V and the fold takes over as soon
as GATE nears its level: no undershoot.
8u/0.5u: ~1 nA at X's quiescent 0.37 V.} 420 70 0 0 0.2 0.2 {}
T {MXS: clamp foot, 16u/0.5u ng=2, gate on VCN:
open in power-down, where MP2 would feed the
clamp from the parked gate.} 420 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -80 0 0 {name=CC
model=cap_cmim
w=28.3u
l=28.3u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 380 -120 0 0 {name=PCB model=cparasitic C=10f spiceprefix=X}
N 480 -50 480 0 {lab=X}
N 480 -110 480 -150 {lab=CB}
N 380 -150 480 -150 {lab=CB}
C {lab_pin.sym} 480 -150 0 1 {name=l6 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 -90 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {CC: cascode (Ahuja) compensation from the gate side CB into the
low-impedance fold node X. 1.2 pF: phase margin ~70 deg at crossover
gm2/(2 pi Cc) ~9 MHz with 15 pF on GATE; 28.3u square cap_cmim.} 230 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 30 0 0 {name=PX model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -30 0 0 {name=MNF
l=0.5u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -360 0 -20 0 {lab=X}
N -20 0 280 0 {lab=X}
N 280 0 480 0 {lab=X}
N 480 0 600 0 {lab=X}
N 600 0 780 0 {lab=X}
C {lab_wire.sym} 120 0 0 0 {name=l9 sig_type=std_logic lab=X}
N 740 -30 700 -30 {lab=VCN}
C {lab_pin.sym} 700 -30 0 0 {name=l10 sig_type=std_logic lab=VCN}
N 780 -30 860 -30 {lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {MNF: fold, common gate, X -> ZDRV at
IF ~10.5 uA; 3u/0.5u: short L for gm and little
capacitance at X (gain margin ~10 dB). It stays
saturated while ZDRV > VCN - VT, the tightest at
the fast corner (>= 88 mV of margin, R4).} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -480 0 0 {name=MPF
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 780 -480 780 -510 {lab=}
N 780 -510 780 -560 {lab=VDD}
N 740 -480 700 -480 {lab=VBP}
C {lab_pin.sym} 700 -480 0 0 {name=l12 sig_type=std_logic lab=VBP}
T {MPF: IF source into Y, 2 VBP units (10u/2u per 5 uA),
20u/2u ng=2. Not cascoded: at the fast corner MP1 rests
at VSG ~0.6 V and a cascode would leave no VDS margin
(R4); L=2u still gives ~55 dB of loop gain.} 410 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -320 0 0 {name=MP1
l=0.5u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -120 0 0 {name=MN1
l=0.5u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1040 -320 1040 -350 {lab=}
N 1040 -120 1040 -90 {lab=}
N 1040 -350 1040 -560 {lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 900 -290 0 0 {name=PY model=cparasitic C=20f spiceprefix=X}
N 780 -450 780 -320 {lab=Y}
N 780 -320 900 -320 {lab=Y}
N 900 -320 1000 -320 {lab=Y}
C {lab_wire.sym} 840 -320 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 -260 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -90 0 0 {name=PZ model=cparasitic C=20f spiceprefix=X}
N 780 -60 780 -120 {lab=ZDRV}
N 780 -120 900 -120 {lab=ZDRV}
N 900 -120 1000 -120 {lab=ZDRV}
C {lab_wire.sym} 840 -120 0 0 {name=l15 sig_type=std_logic lab=ZDRV}
C {lab_pin.sym} 900 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 1040 -290 1040 -200 {lab=GATE}
N 1040 -200 1040 -150 {lab=GATE}
C {sg13g2_pr/cap_cpara.sym} 1220 -170 0 0 {name=PG model=cparasitic C=50f spiceprefix=X}
N 1040 -200 1220 -200 {lab=GATE}
N 1220 -200 1420 -200 {lab=GATE}
C {lab_pin.sym} 1220 -140 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 1040 -90 1040 300 {lab=VSS}
T {MP1: sourcing device, 20u/0.5u (10 fingers): ~33 uA
at rest with VSG ~0.8 V (Y ~VDD - 0.8, headroom for
the IF source, R4); >1 mA at VSG 1.9 V with 0.6 V
source-drain (R10).} 1130 -380 0 0 0.2 0.2 {}
T {MN1: sinking device, 4u/0.5u ng=2 (W/L 8): ~20 uA at
rest (cm_inverter's translinear replica) at a VGS that keeps
the fold MNF saturated at the fast corner (R4); ~1 mA with
ZDRV at its clamp (~2.2 V); short L keeps ZDRV's capacitance,
and so the loop's second pole, low (phase margin).} 1070 -70 0 0 0.2 0.2 {}
T {PX, PY, PZ (20 fF), PCB (10 fF), PG (50 fF): estimated
wire loads until the core is drawn (kit cparasitic,
follows the cap corner).} 760 150 0 0 0.2 0.2 {}
