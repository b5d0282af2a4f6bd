* pm: phase margin of the follower loop, gate at {vg}
* The loop is broken where FB meets GATE (the Kelvin tie of the load fixture) by a
* two-injection probe (Tian): run 1 injects a voltage in series, run 2 a current into FB.
* The servo sets VIN in the operating point; in the ac runs it is a pole near 0.16 Hz.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ibias vin gate fb pleat_drive
* load without its Kelvin tie; the probe takes its place
xld gate vdd 0 pleat_pass
vprobe fb gate dc 0 ac 1
iprobe 0 fb dc 0 ac 0
xib ibias 0 pleat_ibias
xsv vin gate pleat_servo vg={vg}
.nodeset v(xsv.nsv)={vg-1.0}
.save v(fb) i(vprobe) v(gate)
.control
set num_threads=1
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let av = 2*(ac1.i(vprobe)*ac2.v(fb) - ac1.v(fb)*ac2.i(vprobe)) + ac1.v(fb) + ac2.i(vprobe)
let tl = -1/(1-1/av)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let f = ac2.frequency
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
let dc_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
meas ac f180 when tph=-180 fall=1
meas ac t180 find tdb when tph=-180 fall=1
let gm_db = -t180
echo "gm_db = $&gm_db"
.endc
.end
