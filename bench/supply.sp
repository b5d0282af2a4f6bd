* supply: enabled supply current of the whole macro at gate {vg}, and start-up from the dead bias state
* DUT 1 runs enabled from its operating point (the servo sets VIN there, then holds it); its VDD current,
* IBIAS included (the bench's NMOS mirror draws it out of the pin), is averaged over the last 2 us of 10 us.
* DUT 2 gets the same VIN but starts from the dead bias state of finding R6: its operating point is
* the power-down state (every bias line parked at its rail, no current), and EN rises at 0.5 us; with no
* start-up the lines would stay there. live = 1 if its GATE is within 20 mV of vg at 10 us.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd1 vdd1 0 {vdd}
xdut1 vdd1 0 vdd1 ib1 vin gate1 fb1 pleat_drive
xld1 gate1 fb1 vdd1 0 pleat_load
xib1 ib1 0 pleat_ibias
xsv vin gate1 pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-1.0}
vdd2 vdd2 0 {vdd}
ven2 en2 0 pwl(0 0 0.5u 0 0.502u {vdd})
xdut2 vdd2 0 en2 ib2 vin gate2 fb2 pleat_drive
xld2 gate2 fb2 vdd2 0 pleat_load
xib2 ib2 0 pleat_ibias
* vg as a vector for the .control lines
vvg vgref 0 {vg}
.save v(gate1) v(gate2) i(vdd1) v(vin) v(vgref)
.control
set num_threads=1
tran 5n 10u
meas tran iavg avg i(vdd1) from=8u to=10u
meas tran vg1 find v(gate1) at=10u
meas tran vg2 find v(gate2) at=10u
meas tran vg2s find v(gate2) at=0.49u
meas tran vgv find v(vgref) at=0
let idd_ua = -iavg*1e6
let live = abs(vg2 - vgv) lt 0.02
let gate_err_mv = (vg1 - vgv)*1e3
let dead_start_gate_v = vg2s
echo "idd_ua = $&idd_ua"
echo "live = $&live"
echo "gate_err_mv = $&gate_err_mv"
echo "dead_start_gate_v = $&dead_start_gate_v"
.endc
.end
