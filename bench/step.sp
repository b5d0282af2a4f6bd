* step: the whole buffer, gate stepped 1.2 -> 2.4 -> 1.2 V through the input
* The input enters through 1 kOhm with 2 ns edges, offset by the follower's nominal level
* shift (pleat_vshift, netlist/pleat_drive.spice), as the specification's make typ states.
* Prints the 20-80 % slew of each edge, measured between the levels the gate actually
* settles at, the slower one as slew_vus, and the overshoot past each settled level.
.include netlist/pleat_drive.spice
.include bench/load.spice
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
xib ibias 0 pleat_ibias
vstep vs 0 pulse({1.2-pleat_vshift} {2.4-pleat_vshift} 2u 2n 2n 4u 20u)
rin vs vin 1k
.save v(gate) i(vdd)
.control
set num_threads=1
tran 1n 10u
meas tran vlo find v(gate) at=1.99u
meas tran vhi find v(gate) at=5.99u
meas tran vlo2 find v(gate) at=9.99u
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
let w20 = vlo2 + 0.8*(vhi - vlo2)
let w80 = vlo2 + 0.2*(vhi - vlo2)
meas tran tr20 when v(gate)=v20 rise=1 from=2u to=6u
meas tran tr80 when v(gate)=v80 rise=1 from=2u to=6u
meas tran tf20 when v(gate)=w20 fall=1 from=6u to=10u
meas tran tf80 when v(gate)=w80 fall=1 from=6u to=10u
meas tran vmaxr max v(gate) from=2u to=6u
meas tran vminf min v(gate) from=6u to=10u
let slew_rise_vus = (v80 - v20)/(tr80 - tr20)/1e6
let slew_fall_vus = (w20 - w80)/(tf80 - tf20)/1e6
let slew_vus = slew_rise_vus
if slew_fall_vus < slew_rise_vus
  let slew_vus = slew_fall_vus
end
let overshoot_rise_mv = (vmaxr - vhi)*1e3
let overshoot_fall_mv = (vlo2 - vminf)*1e3
let vgate_lo_v = vlo
let vgate_hi_v = vhi
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "slew_vus = $&slew_vus"
echo "overshoot_rise_mv = $&overshoot_rise_mv"
echo "overshoot_fall_mv = $&overshoot_fall_mv"
echo "vgate_lo_v = $&vgate_lo_v"
echo "vgate_hi_v = $&vgate_hi_v"
.endc
.end
