*------------------------------------------------------------------------------
* no_bias.sp   Gate parked while EN is high and IBIAS is missing
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice

* Solver: the default one with a smaller gmin and a shunt on every node; KLU, which the
* sign-off sets for the other decks, fell back to transient operating points here.
.options sparse gmin=1e-15 rshunt=1e15

* Every IBIAS pin carries 1 pF, a routed reference line. The reference
* runs from its own 3.3 V supply; i0 until 1.5 us, i1 from 2 us, plus
* iramp from 12 to 52 us.
.param cpin=1p
.subckt pleat_ibias_pwl IBIAS VSS i0=5u i1=0 iramp=0
vddi  vddi  VSS   3.3
iref  vddi  nref  pwl(0 {i0}  1.5u {i0}  2u {i1}  12u {i1}  52u {i1+iramp})
xmr   nref  nref  VSS  VSS  sg13_hv_nmos w=4u l=2u
xmo   IBIAS nref  VSS  VSS  sg13_hv_nmos w=4u l=2u
cpin  IBIAS VSS   {cpin}
.ends pleat_ibias_pwl

* From power-down: EN falls at 1 us and rises at 12 us. The reference
* stops during the power-down, so its pin is left low (the hardest start).
*   z  IBIAS 0
*   l  IBIAS 50 nA (1 % of nominal)
*   r  IBIAS 0, then 0 to 5 uA from 12 to 52 us: must release once
vdd   vdd   0     {vdd}
ven   en0   0     pwl(0 {vdd}  1u {vdd}  1.002u 0  12u 0  12.002u {vdd})
ren   en0   en    1k
vin   vin0  0     0.2

rinz  vin0  vin_z 1k
xz    vdd   0     en  ib_z  vin_z  gate_z  fb_z  pleat_drive
xldz  gate_z fb_z vdd  0  pleat_load
xibz  ib_z  0     pleat_ibias_pwl i1=0

rinl  vin0  vin_l 1k
xl    vdd   0     en  ib_l  vin_l  gate_l  fb_l  pleat_drive
xldl  gate_l fb_l vdd  0  pleat_load
xibl  ib_l  0     pleat_ibias_pwl i1=50n

rinr  vin0  vin_r 1k
xr    vdd   0     en  ib_r  vin_r  gate_r  fb_r  pleat_drive
xldr  gate_r fb_r vdd  0  pleat_load
xibr  ib_r  0     pleat_ibias_pwl i1=0 iramp=5u

* Power-up: VDD from 0 at 1 us over 1 us (vdd1) and over 10 us (vdd10),
* EN tied to the macro's own VDD.
*   1z 1l 1b  1 us ramp: IBIAS 0, 50 nA, 5 uA (b must wake)
*   tz tl tb  10 us ramp: the same
vdp1  vdd1  0     pwl(0 0  1u 0  2u {vdd})
vdp10 vdd10 0     pwl(0 0  1u 0  11u {vdd})

rin1z vin0  vin_1z 1k
x1z   vdd1  0     vdd1  ib_1z  vin_1z  gate_1z  fb_1z  pleat_drive
xld1z gate_1z fb_1z vdd1  0  pleat_load
xib1z ib_1z 0     pleat_ibias_pwl i0=0 i1=0

rin1l vin0  vin_1l 1k
x1l   vdd1  0     vdd1  ib_1l  vin_1l  gate_1l  fb_1l  pleat_drive
xld1l gate_1l fb_1l vdd1  0  pleat_load
xib1l ib_1l 0     pleat_ibias_pwl i0=50n i1=50n

rin1b vin0  vin_1b 1k
x1b   vdd1  0     vdd1  ib_1b  vin_1b  gate_1b  fb_1b  pleat_drive
xld1b gate_1b fb_1b vdd1  0  pleat_load
xib1b ib_1b 0     pleat_ibias_pwl i0=5u i1=5u

rintz vin0  vin_tz 1k
xtz   vdd10 0     vdd10 ib_tz  vin_tz  gate_tz  fb_tz  pleat_drive
xldtz gate_tz fb_tz vdd10 0  pleat_load
xibtz ib_tz 0     pleat_ibias_pwl i0=0 i1=0

rintl vin0  vin_tl 1k
xtl   vdd10 0     vdd10 ib_tl  vin_tl  gate_tl  fb_tl  pleat_drive
xldtl gate_tl fb_tl vdd10 0  pleat_load
xibtl ib_tl 0     pleat_ibias_pwl i0=50n i1=50n

rintb vin0  vin_tb 1k
xtb   vdd10 0     vdd10 ib_tb  vin_tb  gate_tb  fb_tb  pleat_drive
xldtb gate_tb fb_tb vdd10 0  pleat_load
xibtb ib_tb 0     pleat_ibias_pwl i0=5u i1=5u

.save v(vdd) v(vdd1) v(vdd10) v(ib_z)
.save v(gate_z) v(gate_l) v(gate_r)
.save v(gate_1z) v(gate_1l) v(gate_1b) v(gate_tz) v(gate_tl) v(gate_tb)
.save v(xz.enq) v(xl.enq) v(x1z.enq) v(x1l.enq) v(xtz.enq) v(xtl.enq)

.control
set num_threads=1
tran 10n 60u 0 20n

* start state, just before EN rises
meas tran start_gate_v find v(gate_z) at=11.99u
meas tran start_pin_v  find v(ib_z)   at=11.99u

* settled, 26 to 28 us after EN rises
meas tran vdd_v   avg v(vdd)    from=38u to=40u
meas tran gz      avg v(gate_z) from=38u to=40u
meas tran gl      avg v(gate_l) from=38u to=40u
let zero_below_vdd_mv = 1e3*(vdd_v - gz)
let low_below_vdd_mv  = 1e3*(vdd_v - gl)
let gate_below_vdd_mv = max(zero_below_vdd_mv, low_below_vdd_mv)

* deepest excursion below VDD after EN rises
let en_high = (time gt 12u)*(time lt 40u)
let zero_dip_mv = 1e3*vecmax(en_high*(v(vdd) - v(gate_z)))
let low_dip_mv  = 1e3*vecmax(en_high*(v(vdd) - v(gate_l)))

* Power-up: deepest excursion below the ramping VDD once VDD is above 2 V.
* Below that the clamp is too weak to pull the gate's load up at the ramp's
* rate, a lag of up to ~150 mV at 1.2 V of a 1 us ramp with no enable at
* all; up_enq_max_v, the qualified enable's peak over the whole ramp, shows
* any enable there.
let up1  = v(vdd1)  gt 2.0
let up10 = v(vdd10) gt 2.0
let up1_zero_dip_mv  = 1e3*vecmax(up1*(v(vdd1) - v(gate_1z)))
let up1_low_dip_mv   = 1e3*vecmax(up1*(v(vdd1) - v(gate_1l)))
let up10_zero_dip_mv = 1e3*vecmax(up10*(v(vdd10) - v(gate_tz)))
let up10_low_dip_mv  = 1e3*vecmax(up10*(v(vdd10) - v(gate_tl)))
let up_lag_mv = 1e3*max(vecmax(v(vdd1) - v(gate_1z)), vecmax(v(vdd10) - v(gate_tz)))
let up_enq_max_v = max(max(vecmax(v(x1z.enq)), vecmax(v(x1l.enq))), max(vecmax(v(xtz.enq)), vecmax(v(xtl.enq))))
let edge_enq_max_v = max(vecmax(en_high*v(xz.enq)), vecmax(en_high*v(xl.enq)))
let edge_dip_mv = max(zero_dip_mv, low_dip_mv)
let up_dip_mv   = max(max(up1_zero_dip_mv, up1_low_dip_mv), max(up10_zero_dip_mv, up10_low_dip_mv))
let worst_below_vdd_mv = max(edge_dip_mv, up_dip_mv)

* ramp: each time the gate leaves the parked level (VDD - 0.5 V) counts once
let away = v(gate_r) lt (vdd_v - 0.5)
let n = length(away)
let leave = away[1,n-1] - away[0,n-2]
let release_count = mean(leave gt 0)*(n-1)
let parked = vdd_v - 0.5
meas tran t_rel when v(gate_r)=$&parked fall=1
let release_ibias_ua = (t_rel - 12u)/40u*5
meas tran ramp_gate_v find v(gate_r) at=60u
meas tran ramp_max max v(gate_r) from=55u to=60u
meas tran ramp_min min v(gate_r) from=55u to=60u
let ramp_ripple_mv = 1e3*(ramp_max - ramp_min)

* power-up with the reference on: each wakes to the ramp case's level;
* time of the last exit from +-20 mV after its ramp ends
meas tran g1b find v(gate_1b) at=60u
meas tran gtb find v(gate_tb) at=60u
let up_live = (abs(g1b - ramp_gate_v) lt 0.02)*(abs(gtb - ramp_gate_v) lt 0.02)
let bad1b = abs(v(gate_1b) - g1b) gt 0.02
let badtb = abs(v(gate_tb) - gtb) gt 0.02
let up1_wake_us  = (vecmax(time*bad1b) - 2u)*1e6
let up10_wake_us = (vecmax(time*badtb) - 11u)*1e6

echo "worst_below_vdd_mv = $&worst_below_vdd_mv"
echo "edge_dip_mv = $&edge_dip_mv"
echo "up_dip_mv = $&up_dip_mv"
echo "zero_dip_mv = $&zero_dip_mv"
echo "low_dip_mv = $&low_dip_mv"
echo "up1_zero_dip_mv = $&up1_zero_dip_mv"
echo "up1_low_dip_mv = $&up1_low_dip_mv"
echo "up10_zero_dip_mv = $&up10_zero_dip_mv"
echo "up10_low_dip_mv = $&up10_low_dip_mv"
echo "up_lag_mv = $&up_lag_mv"
echo "up_enq_max_v = $&up_enq_max_v"
echo "edge_enq_max_v = $&edge_enq_max_v"
echo "gate_below_vdd_mv = $&gate_below_vdd_mv"
echo "zero_below_vdd_mv = $&zero_below_vdd_mv"
echo "low_below_vdd_mv = $&low_below_vdd_mv"
echo "release_ibias_ua = $&release_ibias_ua"
echo "release_count = $&release_count"
echo "ramp_gate_v = $&ramp_gate_v"
echo "ramp_ripple_mv = $&ramp_ripple_mv"
echo "up_live = $&up_live"
echo "up1_wake_us = $&up1_wake_us"
echo "up10_wake_us = $&up10_wake_us"
echo "start_gate_v = $&start_gate_v"
echo "start_pin_v = $&start_pin_v"
.endc
.end
