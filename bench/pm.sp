*------------------------------------------------------------------------------
* pm.sp   Loop gain, phase and gain margin of the follower
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* iload  DC current drawn out of GATE (positive: the buffer sources it)
.param iload=0

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    en0    0      {vdd}
xen    en0    en     vdd  0  pleat_en

* macro, bias, load without its Kelvin tie, DC gate current
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   vdd    0   pleat_pass
xib    ibias  0      pleat_ibias
iload  gate   0      {iload}

* loop broken at FB by a two-injection (Tian) probe
vprobe fb     gate   dc 0  ac 1
iprobe 0      fb     dc 0  ac 0

* servo through 1 kOhm: sets VIN in the operating point,
* a pole near 0.16 Hz in the ac runs
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
.nodeset v(xsv.nsv)={vg-1.0} v(gate)={vg} v(fb)={vg} v(vin)={vg-1.0}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* level check
vref   vgref  0      {vg}

.save v(fb) i(vprobe) v(gate) v(vgref)

.control
set num_threads=1

* operating point at the level: a solution elsewhere (servo run
* away) voids the run
op
let level_err_mv = 1e3*(v(gate) - v(vgref))
echo "level_err_mv = $&level_err_mv"

* coarse sweep: the crossover's neighbourhood
ac dec 40 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
let av  = 2*(ac1.i(vprobe)*ac2.v(fb) - ac1.v(fb)*ac2.i(vprobe)) + ac1.v(fb) + ac2.i(vprobe)
let tl  = -1/(1 - 1/av)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_gain_db = tdb[0]
meas ac ugf_coarse when tdb=0 fall=1
let fstart = ugf_coarse/2
meas ac ph_start find tph at=fstart
set fstart = "$&fstart"

* fine sweep from half the crossover to 1 GHz
* A sharp resonance can turn the phase by more than 180 deg
* between two points of the coarse sweep.
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 2000 $fstart 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 2000 $fstart 1g
let av  = 2*(ac3.i(vprobe)*ac4.v(fb) - ac3.v(fb)*ac4.i(vprobe)) + ac3.v(fb) + ac4.i(vprobe)
let tl  = -1/(1 - 1/av)
let f   = real(frequency)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_gain_db = ac2.dc_gain_db

* phase unwrapped and tied to the coarse sweep at fstart
let tph = tph + 360*floor((ac2.ph_start - tph[0])/360 + 0.5)
let n = length(f)
let step_max_deg = vecmax(abs(tph[1,n-1] - tph[0,n-2]))

* crossover and phase margin
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm_deg  = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6

* gain margin: smallest -|T| above the crossover from where the
* phase first reaches -180 deg; if it never does below 1 GHz,
* the margin at 1 GHz stands (a lower bound)
let above   = f gt ugf_hz
let reached = above*(tph le -180)
if vecmax(reached) gt 0.5
  let f180  = vecmin(f*reached + 1e12*(1 - reached))
  let after = f ge f180
  let gm_db = -vecmax(tdb*after - 1e3*(1 - after))
else
  let f180  = 0
  let gm_db = -tdb[n-1]
end
let f180_mhz = f180/1e6

* The margins stand only on the gate's level and on a sweep fine
* enough to follow the phase.
echo "dc_gain_db = $&dc_gain_db"
echo "f180_mhz = $&f180_mhz"
echo "phase_step_max_deg = $&step_max_deg"
if abs(op1.level_err_mv) gt 5
  echo "pm: operating point $&op1.level_err_mv mV off the level"
else
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
if step_max_deg gt 30
  echo "pm: the phase turns by $&step_max_deg deg between two points"
else
  echo "gm_db = $&gm_db"
end
end

* loop gain for the datasheet, from the coarse sweep
setplot new
let frequency_hz = real(ac2.frequency)
let gain_db      = ac2.tdb
let phase_deg    = ac2.tph
set wr_vecnames
wrdata pm_wave.txt gain_db phase_deg
.endc
.end
