*------------------------------------------------------------------------------
* sink_driver.sp   Peak sink current: class-AB pair against a mirror inverter
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by tools/datasheet.py
.include corner.spice
.include build/netlist/bias_mirror.spice
.include build/netlist/fvf_core.spice
.include build/netlist/cm_inverter.spice
.include build/netlist/wake_precharge.spice
.include build/netlist/pd_clamp.spice
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
.options method=gear reltol=1e-4

* Comparison fixture: the published current-mirror inverter. A copy
* of MP1 / 10 senses Y; its current, mirrored, is taken from a
* reference IREF; ZDRV is the diode of the rest, which MN1 mirrors
* (MN1 / 6). Peak sink current: 6 x IREF. Not part of the macro.
.subckt cm_mirror_inverter VDD VSS Y ZDRV iref=5u
xms    ns     Y      VDD  VDD  sg13_hv_pmos  w=2u     l=0.5u  ng=1
xmd    ns     ns     VSS  VSS  sg13_hv_nmos  w=1u     l=1u    ng=1
xmm    ZDRV   ns     VSS  VSS  sg13_hv_nmos  w=1u     l=1u    ng=1
iref   VDD    ZDRV   {iref}
xmz    ZDRV   ZDRV   VSS  VSS  sg13_hv_nmos  w=0.67u  l=0.5u  ng=1
.ends cm_mirror_inverter

.param iref=5u

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro at gate 1.8 V: bias lines and Y at rest
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias
xsv    vsv    gate   pleat_servo vg=1.8
rin    vsv    vin    1k
.nodeset v(xsv.nsv)=0.8
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* bias lines copied; Y forced from its rest value up to VDD
ebn    vbn    0      xdut.vbn  0  1
ebp    vbp    0      xdut.vbp  0  1
vdy    dy     0      0
by     y      0      v = min(v(xdut.y) + v(dy), v(vdd))

* A: cm_inverter, the fold's IF (15 uA) drawn from ZDRV as in fvf_core
xa     vdd    0      vbn  vbp  0  ya  za  cm_inverter
vya    y      ya     0
ifa    za     0      15u
xmn1a  da     za     0    0    sg13_hv_nmos  w=4u  l=0.5u  ng=2
vda    da     0      2.4

* B: the current-mirror inverter
xb     vdd    0      y    zb   cm_mirror_inverter iref={iref}
xmn1b  db     zb     0    0    sg13_hv_nmos  w=4u  l=0.5u  ng=2
vdb    db     0      2.4

.control
set num_threads=1

* rest: B's IREF set so that both MN1 copies rest at A's current
* (two steps: the mirrors' output resistance bends the first)
op
let rest_a = -i(vda)
let rest_b = -i(vdb)
let iref_new = 5e-6 + (rest_a - rest_b)/6
set iref_new = "$&iref_new"
alterparam iref=$iref_new
reset
op
let iref_new = $iref_new + (-i(vda) + i(vdb))/6
set iref_new = "$&iref_new"
alterparam iref=$iref_new
reset
op
let rest_a_ua = -1e6*i(vda)
let rest_b_ua = -1e6*i(vdb)
let y_rest_v  = v(y)
let zdrv_rest_v = v(za)

* Y from rest to VDD: the drive a falling edge gives
dc vdy 0 1.5 0.01
let peak_a_ua = 1e6*vecmax(-i(vda))
let peak_b_ua = 1e6*vecmax(-i(vdb))
let zdrv_peak_a_v = vecmax(v(za))
let zdrv_peak_b_v = vecmax(v(zb))
let iref_ua = 1e6*$iref_new

echo "y_rest_v = $&op3.y_rest_v"
echo "rest_pair_ua = $&op3.rest_a_ua"
echo "rest_mirror_ua = $&op3.rest_b_ua"
echo "iref_mirror_ua = $&iref_ua"
echo "peak_pair_ua = $&peak_a_ua"
echo "peak_mirror_ua = $&peak_b_ua"
echo "zdrv_peak_pair_v = $&zdrv_peak_a_v"
echo "zdrv_peak_mirror_v = $&zdrv_peak_b_v"
.endc
.end
