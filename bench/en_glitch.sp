*------------------------------------------------------------------------------
* en_glitch.sp   Short EN-low glitches while enabled at vg
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* Each macro is enabled at vg by its own servo (operating point only) and
* sees one EN-low pulse at 2 us through the driver: 2, 5 and 20 ns wide at
* half VDD (1 ns edges); 50 and 100 ns pulses power it down and it wakes.
vdd    vdd    0      {vdd}

.subckt pleat_glitch VDD tlow=2n vgp=1.2
ven    ens    0      pwl(0 {vdd}  2u {vdd}  2.001u 0  {2.001u+tlow-1n} 0  {2.001u+tlow} {vdd})
xen    ens    en     VDD  0  pleat_en
xdut   VDD    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     VDD  0  pleat_load
xib    ibias  0      pleat_ibias
xsv    vsv    gate   pleat_servo vg={vgp}
rin    vsv    vin    1k
.ends pleat_glitch

x2     vdd    pleat_glitch tlow=2n   vgp={vg}
x5     vdd    pleat_glitch tlow=5n   vgp={vg}
x20    vdd    pleat_glitch tlow=20n  vgp={vg}
x50    vdd    pleat_glitch tlow=50n  vgp={vg}
x100   vdd    pleat_glitch tlow=100n vgp={vg}
.nodeset v(x2.xsv.nsv)={vg-1.0} v(x5.xsv.nsv)={vg-1.0} v(x20.xsv.nsv)={vg-1.0}
.nodeset v(x50.xsv.nsv)={vg-1.0} v(x100.xsv.nsv)={vg-1.0}

.save v(x2.gate) v(x5.gate) v(x20.gate) v(x50.gate) v(x100.gate)

.control
set num_threads=1
tran 1n 6u 0 2n

* worst excursion from the level held before the pulse
let late = time gt 2u
meas tran lv2   find v(x2.gate)   at=1.99u
meas tran lv5   find v(x5.gate)   at=1.99u
meas tran lv20  find v(x20.gate)  at=1.99u
meas tran lv50  find v(x50.gate)  at=1.99u
meas tran lv100 find v(x100.gate) at=1.99u
let glitch2_mv  = 1e3*vecmax(late*abs(v(x2.gate) - lv2))
let glitch5_mv  = 1e3*vecmax(late*abs(v(x5.gate) - lv5))
let glitch20_mv = 1e3*vecmax(late*abs(v(x20.gate) - lv20))
let worst_mv    = max(max(glitch2_mv, glitch5_mv), glitch20_mv)

* 50 and 100 ns: undershoot below the level on waking, and the last
* exit from +-20 mV after the pulse
let pd50_undershoot_mv  = 1e3*(lv50 - vecmin(v(x50.gate) + 10*(1 - late)))
let pd100_undershoot_mv = 1e3*(lv100 - vecmin(v(x100.gate) + 10*(1 - late)))
let bad50  = late*(abs(v(x50.gate) - lv50) gt 0.02)
let bad100 = late*(abs(v(x100.gate) - lv100) gt 0.02)
let pd50_back_us  = (vecmax(time*bad50) - 2u)*1e6
let pd100_back_us = (vecmax(time*bad100) - 2u)*1e6

echo "worst_mv = $&worst_mv"
echo "glitch2_mv = $&glitch2_mv"
echo "glitch5_mv = $&glitch5_mv"
echo "glitch20_mv = $&glitch20_mv"
echo "pd50_undershoot_mv = $&pd50_undershoot_mv"
echo "pd50_back_us = $&pd50_back_us"
echo "pd100_undershoot_mv = $&pd100_undershoot_mv"
echo "pd100_back_us = $&pd100_back_us"
.endc
.end
