*------------------------------------------------------------------------------
* kick.sp   10 mV input kick while the gate sources DC current
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* iload  DC current drawn out of GATE (the buffer sources it)
.param iload=400u vg=1.2

* supply; enable held high through the driver
vdd   vdd   0     {vdd}
ven   en0   0     {vdd}
xen   en0   en    vdd  0  pleat_en

* macro, load, bias, DC gate current
xdut  vdd   0     en  ibias  vin  gate  fb  pleat_drive
xld   gate  fb    vdd  0  pleat_load
xib   ibias 0     pleat_ibias
iload gate  0     {iload}

* servo sets the input in the operating point and holds it;
* the kick rides on it, through 1 kOhm
xsv   vsv   gate  pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-1.0} v(gate)={vg} v(fb)={vg}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
vkick vs    vsv   pwl(0 0  1u 0  1.002u 10m  1.1u 10m  1.102u 0)
rin   vs    vin   1k

* level check
vref   vgref  0      {vg}

.save v(gate) v(vgref)

.control
set num_threads=1
tran 0.1n 3u

* ringing just after the kick and 1.5 us later
meas tran early_max max v(gate) from=1.15u to=1.45u
meas tran early_min min v(gate) from=1.15u to=1.45u
meas tran late_max  max v(gate) from=2.65u to=2.95u
meas tran late_min  min v(gate) from=2.65u to=2.95u
let early_pp_mv = 1e3*(early_max - early_min)
let late_pp_mv = 1e3*(late_max - late_min)
let decay_ratio = late_pp_mv/early_pp_mv
meas tran g0 find v(gate) at=0.99u
let level_err_mv = 1e3*(g0 - v(vgref)[0])
echo "level_err_mv = $&level_err_mv"
echo "early_pp_mv = $&early_pp_mv"
echo "decay_ratio = $&decay_ratio"

* The ringing counts only from the intended level.
if abs(level_err_mv) gt 5
  echo "kick: gate $&level_err_mv mV off its level before the kick"
else
  echo "late_pp_mv = $&late_pp_mv"
end
.endc
.end
