v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_clamp: power-down clamp of the pass gate (architecture section 4, finding R9).
ENB high (power-down): M2 pulls PG low after a long-L delay, then M1 parks GATE at VDD.
ENB low (enabled): M3 holds PG at VDD, M1 is off at VSG = 0 and only leaks.
The clamp runs from ENB through its own inverter, so it turns on one inverter delay
after ZDRV is pulled low and CB is opened (ENB 50 % to PG 50 %: 10 to 18 ns; M1 starts
to conduct 5 to 9 ns after ENB), and lets go 10 to 17 ns after they are freed.
Each inverter device has its gate at a rail in either state: no static current.} -140 -430 0 0 0.3 0.3 {}
T {M3: inverter pull-up, releases the clamp.
0.3u/3u: long L gives a 10 to 17 ns release
delay on M1's gate (~50 fF), like M2's turn-on
delay, at no static current (gate at a rail).} -500 -220 0 0 0.2 0.2 {}
T {M2: inverter pull-down, turns the clamp on.
0.3u/16u: long L sets the 10 to 18 ns turn-on
delay (tt 11, ss -40 C 10, ss 125 C 18, ff 13 ns),
so the clamp acts after ZDRV is low and CB open.} -500 0 0 0 0.2 0.2 {}
T {M1: clamp, VDD to GATE.
10u/1u ng=2: parks 18.5 pF from 1.2 V to VDD - 50 mV
in <= 0.18 us at every corner (1 us budget); peak 0.4
to 0.7 mA. L = 1u (not 0.4u) cuts its off-leakage 4x:
0.29 nA at ff 125 C (5 nA budget). ng=2 shares the drain:
~3 fF added on GATE (0.5 pF budget).} 250 -160 0 0 0.2 0.2 {}
N -140 -180 20 -180 {lab=VDD}
N 20 -180 220 -180 {lab=VDD}
N 20 -180 20 -130 {lab=VDD}
N 220 -180 220 -80 {lab=VDD}
N -140 80 20 80 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N -140 -50 -60 -50 {lab=ENB}
N -60 -100 -60 -50 {lab=ENB}
N -60 -50 -60 0 {lab=ENB}
N -60 -100 -20 -100 {lab=ENB}
N -60 0 -20 0 {lab=ENB}
N 20 -70 20 -50 {lab=PG}
N 20 -50 20 -30 {lab=PG}
N 20 -50 180 -50 {lab=PG}
N 220 -20 320 -20 {lab=GATE}
C {iopin.sym} -140 -180 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 80 0 1 {name=p2 lab=VSS}
C {ipin.sym} -140 -50 0 0 {name=p3 lab=ENB}
C {iopin.sym} 320 -20 0 0 {name=p4 lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M3
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=16u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -50 0 0 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -100 2 0 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -50 2 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 120 -50 0 0 {name=p8 sig_type=std_logic lab=PG}
