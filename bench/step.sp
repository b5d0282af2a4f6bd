*------------------------------------------------------------------------------
* step.sp   Gate stepped 1.2 -> 2.4 -> 1.2 V through the input
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* tedge  input edge (0 to 100 %)
* servo  1: input levels found by the servo at this corner
*        0: offset by the nominal level shift (make typ)
.param tedge=2n servo=1
.param vgt=1.2 mode=0 vlo_s=0 vhi_s=0
.param vlo={servo > 0.5 ? vlo_s : 1.2-pleat_vshift}
.param vhi={servo > 0.5 ? vhi_s : 2.4-pleat_vshift}

* supply; enable held high through the driver
vdd   vdd   0     {vdd}
ven   en0   0     {vdd}
xen   en0   en    vdd  0  pleat_en

* macro, load, bias
xdut  vdd   0     en  ibias  vin  gate  fb  pleat_drive
xld   gate  fb    vdd  0  pleat_load
xib   ibias 0     pleat_ibias

* servo: finds the input for vgt, idle once the edges run
bgsv  gsv   0     v = {mode} > 0.5 ? {vgt} : v(gate)
xsv   vsv   gsv   pleat_servo vg={vgt}
.nodeset v(xsv.nsv)={vgt-1.0}
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37

* edges: rise 2 us, fall 5 us, rise 150 ns after that fall,
* fall 150 ns after that rise
vpw   vpw   0     pwl(0 {vlo}  2u {vlo}  {2u+tedge} {vhi}  5u {vhi}  {5u+tedge} {vlo}
+                     5.15u {vlo}  {5.15u+tedge} {vhi}  5.3u {vhi}  {5.3u+tedge} {vlo})

* input through 1 kOhm
bsel  vs    0     v = {mode} > 0.5 ? v(vpw) : v(vsv)
rin   vs    vin   1k

* servo flag for the level check
vflag flag  0     {servo}

.save v(gate) v(vin) v(flag)

.control
set num_threads=1

* input levels for 1.2 and 2.4 V at the gate
op
let vin_lo = v(vin)
set vin_lo = $&vin_lo
alterparam vgt=2.4
reset
op
let vin_hi = v(vin)
set vin_hi = $&vin_hi
alterparam vlo_s=$vin_lo
alterparam vhi_s=$vin_hi
alterparam mode=1
reset

tran 0.5n 9u
let servo = v(flag)[0]

* settled levels
meas tran vlo  find v(gate) at=1.99u
meas tran vhi  find v(gate) at=4.99u
meas tran vlo2 find v(gate) at=8.99u
let level_lo_mv = 1e3*(vlo - 1.2)
let level_hi_mv = 1e3*(vhi - 2.4)
let level_err_mv = max(abs(level_lo_mv), abs(level_hi_mv))

* main edges, 20 and 80 % of the settled swing
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
meas tran tr20 when v(gate)=v20 rise=1 from=2u    to=5u
meas tran tr80 when v(gate)=v80 rise=1 from=2u    to=5u
meas tran tf80 when v(gate)=v80 fall=1 from=5u    to=5.15u
meas tran tf20 when v(gate)=v20 fall=1 from=5u    to=5.15u
meas tran vmax max  v(gate)            from=2u    to=5u
meas tran vmin min  v(gate)            from=5u    to=5.15u

* repeated edges, 150 ns apart
meas tran rr20 when v(gate)=v20 rise=1 from=5.15u to=5.3u
meas tran rr80 when v(gate)=v80 rise=1 from=5.15u to=5.3u
meas tran rf80 when v(gate)=v80 fall=1 from=5.3u  to=8.99u
meas tran rf20 when v(gate)=v20 fall=1 from=5.3u  to=8.99u

let swing = 0.6*(vhi - vlo)
let slew_rise_vus = swing/(tr80 - tr20)/1e6
let slew_fall_vus = swing/(tf20 - tf80)/1e6
let slew_vus = min(slew_rise_vus, slew_fall_vus)
let repeat_rise_vus = swing/(rr80 - rr20)/1e6
let repeat_fall_vus = swing/(rf20 - rf80)/1e6
let slew_repeat_vus = min(repeat_rise_vus, repeat_fall_vus)
let overshoot_rise_mv = 1e3*(vmax - vhi)
let overshoot_fall_mv = 1e3*(vlo - vmin)

echo "vgate_lo_v = $&vlo"
echo "vgate_hi_v = $&vhi"
echo "level_err_mv = $&level_err_mv"
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "repeat_rise_vus = $&repeat_rise_vus"
echo "repeat_fall_vus = $&repeat_fall_vus"
echo "overshoot_rise_mv = $&overshoot_rise_mv"
echo "overshoot_fall_mv = $&overshoot_fall_mv"

* The slew figures stand only on the levels they were meant for.
if servo > 0.5 and level_err_mv > 20
  echo "step: gate levels $&vlo and $&vhi V are off by more than 20 mV"
else
  echo "slew_vus = $&slew_vus"
  echo "slew_repeat_vus = $&slew_repeat_vus"
end

* waveform for the datasheet: 200 ns from 50 ns before each main
* edge, on the 0.5 ns grid (index = time / 0.5 ns)
linearize v(gate)
set lin = $curplot
setplot new
let time_edge = {$lin}.time[3900,4300] - 2u
let gate_rise = {$lin}.v(gate)[3900,4300]
let gate_fall = {$lin}.v(gate)[9900,10300]
set wr_vecnames
wrdata step_wave.txt gate_rise gate_fall
.endc
.end
