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

* The probes name the schematic's instances: once the core is
* drawn, this bench runs on the schematic.

.control
set num_threads=1
op
let m_mp2 = 1e3*(abs(@n.xdut.xcore.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp2.nsg13_hv_pmos[vdss]))
echo "margin_mp2_mv = $&m_mp2"
let m_mnx = 1e3*(abs(@n.xdut.xcore.xmnx.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmnx.nsg13_hv_nmos[vdss]))
echo "margin_mnx_mv = $&m_mnx"
let m_mnf = 1e3*(abs(@n.xdut.xcore.xmnf.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmnf.nsg13_hv_nmos[vdss]))
echo "margin_mnf_mv = $&m_mnf"
let m_mpf = 1e3*(abs(@n.xdut.xcore.xmpf.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmpf.nsg13_hv_pmos[vdss]))
echo "margin_mpf_mv = $&m_mpf"
let m_mp1 = 1e3*(abs(@n.xdut.xcore.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp1.nsg13_hv_pmos[vdss]))
echo "margin_mp1_mv = $&m_mp1"
let m_mn1 = 1e3*(abs(@n.xdut.xcore.xmn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn1.nsg13_hv_nmos[vdss]))
echo "margin_mn1_mv = $&m_mn1"
let m_mpc = 1e3*(abs(@n.xdut.xinv.xmpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xinv.xmpc.nsg13_hv_pmos[vdss]))
echo "margin_mpc_mv = $&m_mpc"
let m_mnc = 1e3*(abs(@n.xdut.xinv.xmnc.nsg13_hv_nmos[vds]) - abs(@n.xdut.xinv.xmnc.nsg13_hv_nmos[vdss]))
echo "margin_mnc_mv = $&m_mnc"
let worst_margin_mv = m_mp2
let worst_margin_mv = min(worst_margin_mv, m_mnx)
let worst_margin_mv = min(worst_margin_mv, m_mnf)
let worst_margin_mv = min(worst_margin_mv, m_mpf)
let worst_margin_mv = min(worst_margin_mv, m_mp1)
let worst_margin_mv = min(worst_margin_mv, m_mn1)
let worst_margin_mv = min(worst_margin_mv, m_mpc)
let worst_margin_mv = min(worst_margin_mv, m_mnc)
echo "worst_margin_mv = $&worst_margin_mv"
.endc
.end
