* rout: DC output resistance at gate {vg}, sourcing and sinking 200 uA
* First the servo finds VIN for vg with no load current; then VIN is frozen at that value and the
* servo is taken out (issue case: a servo left in a dc analysis would cancel the very error measured),
* and a current of -200..+200 uA is forced into GATE. rout_src_ohm: the buffer sources 200 uA
* (current drawn out of GATE); rout_snk_ohm: it sinks 200 uA. rout_ohm is the larger.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
.param frz=0 vfix=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
xib ibias 0 pleat_ibias
xsv vsv gate pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-1.0}
bvin vin 0 v = {frz} > 0.5 ? {vfix} : v(vsv)
iforce 0 gate dc 0
.control
set num_threads=1
op
let vin0 = v(vin)
let g00 = v(gate)
alterparam frz=1
alterparam vfix=$&vin0
reset
dc iforce -200u 200u 10u
* the sweep's points: index 0 is -200 uA, 20 is 0, 40 is +200 uA
let gsrc = v(gate)[0]
let g0 = v(gate)[20]
let gsnk = v(gate)[40]
let rout_src_ohm = abs(g0 - gsrc)/200u
let rout_snk_ohm = abs(gsnk - g0)/200u
let rout_ohm = max(rout_src_ohm, rout_snk_ohm)
let frozen_err_mv = 1e3*(g0 - op1.g00)
echo "rout_src_ohm = $&rout_src_ohm"
echo "rout_snk_ohm = $&rout_snk_ohm"
echo "rout_ohm = $&rout_ohm"
echo "frozen_err_mv = $&frozen_err_mv"
.endc
.end
