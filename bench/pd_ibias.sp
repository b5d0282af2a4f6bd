* pd_ibias: power-down current with the bench bias current still on (finding R8)
* The chip's reference keeps sinking 5 uA from the IBIAS pin; the macro opens the pin path.
* The macro starts enabled at gate 1.8 V from a true operating point, EN falls at 1 us, and the
* power-down is held for 60 us; every node is held to a rail in power-down, so this is far more than
* five time constants. ipd_ibias_na is the VDD current averaged over 50..60 us, drift_pct the change
* against 40..50 us. The start state is the gate and the enable before the fall.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
* the bench's bias current is on
xib ibias 0 pleat_ibias
xsv vin gate pleat_servo vg=1.8
.nodeset v(xsv.nsv)=0.8
.save v(gate) i(vdd) v(en)
.control
set num_threads=1
tran 10n 60u 0 200n
meas tran i1 avg i(vdd) from=40u to=50u
meas tran i2 avg i(vdd) from=50u to=60u
meas tran g0 find v(gate) at=0.99u
meas tran gpd find v(gate) at=60u
let ipd_ibias_na = -i2*1e9
let drift_pct = 100*abs(i2 - i1)/max(abs(i2), 1e-15)
let start_gate_v = g0
let pd_gate_v = gpd
echo "ipd_ibias_na = $&ipd_ibias_na"
echo "drift_pct = $&drift_pct"
echo "start_gate_v = $&start_gate_v"
echo "pd_gate_v = $&pd_gate_v"
.endc
.end
