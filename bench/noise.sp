*------------------------------------------------------------------------------
* noise.sp   Gate noise 10 kHz to 10 MHz, gate at 1.8 V
*------------------------------------------------------------------------------
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice

* The sign-off runs every deck on ngspice's KLU solver, which has no .noise.
.options sparse

* supply; enable held high through the driver
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en

* macro, load, bias (the bias mirror's noise counts too)
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias

* servo sets VIN in the operating point; input through 1 kOhm
xsv    vsv    gate   pleat_servo vg=1.8
.nodeset v(xsv.nsv)=0.8
+        v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
vac    vsv2   vsv    dc 0  ac 1
rin    vsv2   vin    1k

.control
set num_threads=1

* operating point at 1.8 V, else the run is void
op
let level_err_mv = 1e3*(v(gate) - 1.8)
echo "level_err_mv = $&level_err_mv"

noise v(gate) vac dec 40 10k 10meg 0
setplot noise2

* onoise_total is already in V rms
let vn_uvrms = onoise_total*1e6
if abs(op1.level_err_mv) gt 5
  echo "noise: operating point $&op1.level_err_mv mV off 1.8 V"
else
  echo "vn_uvrms = $&vn_uvrms"
end

* noise density for the datasheet
setplot new
let frequency_hz   = real(noise1.frequency)
let density_v_rthz = noise1.onoise_spectrum
set wr_vecnames
wrdata noise_wave.txt density_v_rthz
.endc
.end
