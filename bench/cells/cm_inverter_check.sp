*------------------------------------------------------------------------------
* cm_inverter_check.sp   Sink driver alone: rest currents, limits, pull-up
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by make cell-checks
* (typ) or tools/crossings.py
.include corner.spice
.include build/netlist/cm_inverter.spice
.options method=gear reltol=1e-4

* ideal bias lines: bias_mirror's diodes on ideal currents
vdd    vdd    0      {vdd}
ibp    vbp    0      5u
xmp0   vbp    vbp    vdd  vdd  sg13_hv_pmos  w=10u   l=2u
ibn    vdd    vbn    5u
xmn0   vbn    vbn    0    0    sg13_hv_nmos  w=4u    l=2u

* output devices (fvf_core's MP1 and MN1) on their own supply
vddo   vddo   0      {vdd}

* 1-3. rest at gate 1.2, 1.8 and 2.4 V
* The fold gives Y its IF (15 uA) and takes it from ZDRV; the
* gate carries MP2's I2 (12.5 uA) to VSS. A servo trims the
* ZDRV side until the held gate takes no current, as the loop
* does: MP1 = MN1 + I2.
vdd2   vdd2   0      {vdd}
vg1    g1     0      1.2
vg2    g2     0      1.8
vg3    g3     0      2.4
xc1    vdd    0      vbn  vbp  0  y1  z1  cm_inverter
xc2    vdd2   0      vbn  vbp  0  y2  z2  cm_inverter
xc3    vdd    0      vbn  vbp  0  y3  z3  cm_inverter
xp1    g1     y1     vddo  vddo  sg13_hv_pmos  w=20u  l=0.5u  ng=10
xp2    g2     y2     vddo  vddo  sg13_hv_pmos  w=20u  l=0.5u  ng=10
xp3    g3     y3     vddo  vddo  sg13_hv_pmos  w=20u  l=0.5u  ng=10
xn1    g1     z1     0     0     sg13_hv_nmos  w=4u   l=0.5u  ng=2
xn2    g2     z2     0     0     sg13_hv_nmos  w=4u   l=0.5u  ng=2
xn3    g3     z3     0     0     sg13_hv_nmos  w=4u   l=0.5u  ng=2
ii21   g1     0      12.5u
ii22   g2     0      12.5u
ii23   g3     0      12.5u
iif1   vdd    y1     15u
iif2   vdd    y2     15u
iif3   vdd    y3     15u
bsv1   0      s1     i = 1e-6*i(vg1)
bsv2   0      s2     i = 1e-6*i(vg2)
bsv3   0      s3     i = 1e-6*i(vg3)
rsv1   s1     0      1e15
rsv2   s2     0      1e15
rsv3   s3     0      1e15
bif1   z1     0      i = 15u - 1e-6*v(s1)
bif2   z2     0      i = 15u - 1e-6*v(s2)
bif3   z3     0      i = 15u - 1e-6*v(s3)

* 4. Y's lower limit: the fold pulls 60 uA (X sink's peak)
*    out of ZDRV, gate at 2.4 V: MP1's peak at 0.6 V VSD (3.0 V)
vg4    g4     0      2.4
xc4    vdd    0      vbn  vbp  0  y4  z4  cm_inverter
xp4    g4     y4     vddo  vddo  sg13_hv_pmos  w=20u  l=0.5u  ng=10
iif4   vdd    y4     15u
ifs4   z4     0      60u

* 5. ZDRV's upper limit: the fold lets go, IF still into Y,
*    gate at 1.2 V: MN1's peak
vg5    g5     0      1.2
xc5    vdd    0      vbn  vbp  0  y5  z5  cm_inverter
xn5    g5     z5     0     0     sg13_hv_nmos  w=4u   l=0.5u  ng=2
iif5   vdd    y5     15u

* 6. pull-up of ZDRV: Y at VDD, ZDRV held where MN1 rests
*    (a copy of MN1 at 20 uA)
izr    vdd    zr     20u
xmn1r  zr     zr     0     0     sg13_hv_nmos  w=4u   l=0.5u  ng=2
ez6    z6     0      zr    0     1
xc6    vdd    0      vbn  vbp  0  vdd  z6  cm_inverter

* 7. power-down: ENB high, lines parked, Y parked at VDD
vdd7   vdd7   0      {vdd}
xc7    vdd7   0      0  vdd7  vdd7  vdd7  z7  cm_inverter

.control
set num_threads=1
op

* rest currents through the replicas
let mp1_rest_ua = 1e6*abs(@n.xp2.nsg13_hv_pmos[ids])
let mn1_rest_ua = 1e6*abs(@n.xn2.nsg13_hv_nmos[ids])
let mn1_lo = abs(@n.xn1.nsg13_hv_nmos[ids])
let mn1_hi = abs(@n.xn3.nsg13_hv_nmos[ids])
let mp1_lo = abs(@n.xp1.nsg13_hv_pmos[ids])
let mp1_hi = abs(@n.xp3.nsg13_hv_pmos[ids])
let mn1_rest_min_ua = 1e6*min(min(mn1_lo, mn1_hi), mn1_rest_ua/1e6)
let mp1_rest_min_ua = 1e6*min(min(mp1_lo, mp1_hi), mp1_rest_ua/1e6)
let idd_q_ua = -1e6*i(vdd2)

* limits and peaks
let y_min_v      = v(y4)
let mp1_vsg_max_v = v(vdd) - v(y4)
let mp1_peak_ma  = 1e3*abs(@n.xp4.nsg13_hv_pmos[ids])
let zdrv_max_v   = v(z5)
let mn1_peak_ma  = 1e3*abs(@n.xn5.nsg13_hv_nmos[ids])
let zdrv_pullup_ua = 1e6*i(ez6)

* power-down
let ipd_na = -1e9*i(vdd7)

echo "mp1_rest_ua = $&mp1_rest_ua"
echo "mn1_rest_ua = $&mn1_rest_ua"
echo "mp1_rest_min_ua = $&mp1_rest_min_ua"
echo "mn1_rest_min_ua = $&mn1_rest_min_ua"
echo "idd_q_ua = $&idd_q_ua"
echo "y_min_v = $&y_min_v"
echo "mp1_vsg_max_v = $&mp1_vsg_max_v"
echo "mp1_peak_ma = $&mp1_peak_ma"
echo "zdrv_max_v = $&zdrv_max_v"
echo "mn1_peak_ma = $&mn1_peak_ma"
echo "zdrv_pullup_ua = $&zdrv_pullup_ua"
echo "ipd_na = $&ipd_na"
.endc
.end
