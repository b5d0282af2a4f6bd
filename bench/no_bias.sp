*------------------------------------------------------------------------------
* no_bias.sp   Gate parked while EN is high and IBIAS is missing
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice

* The chip's reference is on at the operating point, stops during the power-down
* (its pin is left low, the hardest start for the detection) and stays off (case
* zero) or at 1 % of nominal (case low) when EN rises; case ramp brings it back
* from 0 to 5 uA over 40 us with EN high.
.subckt pleat_ibias_pwl IBIAS VSS i1=0 iramp=0
vddi  vddi  VSS   3.3
iref  vddi  nref  pwl(0 5u  1.5u 5u  2u {i1}  12u {i1}  52u {i1+iramp})
xmr   nref  nref  VSS  VSS  sg13_hv_nmos w=4u l=2u
xmo   IBIAS nref  VSS  VSS  sg13_hv_nmos w=4u l=2u
.ends pleat_ibias_pwl

* supply, enable (falls at 1 us, rises at 12 us) and input
vdd   vdd   0     {vdd}
ven   en0   0     pwl(0 {vdd}  1u {vdd}  1.002u 0  12u 0  12.002u {vdd})
ren   en0   en    1k
vin   vin0  0     0.2

* case zero: IBIAS 0
rin0  vin0  vin_z 1k
xz    vdd   0     en  ib_z  vin_z  gate_z  fb_z  pleat_drive
xldz  gate_z fb_z vdd  0  pleat_load
xibz  ib_z  0     pleat_ibias_pwl i1=0

* case low: IBIAS 50 nA
rin1  vin0  vin_l 1k
xl    vdd   0     en  ib_l  vin_l  gate_l  fb_l  pleat_drive
xldl  gate_l fb_l vdd  0  pleat_load
xibl  ib_l  0     pleat_ibias_pwl i1=50n

* case ramp: IBIAS 0 to 5 uA from 12 to 52 us
rin2  vin0  vin_r 1k
xr    vdd   0     en  ib_r  vin_r  gate_r  fb_r  pleat_drive
xldr  gate_r fb_r vdd  0  pleat_load
xibr  ib_r  0     pleat_ibias_pwl i1=0 iramp=5u

.save v(vdd) v(en) v(gate_z) v(gate_l) v(gate_r) v(ib_z)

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

* deepest excursion after EN rises
let en_high = (time gt 12u) * (time lt 40u)
let zero_dip_mv = 1e3*vecmax(en_high*(v(vdd) - v(gate_z)))
let low_dip_mv  = 1e3*vecmax(en_high*(v(vdd) - v(gate_l)))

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

echo "gate_below_vdd_mv = $&gate_below_vdd_mv"
echo "zero_below_vdd_mv = $&zero_below_vdd_mv"
echo "low_below_vdd_mv = $&low_below_vdd_mv"
echo "zero_dip_mv = $&zero_dip_mv"
echo "low_dip_mv = $&low_dip_mv"
echo "release_ibias_ua = $&release_ibias_ua"
echo "release_count = $&release_count"
echo "ramp_gate_v = $&ramp_gate_v"
echo "ramp_ripple_mv = $&ramp_ripple_mv"
echo "start_gate_v = $&start_gate_v"
echo "start_pin_v = $&start_pin_v"
.endc
.end
