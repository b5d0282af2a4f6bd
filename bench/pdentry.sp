*------------------------------------------------------------------------------
* pdentry.sp   Power-down entry: park time, supply peak, kicks
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* Solver: the default one with a smaller gmin and a shunt on every node; KLU, which the
* sign-off sets for the other decks, fell back to transient operating points here.
.options sparse gmin=1e-15 rshunt=1e15

* supply; macro current read apart from its enable driver
vdd    vdd    0      {vdd}
vmac   vdd    vddm   0

* enable: high, falling at 1 us (2 ns edge) through the driver
ven    ens    0      pwl(0 {vdd}  1u {vdd}  1.002u 0)
xen    ens    en     vdd  0  pleat_en

* macro, load, bias
xdut   vddm   0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vddm  0  pleat_load
xib    ibias  0      pleat_ibias

* servo through 1 kOhm, acting in the operating point
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
.nodeset v(xsv.nsv)={vg-1.0}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

.save v(gate) i(vmac) v(vddm) v(xdut.y) v(xdut.zdrv) v(xdut.xcore.x) v(xdut.cb)

.control
set num_threads=1
tran 1n 4u 0 2n
let late = time gt 1u
let vd   = v(vddm)

* GATE within 50 mV of VDD
let away    = late*(abs(v(gate) - vd) gt 0.05)
let park_us = (vecmax(time*away) - 1u)*1e6

* supply peak and kicks beyond the rails
let peak_idd_ma   = vecmax(i(vmac)*late)*1e3
let y_over_vdd_mv = vecmax((v(xdut.y) - vd)*late)*1e3
let x_over_vdd_mv = vecmax((v(xdut.xcore.x) - vd)*late)*1e3
let zdrv_min_mv   = vecmin(v(xdut.zdrv) + 10*(1-late))*1e3

echo "park_us = $&park_us"
echo "peak_idd_ma = $&peak_idd_ma"
echo "y_over_vdd_mv = $&y_over_vdd_mv"
echo "x_over_vdd_mv = $&x_over_vdd_mv"
echo "zdrv_min_mv = $&zdrv_min_mv"
.endc
.end
