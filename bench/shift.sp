* shift: the follower's level shift V(GATE) - V(VIN) at gate 1.8 V against the nominal pleat_vshift
* (netlist/pleat_drive.spice); untrimmed. signoff runs it once per mismatch sample (fixed seeds).
* The servo sets VIN in the operating point and holds it; a 2 us transient then settles the gate.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
xib ibias 0 pleat_ibias
xsv vin gate pleat_servo vg=1.8
.nodeset v(xsv.nsv)=0.8
vnom vnom 0 {pleat_vshift}
.save v(gate) v(vin) v(vnom)
.control
set num_threads=1
tran 10n 2u
meas tran g find v(gate) at=2u
meas tran vi find v(vin) at=2u
meas tran vn find v(vnom) at=2u
let shift_v = g - vi
let err_mv = 1e3*(shift_v - vn)
echo "shift_v = $&shift_v"
echo "err_mv = $&err_mv"
.endc
.end
