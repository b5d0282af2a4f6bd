*------------------------------------------------------------------------------
* pd.sp   Power-down current, bench bias current off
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

* bias current on while enabled, off from 1.1 us: the reference
* stops and its mirror's gate is pulled to VSS
* With no bias current and EN high the operating point has no
* defined state (finding F4) and falls back to a transient one.
vddi   vddi   0      3.3
iref   vddi   nref   pwl(0 5u  1.1u 5u  1.12u 0)
xmr    nref   nref   0  0  sg13_hv_nmos  w=4u  l=2u
xmo    ibias  nref   0  0  sg13_hv_nmos  w=4u  l=2u
voff   off    0      pwl(0 0  1.1u 0  1.12u 3.3)
xmoff  nref   off    0  0  sg13_hv_nmos  w=1u  l=0.5u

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
let ipd_na       = i2*1e9
let drift_pct    = 100*abs(i2 - i1)/max(abs(i2), 1e-15)
let start_gate_v = g0
let pd_gate_v    = gpd
echo "ipd_na = $&ipd_na"
echo "drift_pct = $&drift_pct"
echo "start_gate_v = $&start_gate_v"
echo "pd_gate_v = $&pd_gate_v"
.endc
.end
