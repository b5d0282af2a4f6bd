*------------------------------------------------------------------------------
* core.sp   Follower core alone: fold current at rest and at its class-AB peak
*------------------------------------------------------------------------------
.include build/netlist/fvf_core.spice

* frz  0: the balance servo sets VIN
*      1: VIN frozen at vfix, plus the sweep dv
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

* Y and ZDRV held where copies of MP1 and MN1 carry
* their rest currents (33 and 20 uA, cm_inverter at typ)
iyr    yr     0      33u
xmp1r  yr     yr     vdd  vdd  sg13_hv_pmos  w=20u   l=0.5u  ng=10
izr    vdd    zr     20u
xmn1r  zr     zr     0    0    sg13_hv_nmos  w=4u    l=0.5u  ng=2
ey     ya     0      yr   0    1
vay    y      ya     0
ez     za     0      zr   0    1
vaz    z      za     0

* gate, FB and CB tied and held at 1.8 V
vg     g      0      1.8
vdv    dv     0      0
xdut   vdd    0      vin  g  g  y  z  g  vbn  vcn  vbp  fvf_core

* balance: a servo moves VIN until the fold carries what
* the IF source gives Y, as cm_inverter's pair does
bsv    0      nsv    i = {frz} > 0.5 ? 0 : 1e-6*(i(vay) + i(vaz))
rsv    nsv    0      1e15
.nodeset v(nsv)=0.8
bvin   vin    0      v = {frz} > 0.5 ? {vfix} + v(dv) : v(nsv)

.control
set num_threads=1
op
let fold_rest_ua = -1e6*i(vaz)
let vin_rest = v(vin)
set vin_rest = "$&vin_rest"
echo "fold_rest_ua = $&fold_rest_ua"

* VIN raised 1.2 V above its balance: MP2 off, the class-AB
* X sink at its peak, all of it through the fold
alterparam frz=1
alterparam vfix=$vin_rest
reset
dc vdv 0 1.2 10m
let n = length(v(vin))
let fold_peak_ua = -1e6*i(vaz)[n-1]
echo "fold_peak_ua = $&fold_peak_ua"
.endc
.end
