*------------------------------------------------------------------------------
* supply.sp   Enabled supply current; start-up from the dead bias state
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* frz    0: both macros enabled, each servo finds its own input
*        1: macro 2's input frozen at vfix2, macro 2 starts in power-down
.param frz=0 vfix2=0

* macro 1: enabled, current read apart from its enable driver
vdd1   vdd1   0      {vdd}
vmac1  vdd1   vddm1  0
ven1   en1s   0      {vdd}
xen1   en1s   en1    vdd1  0  pleat_en
xdut1  vddm1  0      en1  ib1  vin1  gate1  fb1  pleat_drive
xld1   gate1  fb1    vddm1  0  pleat_load
xib1   ib1    0      pleat_ibias

* macro 1's servo through 1 kOhm, acting in each operating point
xsv1   vsv1   gate1  pleat_servo vg={vg}
rin1   vsv1   vin1   1k
.nodeset v(xsv1.nsv)={vg-1.0} v(xdut1.xcore.w)=0.1 v(xdut1.xcore.x)=0.37

* macro 2: EN high in the first operating point; then low, rising at 0.5 us
vdd2   vdd2   0      {vdd}
ven2   en2s   0      pwl(0 {frz > 0.5 ? 0 : vdd}  0.5u {frz > 0.5 ? 0 : vdd}  0.502u {vdd})
xen2   en2s   en2    vdd2  0  pleat_en
xdut2  vdd2   0      en2  ib2  vin2  gate2  fb2  pleat_drive
xld2   gate2  fb2    vdd2  0  pleat_load
xib2   ib2    0      pleat_ibias

* macro 2's own servo, idle once its input is frozen
bgsv2  gsv2   0      v = {frz} > 0.5 ? {vg} : v(gate2)
xsv2   vsv2   gsv2   pleat_servo vg={vg}
.nodeset v(xsv2.nsv)={vg-1.0} v(xdut2.xcore.w)=0.1 v(xdut2.xcore.x)=0.37
bvin2  vs2    0      v = {frz} > 0.5 ? {vfix2} : v(vsv2)
rin2   vs2    vin2   1k

* vg as a vector for the .control lines
vvg    vgref  0      {vg}

.save v(gate1) v(gate2) i(vmac1) v(vin1) v(vin2) v(vgref)

.control
set num_threads=1

* macro 2's own input for vg, enabled
op
let vin2_op = v(vin2)
set vin2_op = "$&vin2_op"
alterparam vfix2=$vin2_op
alterparam frz=1
reset

* macro 2 from power-down, EN rising at 0.5 us
tran 5n 10u

* macro 1: current over the last 2 us
meas tran iavg avg  i(vmac1)   from=8u to=10u
meas tran vg1  find v(gate1)   at=10u
meas tran vi1  find v(vin1)    at=10u

* macro 2: parked start, settled end
meas tran vg2s find v(gate2)   at=0.49u
meas tran vg2  find v(gate2)   at=10u
meas tran vi2  find v(vin2)    at=10u
meas tran vgv  find v(vgref)   at=0

let idd_ua            = iavg*1e6
let live              = abs(vg2 - vgv) lt 0.02
let gate_err_mv       = (vg1 - vgv)*1e3
let start_err_mv      = (vg2 - vgv)*1e3
let input_split_mv    = (vi2 - vi1)*1e3
let dead_start_gate_v = vg2s
echo "idd_ua = $&idd_ua"
echo "live = $&live"
echo "gate_err_mv = $&gate_err_mv"
echo "start_err_mv = $&start_err_mv"
echo "input_split_mv = $&input_split_mv"
echo "dead_start_gate_v = $&dead_start_gate_v"
.endc
.end
