*------------------------------------------------------------------------------
* follower_op.sp   Operating point of the follower: gm2, ro2, headroom
*------------------------------------------------------------------------------
* corner.spice: models, temperature, vdd and the gate level vg,
* written by tools/datasheet.py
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

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro, load, bias
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias

* servo through 1 kOhm, acting in the operating point
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
.nodeset v(xsv.nsv)={vg-1.0}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
vref   vgref  0      {vg}

.control
set num_threads=1
op

* follower MP2: gm2, ro2 and the published bound on Cc,
* CL the gate's budget of 16.5 pF (R5)
let gm2_us    = 1e6*@n.xdut.xcore.xmp2.nsg13_hv_pmos[gm]
let gds2      = @n.xdut.xcore.xmp2.nsg13_hv_pmos[gds]
let ro2_kohm  = 1e-3/gds2
let gain2     = gm2_us*1e-6/gds2
let cl_pf     = 16.5
let cc_min_pf = cl_pf/gain2
let id2_ua    = 1e6*abs(@n.xdut.xcore.xmp2.nsg13_hv_pmos[ids])
let vsg2_v    = v(gate) - v(vin)

* nodes of the fold and the bias, V
let x_v       = v(xdut.xcore.x)
let y_v       = v(xdut.y)
let zdrv_v    = v(xdut.zdrv)
let vcn_v     = v(xdut.vcn)
let vbp_v     = v(xdut.vbp)
let vin_v     = v(vin)
let vsd1_v    = v(vdd) - v(gate)
let vsg1_v    = v(vdd) - v(xdut.y)
let level_err_mv = 1e3*(v(gate) - v(vgref))

echo "level_err_mv = $&level_err_mv"
echo "gm2_us = $&gm2_us"
echo "ro2_kohm = $&ro2_kohm"
echo "gain2 = $&gain2"
echo "cc_min_pf = $&cc_min_pf"
echo "id2_ua = $&id2_ua"
echo "vsg2_v = $&vsg2_v"
echo "vin_v = $&vin_v"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
echo "zdrv_v = $&zdrv_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vsd1_v = $&vsd1_v"
echo "vsg1_v = $&vsg1_v"
.endc
.end
