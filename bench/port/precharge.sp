*------------------------------------------------------------------------------
* precharge.sp   Wake: Cc parked with the gate against Cc held charged
*------------------------------------------------------------------------------
* corner.spice: models, temperature, vdd and the gate level vg,
* written by tools/datasheet.py
.include corner.spice
.include build/netlist/bias_mirror.spice
.include build/netlist/fvf_core.spice
.include build/netlist/cm_inverter.spice
.include build/netlist/wake_precharge.spice
.include build/netlist/pd_clamp.spice
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
.options method=gear reltol=1e-4

* Comparison fixture: the plan's first precharge (architecture
* section 4, R3). In power-down CB is held at the gate's level vg
* and Y parked at VDD; a switch at the top level holds the core's
* X at its operating level, so that Cc keeps its enabled charge.
* Not part of the macro.
.subckt precharge_hold VDD VSS EN ENB GATE Y CB vhold=1.8
xmyu   Y      EN     VDD  VDD  sg13_hv_pmos  w=1u  l=0.5u  ng=1
xmsn   CB     EN     GATE VSS  sg13_hv_nmos  w=2u  l=0.5u  ng=1
xmsp   CB     ENB    GATE VDD  sg13_hv_pmos  w=4u  l=0.5u  ng=1
vh     vh     VSS    {vhold}
sh     CB     vh     VDD  EN   swhold
.ends precharge_hold

.model swhold sw vt=1.5 vh=0.2 ron=1k roff=1e12
.param xop=0.35

* the macro with the fixture in place of wake_precharge
.subckt pleat_drive_hold VDD VSS EN IBIAS VIN GATE FB vhold=1.8
xbias  VDD VSS IBIAS EN ENQ ENB VBN VCN VBP bias_mirror
xcore  VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP fvf_core
xinv   VDD VSS VBN VBP ENB Y ZDRV cm_inverter
xpre   VDD VSS ENQ ENB GATE Y CB precharge_hold vhold={vhold}
xclamp VDD VSS ENB GATE pd_clamp
.ends pleat_drive_hold

* supply; enable low 2 to 12 us through the driver (2 ns edges)
vdd    vdd    0      {vdd}
vens   ens    0      pwl(0 {vdd}  2u {vdd}  2.002u 0  12u 0  12.002u {vdd})
xen    ens    en     vdd  0  pleat_en

* P: the macro as built (Cc parked with the gate)
xp     vdd    0      en   ibp  vinp  gatep  fbp  pleat_drive
xldp   gatep  fbp    vdd  0  pleat_load
xibp   ibp    0      pleat_ibias
xsvp   vsvp   gatep  pleat_servo vg={vg}
rinp   vsvp   vinp   1k

* H: Cc held charged (fixture); X held at its level from the op
* until ENQ, when the fixture lets CB go
xh     vdd    0      en   ibh  vinh  gateh  fbh  pleat_drive_hold vhold={vg}
xldh   gateh  fbh    vdd  0  pleat_load
xibh   ibh    0      pleat_ibias
xsvh   vsvh   gateh  pleat_servo vg={vg}
rinh   vsvh   vinh   1k
vxh    xhold  0      {xop}
sxh    xh.xcore.x    xhold  vdd  xh.enq  swhold
.nodeset v(xsvp.nsv)={vg-1.0} v(xsvh.nsv)={vg-1.0}
+        v(xp.xcore.w)=0.1 v(xp.xcore.x)=0.37
+        v(xh.xcore.w)=0.1 v(xh.xcore.x)=0.37

.control
set num_threads=1

* X's operating level, for the hold switch
op
let x_op = v(xp.xcore.x)
set x_op = "$&x_op"
alterparam xop=$x_op
reset
tran 2n 14u 0 2n

* Cc's voltage, enabled and at the end of the power-down
let ccp = v(xp.cb) - v(xp.xcore.x)
let cch = v(xh.cb) - v(xh.xcore.x)
meas tran cc_on_p   find ccp at=1.9u
meas tran cc_pd_p   find ccp at=11.99u
meas tran cc_pd_h   find cch at=11.99u
meas tran gate_pd_p find v(gatep) at=11.99u
meas tran gate_pd_h find v(gateh) at=11.99u

* last exit from +-20 mV after the EN edge at 12 us
meas tran finp find v(gatep) at=14u
meas tran finh find v(gateh) at=14u
let late = time gt 12u
let badp = late*(abs(v(gatep) - finp) gt 0.02)
let badh = late*(abs(v(gateh) - finh) gt 0.02)
let wake_parked_us = (vecmax(time*badp) - 12u)*1e6
let wake_held_us   = (vecmax(time*badh) - 12u)*1e6
let under_parked_mv = 1e3*(finp - vecmin(v(gatep) + 10*(1-late)))
let under_held_mv   = 1e3*(finh - vecmin(v(gateh) + 10*(1-late)))

echo "x_operating_v = $x_op"
echo "cc_enabled_v = $&cc_on_p"
echo "cc_pd_parked_v = $&cc_pd_p"
echo "cc_pd_held_v = $&cc_pd_h"
echo "gate_pd_parked_v = $&gate_pd_p"
echo "gate_pd_held_v = $&gate_pd_h"
echo "wake_parked_us = $&wake_parked_us"
echo "wake_held_us = $&wake_held_us"
echo "undershoot_parked_mv = $&under_parked_mv"
echo "undershoot_held_mv = $&under_held_mv"

* waveform for the datasheet: 11.9 to 13.5 us on the 2 ns grid
linearize v(gatep) v(gateh)
set lin = $curplot
setplot new
let time_wake   = {$lin}.time[5950,6750] - 12u
let gate_parked = {$lin}.v(gatep)[5950,6750]
let gate_held   = {$lin}.v(gateh)[5950,6750]
set wr_vecnames
wrdata precharge_wave.txt gate_parked gate_held
.endc
.end
