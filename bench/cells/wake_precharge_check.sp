*------------------------------------------------------------------------------
* wake_precharge_check.sp   Precharge alone: CB-GATE switch, park of CB and Y
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by make cell-checks
* (typ) or tools/crossings.py
.include corner.spice
.include build/netlist/wake_precharge.spice
.options method=gear reltol=1e-4

* 1-3. switch resistance, enabled, gate at 1.2, 1.8 and 2.4 V:
*      CB held 10 mV above GATE
vdd    vdd    0      {vdd}
vy     yq     0      {vdd - 1}
vg1    g1     0      1.2
vg2    g2     0      1.8
vg3    g3     0      2.4
vc1    c1     0      1.21
vc2    c2     0      1.81
vc3    c3     0      2.41
xs1    vdd    0      vdd  0  g1  yq  c1  wake_precharge
xs2    vdd    0      vdd  0  g2  yq  c2  wake_precharge
xs3    vdd    0      vdd  0  g3  yq  c3  wake_precharge

* 4. enabled current: switch closed, Y at its rest level
vdd4   vdd4   0      {vdd}
vg4    g4     0      1.8
xs4    vdd4   0      vdd4  0  g4  yq  g4  wake_precharge

* 5. park: EN falls at 0.1 us (2 ns edges), the clamp takes
*    GATE to VDD in 0.1 us; Cc on CB, MP1's gate on Y
*    Y rests at VDD - 1 V through 1 GOhm (1 nA against MYU).
vdd5   vdd5   0      {vdd}
ven5   en5    0      pwl(0 {vdd}  0.1u {vdd}  0.102u 0)
venb5  enb5   0      pwl(0 0      0.1u 0      0.102u {vdd})
vg5    g5     0      pwl(0 1.2    0.1u 1.2    0.2u {vdd})
xs5    vdd5   0      en5  enb5  g5  y5  cb5  wake_precharge
ccb5   cb5    0      0.9p
cy5    y5     0      0.2p
ry5    y5     yq     1g

* 6. power-down current: EN low, GATE parked at VDD
vdd6   vdd6   0      {vdd}
xs6    vdd6   0      0  vdd6  vdd6  y6  cb6  wake_precharge

.control
set num_threads=1
op

* switch resistance CB-GATE
let r_switch_1v2_ohm = -10m/i(vc1)
let r_switch_1v8_ohm = -10m/i(vc2)
let r_switch_2v4_ohm = -10m/i(vc3)
let r_switch_max_ohm = max(max(r_switch_1v2_ohm, r_switch_1v8_ohm), r_switch_2v4_ohm)

* enabled and power-down currents
let idd_en_na = -1e9*i(vdd4)
let ipd_na    = -1e9*i(vdd6)

echo "r_switch_1v2_ohm = $&r_switch_1v2_ohm"
echo "r_switch_1v8_ohm = $&r_switch_1v8_ohm"
echo "r_switch_2v4_ohm = $&r_switch_2v4_ohm"
echo "r_switch_max_ohm = $&r_switch_max_ohm"
echo "idd_en_na = $&idd_en_na"
echo "ipd_na = $&ipd_na"

* park of CB and Y after EN falls
tran 0.5n 3u
meas tran vdd_v  find v(vdd5) at=3u
let vpark = vdd_v - 0.05
meas tran tcb    when v(cb5)=vpark rise=1
meas tran ty     when v(y5)=vpark rise=1
meas tran cbend  find v(cb5) at=3u
meas tran yend   find v(y5)  at=3u
let cb_park_us  = (tcb - 0.101u)*1e6
let y_park_us   = (ty - 0.101u)*1e6
let cb_below_mv = 1e3*(vdd_v - cbend)
let y_below_mv  = 1e3*(vdd_v - yend)
echo "cb_park_us = $&cb_park_us"
echo "y_park_us = $&y_park_us"
echo "cb_below_vdd_mv = $&cb_below_mv"
echo "y_below_vdd_mv = $&y_below_mv"
.endc
.end
