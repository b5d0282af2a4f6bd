*------------------------------------------------------------------------------
* pd_clamp_check.sp   Gate clamp alone: park, release, leakage, load
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by make cell-checks
* (typ) or tools/crossings.py
.include corner.spice

.include build/netlist/pd_clamp.spice
.options method=gear reltol=1e-4

* 1. park: ENB rises at 100 ns (2 ns edge), GATE starts at 1.2 V with 18.5 pF
*    (16.5 pF pass gate at slow + ~2 pF of other devices); ENB falls at 1.1 us (release)
VDD1 vdd1 0 {vdd}
VENB1 enb1 0 pulse(0 {vdd} 100n 2n 2n 1u 10u)
X1 vdd1 0 enb1 g1 pd_clamp
C1 g1 0 18.5p
.ic v(g1)=1.2

* 2. off-leakage: ENB low, GATE held by a source at 1.2 V and at 2.4 V
VDD2 vdd2 0 {vdd}
X2 vdd2 0 0 g2 pd_clamp
VG2 g2 0 1.2 ac 0
VDD3 vdd3 0 {vdd}
X3 vdd3 0 0 g3 pd_clamp
VG3 g3 0 2.4 ac 0

* 3. power-down current: ENB high, GATE at VDD
VDD4 vdd4 0 {vdd}
VENB4 enb4 0 {vdd}
X4 vdd4 0 enb4 g4 pd_clamp
VG4 g4 0 {vdd}

* 4. capacitance added on GATE while enabled, at GATE = 1.2 V and 2.4 V (1 MHz ac)
VDD5 vdd5 0 {vdd}
X5 vdd5 0 0 g5 pd_clamp
VG5 g5 0 1.2 ac 1
VDD6 vdd6 0 {vdd}
X6 vdd6 0 0 g6 pd_clamp
VG6 g6 0 2.4 ac 1

.control
set num_threads=1
let v_dd = @vdd1[dc]
tran 0.2n 2u
let vpark = v_dd - 0.05
let vhalf = v_dd / 2
meas tran tenb when v(enb1)=vhalf rise=1
meas tran tpark when v(g1)=vpark rise=1
meas tran tpg_on when v(x1.pg)=vhalf fall=1
meas tran tenb_off when v(enb1)=vhalf fall=1
meas tran tpg_off when v(x1.pg)=vhalf rise=1
* leakage: positive = current the cell sources into the GATE net (out of its GATE pin)
meas tran il12 avg i(vg2) from=1.5u to=2u
meas tran il24 avg i(vg3) from=1.5u to=2u
meas tran ipd avg i(vdd4) from=1.5u to=2u
let park_us = (tpark - tenb) * 1e6
let ton_ns = (tpg_on - tenb) * 1e9
let toff_ns = (tpg_off - tenb_off) * 1e9
let ileak_na = max(abs(il12), abs(il24)) * 1e9
let ileak12_na = il12 * 1e9
let ileak24_na = il24 * 1e9
let ipd_na = -ipd * 1e9
print park_us ton_ns toff_ns
print ileak_na ileak12_na ileak24_na
print ipd_na
ac lin 1 1meg 1meg
let c12 = -imag(i(vg5)) / (2 * pi * 1e6)
let c24 = -imag(i(vg6)) / (2 * pi * 1e6)
let cgate_ff = max(c12, c24) * 1e15
let cgate12_ff = c12 * 1e15
let cgate24_ff = c24 * 1e15
print cgate_ff cgate12_ff cgate24_ff
.endc
.end
