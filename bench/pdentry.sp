* pdentry: power-down entry from gate {vg} (finding R9: the sink driver and CB let go before the clamp)
* EN falls at 1 us (2 ns edge). park_us: from the EN edge to GATE within 50 mV of VDD.
* peak_idd_ma: the largest current the macro draws from VDD during entry (the clamp charging the gate,
* and any fight between the clamp and the sink). y_over_vdd_mv, zdrv_min_mv, x_over_vdd_mv: how far the
* internal nodes are kicked beyond the rails.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
xib ibias 0 pleat_ibias
xsv vin gate pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-1.0}
.save v(gate) i(vdd) v(vdd) v(xdut.y) v(xdut.zdrv) v(xdut.xcore.x) v(xdut.cb)
.control
set num_threads=1
tran 1n 4u 0 2n
let late = time gt 1u
let vd = v(vdd)
let away = late * (abs(v(gate) - vd) gt 0.05)
let park_us = (vecmax(time*away) - 1u)*1e6
let peak_idd_ma = vecmax(-i(vdd)*late)*1e3
let y_over_vdd_mv = vecmax((v(xdut.y) - vd)*late)*1e3
let x_over_vdd_mv = vecmax((v(xdut.xcore.x) - vd)*late)*1e3
let zdrv_min_mv = vecmin(v(xdut.zdrv) + 10*(1-late))*1e3
echo "park_us = $&park_us"
echo "peak_idd_ma = $&peak_idd_ma"
echo "y_over_vdd_mv = $&y_over_vdd_mv"
echo "x_over_vdd_mv = $&x_over_vdd_mv"
echo "zdrv_min_mv = $&zdrv_min_mv"
.endc
.end
