*------------------------------------------------------------------------------
* thd.sp   Distortion of a 1 Vpp, 10 kHz gate swing at 1.8 V
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro, load, bias
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias

* servo sets VIN for 1.8 V in the operating point, then holds it;
* 0.5 V sine on top, through 1 kOhm
xsv    vsv    gate   pleat_servo vg=1.8
.nodeset v(xsv.nsv)=0.8
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
vsin   vsv2   vsv    dc 0  sin(0 0.5 10k)
rin    vsv2   vin    1k

.save v(gate)

.control
set num_threads=1
tran 50n 600u 0 100n

* two periods settle; four on a uniform 50 ns grid
linearize v(gate)
let t   = time
let g   = v(gate)
let w   = 2*pi*10e3

* Window edges half a step off the grid: on it, rounding lost the first of
* the 8000 samples and 1.8 V of DC leaked into every harmonic.
let sel = (t gt 199.975u)*(t lt 599.975u)
let n   = mean(sel)
let window_samples = n*length(t)
echo "window_samples = $&window_samples"

* harmonics 2 to 9 at exact multiples of 10 kHz
let h1  = 2/n*sqrt(mean(sel*g*cos(w*t))^2 + mean(sel*g*sin(w*t))^2)
let hsq = 0
let k   = 2
while k le 9
  let hk  = 2/n*sqrt(mean(sel*g*cos(k*w*t))^2 + mean(sel*g*sin(k*w*t))^2)
  let hsq = hsq + hk^2
  let k   = k + 1
end
let thd_db    = 10*log10(hsq/h1^2)
let swing_vpp = 2*h1
echo "thd_db = $&thd_db"
echo "swing_vpp = $&swing_vpp"
.endc
.end
