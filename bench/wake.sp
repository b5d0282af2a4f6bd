*------------------------------------------------------------------------------
* wake.sp   Enable from power-down to the gate within 20 mV
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* cpin  capacitance on each IBIAS pin (the chip's reference line)
.param cpin=0

* A  enabled at vg, EN low 2 to 22 us (start state printed)
* B  duty-cycled: enabled at 3.6 V - vg until 17 us, EN low 5 us,
*    VIN moved to A's 0.1 us into the power-down

* supply and enables through the drivers (2 ns edges)
vdd    vdd    0      {vdd}
vena   enas   0      pwl(0 {vdd}  2u {vdd}  2.002u 0  22u 0  22.002u {vdd})
venb   enbs   0      pwl(0 {vdd}  17u {vdd}  17.002u 0  22u 0  22.002u {vdd})
xena   enas   ena    vdd  0  pleat_en
xenb   enbs   enb    vdd  0  pleat_en

* A
xa     vdd    0      ena  iba  vina  gatea  fba  pleat_drive
xlda   gatea  fba    vdd  0  pleat_load
xiba   iba    0      pleat_ibias
ciba   iba    0      {cpin}
xsva   vsva   gatea  pleat_servo vg={vg}
rina   vsva   vina   1k
.nodeset v(xsva.nsv)={vg-1.0} v(xa.xcore.w)=0.1 v(xa.xcore.x)=0.37

* B: its own servo sets its first input (the servo acts in the operating point only)
xsvb   vsvs   gateb  pleat_servo vg={3.6-vg}
bvinb  vsvb   0      v = (time < 17.1u) ? v(vsvs) : v(vsva)
rinb   vsvb   vinb   1k
xb     vdd    0      enb  ibb  vinb  gateb  fbb  pleat_drive
xldb   gateb  fbb    vdd  0  pleat_load
xibb   ibb    0      pleat_ibias
cibb   ibb    0      {cpin}
.nodeset v(xsvb.nsv)={2.6-vg} v(xb.xcore.w)=0.1 v(xb.xcore.x)=0.37

.save v(vdd) v(ena) v(gatea) v(gateb) v(xa.cb) v(xa.y) v(xa.zdrv) v(xa.xcore.x) v(vina) v(vinb)

.control
set num_threads=1
tran 2n 25u 0 2n

* final levels
meas tran fina     find v(gatea)     at=25u
meas tran finb     find v(gateb)     at=25u

* start state and its drift over the last 2 us of power-down
meas tran vgate_pd find v(gatea)     at=21.99u
meas tran g0       find v(gatea)     at=20u
meas tran cb0      find v(xa.cb)     at=20u
meas tran cb1      find v(xa.cb)     at=21.99u
meas tran y0       find v(xa.y)      at=20u
meas tran y1       find v(xa.y)      at=21.99u
meas tran z0       find v(xa.zdrv)   at=20u
meas tran z1       find v(xa.zdrv)   at=21.99u
meas tran x0       find v(xa.xcore.x) at=20u
meas tran x1       find v(xa.xcore.x) at=21.99u
let pd_drift_mv = 1e3*max(max(max(abs(cb1-cb0), abs(y1-y0)), max(abs(z1-z0), abs(x1-x0))), abs(vgate_pd-g0))

* enable driver's delay to the macro's EN pin
meas tran vdd_v    find v(vdd)       at=25u
let vhalf = vdd_v/2
meas tran ten      when v(ena)=vhalf rise=1 from=21u
let en_delay_ns = (ten - 22.001u)*1e9

* last exit from +-20 mV after the EN edge at 22 us
let late  = time gt 22u
let bada  = late*(abs(v(gatea) - fina) gt 0.02)
let badb  = late*(abs(v(gateb) - finb) gt 0.02)
let t_wake_long_us  = (vecmax(time*bada) - 22u)*1e6
let t_wake_short_us = (vecmax(time*badb) - 22u)*1e6
let t_wake_us       = max(t_wake_long_us, t_wake_short_us)

* deepest excursion below the final level
let undershoot_long_mv  = 1e3*(fina - vecmin(v(gatea) + 10*(1-late)))
let undershoot_short_mv = 1e3*(finb - vecmin(v(gateb) + 10*(1-late)))
let undershoot_mv       = max(undershoot_long_mv, undershoot_short_mv)

let start_gate_v = vgate_pd
let start_cb_v   = cb1
let start_y_v    = y1
let start_zdrv_v = z1
echo "t_wake_us = $&t_wake_us"
echo "t_wake_long_us = $&t_wake_long_us"
echo "t_wake_short_us = $&t_wake_short_us"
echo "undershoot_mv = $&undershoot_mv"
echo "start_gate_v = $&start_gate_v"
echo "start_cb_v = $&start_cb_v"
echo "start_y_v = $&start_y_v"
echo "start_zdrv_v = $&start_zdrv_v"
echo "pd_drift_mv = $&pd_drift_mv"
echo "en_delay_ns = $&en_delay_ns"

* waveform for the datasheet: 21.9 to 23.5 us on the 2 ns grid
* (index = time / 2 ns)
linearize v(ena) v(gatea)
set lin = $curplot
setplot new
let time_wake = {$lin}.time[10950,11750] - 22u
let gate_wake = {$lin}.v(gatea)[10950,11750]
let en_wake   = {$lin}.v(ena)[10950,11750]
set wr_vecnames
wrdata wake_wave.txt gate_wake en_wake
.endc
.end
