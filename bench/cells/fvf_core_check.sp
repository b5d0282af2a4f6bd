*------------------------------------------------------------------------------
* fvf_core_check.sp   Follower core alone: shift, fold, class-AB X sink
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by make cell-checks
* (typ) or tools/crossings.py
.include corner.spice
.include build/netlist/fvf_core.spice
.options method=gear reltol=1e-4

* frz  0: the balance servos set VIN
*      1: VIN of the 1.8 V copy frozen at vfix plus the sweep dv
.param frz=0 vfix=0.8

* ideal bias lines: bias_mirror's diodes on ideal currents
vdd    vdd    0      {vdd}
ibp    vbp    0      5u
xmp0   vbp    vbp    vdd  vdd  sg13_hv_pmos  w=10u   l=2u
ibn    vdd    vbn    5u
xmn0   vbn    vbn    0    0    sg13_hv_nmos  w=4u    l=2u
icn    vdd    vcn    1.5u
xmnc   vcn    vcn    rn   0    sg13_hv_nmos  w=1.2u  l=1u
xmnt   rn     vcn    0    0    sg13_hv_nmos  w=0.9u  l=5.5u

* Y and ZDRV held where copies of MP1 and MN1 carry their
* rest currents (33 and 20 uA, cm_inverter at typ)
iyr    yr     0      33u
xmp1r  yr     yr     vdd  vdd  sg13_hv_pmos  w=20u   l=0.5u  ng=10
izr    vdd    zr     20u
xmn1r  zr     zr     0    0    sg13_hv_nmos  w=4u    l=0.5u  ng=2

* three copies at gate 1.2, 1.8 and 2.4 V; gate, FB and CB tied
* and held (loop closed, switch on)
* balance: the fold carries what the IF source gives Y, as
* cm_inverter's pair does; a servo moves VIN until it does
vdv    dv     0      0

* copy 1: gate 1.2 V
vg1    g1     0      1.2
ey1    ya1    0      yr   0    1
vay1   y1     ya1    0
ez1    za1    0      zr   0    1
vaz1   z1     za1    0
xd1    vdd    0      vin1  g1  g1  y1  z1  g1  vbn  vcn  vbp  fvf_core
bsv1   0      nsv1   i = {frz} > 0.5 ? 0 : 1e-6*(i(vay1) + i(vaz1))
rsv1   nsv1   0      1e15
.nodeset v(nsv1)=0.2
bvin1  vin1   0      v = v(nsv1)

* copy 2: gate 1.8 V
vg2    g2     0      1.8
ey2    ya2    0      yr   0    1
vay2   y2     ya2    0
ez2    za2    0      zr   0    1
vaz2   z2     za2    0
xd2    vdd    0      vin2  g2  g2  y2  z2  g2  vbn  vcn  vbp  fvf_core
bsv2   0      nsv2   i = {frz} > 0.5 ? 0 : 1e-6*(i(vay2) + i(vaz2))
rsv2   nsv2   0      1e15
.nodeset v(nsv2)=0.8
bvin2  vin2   0      v = {frz} > 0.5 ? {vfix} + v(dv) : v(nsv2)

* copy 3: gate 2.4 V
vg3    g3     0      2.4
ey3    ya3    0      yr   0    1
vay3   y3     ya3    0
ez3    za3    0      zr   0    1
vaz3   z3     za3    0
xd3    vdd    0      vin3  g3  g3  y3  z3  g3  vbn  vcn  vbp  fvf_core
bsv3   0      nsv3   i = {frz} > 0.5 ? 0 : 1e-6*(i(vay3) + i(vaz3))
rsv3   nsv3   0      1e15
.nodeset v(nsv3)=1.4
bvin3  vin3   0      v = v(nsv3)

* power-down: every port parked as the macro parks it, VIN at 0
vddp   vddp   0      {vdd}
vhp    hp     0      {vdd}
xpd    vddp   0      0  hp  hp  hp  0  hp  0  0  vddp  fvf_core

.control
set num_threads=1
op

* input levels and shift
let vin_lo_v = v(vin1)
let shift_v  = 1.8 - v(vin2)
let vin_hi_v = v(vin3)
let vin_mid  = v(vin2)
set vin_mid  = "$&vin_mid"

* currents at gate 1.8 V
let i2_ua         = 1e6*abs(@n.xd2.xmp2.nsg13_hv_pmos[ids])
let if_ua         = 1e6*abs(@n.xd2.xmnf.nsg13_hv_nmos[ids])
let x_sink_ua     = 1e6*abs(@n.xd2.xmnx.nsg13_hv_nmos[ids])
let boost_rest_ua = 1e6*abs(@n.xd2.xmnb.nsg13_hv_nmos[ids])

* saturation margins of MP2, MNX, MNF, MPF at the three levels
let margin_min_mv = 1e3
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd1.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xd1.xmp2.nsg13_hv_pmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd1.xmnx.nsg13_hv_nmos[vds]) - abs(@n.xd1.xmnx.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd1.xmnf.nsg13_hv_nmos[vds]) - abs(@n.xd1.xmnf.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd1.xmpf.nsg13_hv_pmos[vds]) - abs(@n.xd1.xmpf.nsg13_hv_pmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd2.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xd2.xmp2.nsg13_hv_pmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd2.xmnx.nsg13_hv_nmos[vds]) - abs(@n.xd2.xmnx.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd2.xmnf.nsg13_hv_nmos[vds]) - abs(@n.xd2.xmnf.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd2.xmpf.nsg13_hv_pmos[vds]) - abs(@n.xd2.xmpf.nsg13_hv_pmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd3.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xd3.xmp2.nsg13_hv_pmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd3.xmnx.nsg13_hv_nmos[vds]) - abs(@n.xd3.xmnx.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd3.xmnf.nsg13_hv_nmos[vds]) - abs(@n.xd3.xmnf.nsg13_hv_nmos[vdss])))
let margin_min_mv = min(margin_min_mv, 1e3*(abs(@n.xd3.xmpf.nsg13_hv_pmos[vds]) - abs(@n.xd3.xmpf.nsg13_hv_pmos[vdss])))

* power-down
let ipd_na = -1e9*(i(vddp) + i(vhp))

echo "vin_lo_v = $&vin_lo_v"
echo "shift_v = $&shift_v"
echo "vin_hi_v = $&vin_hi_v"
echo "i2_ua = $&i2_ua"
echo "if_ua = $&if_ua"
echo "x_sink_ua = $&x_sink_ua"
echo "boost_rest_ua = $&boost_rest_ua"
echo "margin_min_mv = $&margin_min_mv"
echo "ipd_na = $&ipd_na"

* class-AB X sink: VIN of the 1.8 V copy frozen, then raised
* until MP2 is off
alterparam frz=1
alterparam vfix=$vin_mid
reset
save @n.xd2.xmp2.nsg13_hv_pmos[ids] @n.xd2.xmnb.nsg13_hv_nmos[ids] @n.xd2.xmnx.nsg13_hv_nmos[ids]
dc vdv 0 1.2 2m
let ip2   = abs(@n.xd2.xmp2.nsg13_hv_pmos[ids])
let inb   = abs(@n.xd2.xmnb.nsg13_hv_nmos[ids])
let inx   = abs(@n.xd2.xmnx.nsg13_hv_nmos[ids])
let n     = length(ip2)
let ratio = ip2/ip2[0]

* threshold: MP2's share of its rest current where the boost
* reaches 1 uA
let on = inb ge 1u
let boost_threshold_pct = 100*vecmax(ratio*on)
let boost_peak_ua       = 1e6*inb[n-1]
let x_sink_peak_ua      = 1e6*(inb[n-1] + inx[n-1])
echo "boost_threshold_pct = $&boost_threshold_pct"
echo "boost_peak_ua = $&boost_peak_ua"
echo "x_sink_peak_ua = $&x_sink_peak_ua"
.endc
.end
