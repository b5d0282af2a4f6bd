*------------------------------------------------------------------------------
* en_ramp.sp   Slow EN ramp; EN high or low by 0.6 V
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* Solver: the default one with a smaller gmin and a shunt on every node; on KLU, which the
* sign-off sets for the other decks, a transient stopped as the input stage switched.
.options sparse gmin=1e-15 rshunt=1e15

* R  enabled at vg, EN low 2 to 20 us, then a 10 us ramp back to VDD
* T  enabled at vg, EN at VDD: the reference of H
* H  input from T's servo; EN falls from VDD to VDD - 0.6 V at 2 to 3 us
* L  enabled at vg; EN falls at 2 us, then rises to VSS + 0.6 V at 10 us
* Each macro has its own supply, so that its current is read alone.

* R
vddr   vddr   0      {vdd}
venr   enr    0      pwl(0 {vdd}  2u {vdd}  2.002u 0  20u 0  30u {vdd})
xr     vddr   0      enr  ibr  vinr  gater  fbr  pleat_drive
xldr   gater  fbr    vddr  0  pleat_load
xibr   ibr    0      pleat_ibias
xsvr   vsvr   gater  pleat_servo vg={vg}
rinr   vsvr   vinr   1k
.nodeset v(xsvr.nsv)={vg-1.0}

* T
vddt   vddt   0      {vdd}
vent   ent    0      {vdd}
xt     vddt   0      ent  ibt  vint  gatet  fbt  pleat_drive
xldt   gatet  fbt    vddt  0  pleat_load
xibt   ibt    0      pleat_ibias
xsvt   vsvt   gatet  pleat_servo vg={vg}
rint   vsvt   vint   1k
.nodeset v(xsvt.nsv)={vg-1.0}

* H
vddh   vddh   0      {vdd}
venh   enh    0      pwl(0 {vdd}  2u {vdd}  3u {vdd-0.6})
xh     vddh   0      enh  ibh  vinh  gateh  fbh  pleat_drive
xldh   gateh  fbh    vddh  0  pleat_load
xibh   ibh    0      pleat_ibias
rinh   vsvt   vinh   1k

* L
vddl   vddl   0      {vdd}
venl   enl    0      pwl(0 {vdd}  2u {vdd}  2.002u 0  10u 0  11u 0.6)
xl     vddl   0      enl  ibl  vinl  gatel  fbl  pleat_drive
xldl   gatel  fbl    vddl  0  pleat_load
xibl   ibl    0      pleat_ibias
xsvl   vsvl   gatel  pleat_servo vg={vg}
rinl   vsvl   vinl   1k
.nodeset v(xsvl.nsv)={vg-1.0}

.save v(enr) v(xr.xbias.eni) v(gater) v(gatet) v(gateh) v(gatel) v(vddr)
.save i(vddt) i(vddh) i(vddl)

.control
set num_threads=1
tran 5n 40u 0 10n

* R: the level held by the frozen input; the wake counted from the
* moment the input stage switches (ENI at half VDD)
meas tran vdd_v    find v(vddr)  at=40u
meas tran fin_r    find v(gater) at=40u
let vhalf = vdd_v/2
meas tran t_en     when v(enr)=vhalf rise=1 from=20u
meas tran t_eni    when v(xr.xbias.eni)=vhalf rise=1 from=20u
let ramp_switch_v = (t_eni - 20u)/10u*vdd_v
let late_r  = time gt 20u
let bad_r   = late_r*(abs(v(gater) - fin_r) gt 0.02)
let ramp_wake_us = (vecmax(time*bad_r) - t_eni)*1e6
let ramp_undershoot_mv = 1e3*(fin_r - vecmin(v(gater) + 10*(1 - late_r)))

* H against T: gate level and supply current with EN 0.6 V low
meas tran fin_t    find v(gatet) at=40u
let after_h = time gt 2u
let high_dev_mv = 1e3*vecmax(after_h*abs(v(gateh) - v(gatet)))
meas tran ih       avg i(vddh)   from=35u to=40u
meas tran it       avg i(vddt)   from=35u to=40u
let high_idd_shift_ua = (it - ih)*1e6

* L: parked with EN at VSS + 0.6 V
let late_l = time gt 4u
let low_below_vdd_mv = 1e3*vecmax(late_l*(vdd_v - v(gatel)))
meas tran il       avg i(vddl)   from=35u to=40u
let low_idd_na = -il*1e9

let worst_mv = max(max(ramp_undershoot_mv, high_dev_mv), low_below_vdd_mv)

echo "worst_mv = $&worst_mv"
echo "ramp_undershoot_mv = $&ramp_undershoot_mv"
echo "ramp_wake_us = $&ramp_wake_us"
echo "ramp_switch_v = $&ramp_switch_v"
echo "high_dev_mv = $&high_dev_mv"
echo "high_idd_shift_ua = $&high_idd_shift_ua"
echo "low_below_vdd_mv = $&low_below_vdd_mv"
echo "low_idd_na = $&low_idd_na"
.endc
.end
