*------------------------------------------------------------------------------
* shift.sp   Level shift at gate 1.8 V against the nominal
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro, load, bias
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias

* servo through 1 kOhm, acting in the operating point
xsv    vsv    gate   pleat_servo vg=1.8
rin    vsv    vin    1k
.nodeset v(xsv.nsv)=0.8
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* nominal shift (netlist/pleat_drive.spice), untrimmed
vnom   vnom   0      {pleat_vshift}

.save v(gate) v(vin) v(vnom)

.control
set num_threads=1
tran 10n 2u
meas tran g  find v(gate) at=2u
meas tran vi find v(vin)  at=2u
meas tran vn find v(vnom) at=2u
let shift_v = g - vi
let err_mv  = 1e3*(shift_v - vn)
echo "shift_v = $&shift_v"
echo "err_mv = $&err_mv"
.endc
.end
