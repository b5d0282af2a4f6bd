*------------------------------------------------------------------------------
* headroom.sp   VDS - VDSsat of the key devices (R4)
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
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
.nodeset v(xsv.nsv)={vg-1.0}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* Replicas: one kit device per key device, its terminals copied from
* the macro's nets, so the model's own VDSsat holds for the drawn core
* too (its extracted devices are renumbered and cannot be probed).
vref   vgref  0      {vg}
ecx    cx     0      xdut.xcore.x     0  1
ecy    cy     0      xdut.y           0  1
ecz    cz     0      xdut.zdrv        0  1
ecg    cg     0      gate             0  1
ecf    cf     0      fb               0  1
eci    ci     0      vin              0  1
ecbn   cbn    0      xdut.vbn         0  1
eccn   ccn    0      xdut.vcn         0  1
ecbp   cbp    0      xdut.vbp         0  1
ecpc   cpc    0      xdut.xinv.vbpc   0  1
ecnc   cnc    0      xdut.xinv.vbnc   0  1

* sizes as in the cells (xschem/fvf_core.sch, xschem/cm_inverter.sch)
xrmp2  cx     ci     cf     cf   sg13_hv_pmos w=6u  l=1u   ng=6
xrmnx  cx     cbn    0      0    sg13_hv_nmos w=22u l=2u   ng=4
xrmnf  cz     ccn    cx     0    sg13_hv_nmos w=18u l=0.5u ng=6
xrmpf  cy     cbp    vdd    vdd  sg13_hv_pmos w=30u l=2u   ng=5
xrmp1  cg     cy     vdd    vdd  sg13_hv_pmos w=20u l=0.5u ng=10
xrmn1  cg     cz     0      0    sg13_hv_nmos w=4u  l=0.5u ng=2
xrmpc  cz     cpc    cy     vdd  sg13_hv_pmos w=4u  l=1u   ng=1
xrmnc  cy     cnc    cz     0    sg13_hv_nmos w=4u  l=0.5u ng=1

.control
set num_threads=1
op

* VDS - VDSsat of each, mV
let m_mp2 = 1e3*(abs(@n.xrmp2.nsg13_hv_pmos[vds]) - abs(@n.xrmp2.nsg13_hv_pmos[vdss]))
let m_mnx = 1e3*(abs(@n.xrmnx.nsg13_hv_nmos[vds]) - abs(@n.xrmnx.nsg13_hv_nmos[vdss]))
let m_mnf = 1e3*(abs(@n.xrmnf.nsg13_hv_nmos[vds]) - abs(@n.xrmnf.nsg13_hv_nmos[vdss]))
let m_mpf = 1e3*(abs(@n.xrmpf.nsg13_hv_pmos[vds]) - abs(@n.xrmpf.nsg13_hv_pmos[vdss]))
let m_mp1 = 1e3*(abs(@n.xrmp1.nsg13_hv_pmos[vds]) - abs(@n.xrmp1.nsg13_hv_pmos[vdss]))
let m_mn1 = 1e3*(abs(@n.xrmn1.nsg13_hv_nmos[vds]) - abs(@n.xrmn1.nsg13_hv_nmos[vdss]))
let m_mpc = 1e3*(abs(@n.xrmpc.nsg13_hv_pmos[vds]) - abs(@n.xrmpc.nsg13_hv_pmos[vdss]))
let m_mnc = 1e3*(abs(@n.xrmnc.nsg13_hv_nmos[vds]) - abs(@n.xrmnc.nsg13_hv_nmos[vdss]))
let worst_margin_mv = min(min(min(m_mp2, m_mnx), min(m_mnf, m_mpf)), min(min(m_mp1, m_mn1), min(m_mpc, m_mnc)))

echo "margin_mp2_mv = $&m_mp2"
echo "margin_mnx_mv = $&m_mnx"
echo "margin_mnf_mv = $&m_mnf"
echo "margin_mpf_mv = $&m_mpf"
echo "margin_mp1_mv = $&m_mp1"
echo "margin_mn1_mv = $&m_mn1"
echo "margin_mpc_mv = $&m_mpc"
echo "margin_mnc_mv = $&m_mnc"
let level_err_mv = 1e3*(v(gate) - v(vgref))
echo "level_err_mv = $&level_err_mv"

* The margins count only at the intended level.
if abs(level_err_mv) gt 5
  echo "headroom: operating point $&level_err_mv mV off the level"
else
  echo "worst_margin_mv = $&worst_margin_mv"
end
.endc
.end
