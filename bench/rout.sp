*------------------------------------------------------------------------------
* rout.sp   DC output resistance, sourcing and sinking 200 uA
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* Solver: ngspice's default one, as a chip team simulates the macro
* (the sign-off sets KLU for the other decks).
.options sparse

* frz  0: the servo finds VIN at zero load
*      1: VIN frozen at vfix, servo out
* A servo left in the dc sweep would cancel the error measured.
.param frz=0 vfix=0

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro, load, bias, forced gate current
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias
iforce 0      gate   dc 0

* input through 1 kOhm, from the servo or frozen; the servo's output
* bounded to what a real driver reaches (unbounded, the DC equations
* have roots far outside the rails)
xsv    vsv    gate   pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-pleat_vshift} v(vin)={vg-pleat_vshift}
+        v(gate)={vg} v(fb)={vg}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
bvin   vs     0      v = {frz} > 0.5 ? {vfix} : max(-0.5, min({vdd}+0.5, v(vsv)))
rin    vs     vin    1k

* level check
vref   vgref  0      {vg}

.control
set num_threads=1

* input for vg at zero load
op
let vin0 = v(vs)
let g00  = v(gate)
let level_err_mv = 1e3*(v(gate) - v(vgref))
alterparam frz=1
alterparam vfix=$&vin0
reset

* -200 uA (index 0, sourcing) to +200 uA (index 40, sinking)
dc iforce -200u 200u 10u
let gsrc = v(gate)[0]
let g0   = v(gate)[20]
let gsnk = v(gate)[40]
let rout_src_ohm  = abs(g0 - gsrc)/200u
let rout_snk_ohm  = abs(gsnk - g0)/200u
let rout_ohm      = max(rout_src_ohm, rout_snk_ohm)
let frozen_err_mv = 1e3*(g0 - op1.g00)
let sweep_err_mv  = 1e3*(g0 - v(vgref)[20])
echo "level_err_mv = $&op1.level_err_mv"
echo "frozen_err_mv = $&frozen_err_mv"

* The resistance counts only at the level: a run whose operating
* point lands elsewhere is void (bench/check_log.py).
if abs(op1.level_err_mv) gt 1 or abs(sweep_err_mv) gt 1
  echo "rout: operating point off the level ($&op1.level_err_mv mV, sweep $&sweep_err_mv mV)"
else
  echo "rout_src_ohm = $&rout_src_ohm"
  echo "rout_snk_ohm = $&rout_snk_ohm"
  echo "rout_ohm = $&rout_ohm"
end
.endc
.end
