*------------------------------------------------------------------------------
* pd_ibias.sp   Power-down current, bench bias current still on
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* supply; macro current read apart from its enable driver
vdd    vdd    0      {vdd}
vmac   vdd    vddm   0

* enable: high, falling at 1 us (2 ns edge) through the driver
ven    ens    0      pwl(0 {vdd}  1u {vdd}  1.002u 0)
xen    ens    en     vdd  0  pleat_en

* macro and load, gate 1.8 V before the fall
xdut   vddm   0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vddm  0  pleat_load
xsv    vsv    gate   pleat_servo vg=1.8
rin    vsv    vin    1k
.nodeset v(xsv.nsv)=0.8
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* bias current on: the macro opens the pin path (R8)
xib    ibias  0      pleat_ibias

.save v(gate) i(vmac) v(en)

.control
set num_threads=1

* every node is held to a rail in power-down:
* 60 us is far more than five time constants
tran 10n 60u 0 200n
meas tran i1   avg  i(vmac)  from=40u to=50u
meas tran i2   avg  i(vmac)  from=50u to=60u
meas tran g0   find v(gate)  at=0.99u
meas tran gpd  find v(gate)  at=60u
let ipd_ibias_na = i2*1e9
let drift_pct    = 100*abs(i2 - i1)/max(abs(i2), 1e-15)
let start_gate_v = g0
let pd_gate_v    = gpd
echo "ipd_ibias_na = $&ipd_ibias_na"
echo "drift_pct = $&drift_pct"
echo "start_gate_v = $&start_gate_v"
echo "pd_gate_v = $&pd_gate_v"
.endc
.end
