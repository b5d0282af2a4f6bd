* noise: gate noise from 10 kHz to 10 MHz, .noise on the schematic, gate at 1.8 V
* VIN comes from the servo's operating point through 1 kOhm (its noise counts). The bench's bias
* reference is an ideal source into an NMOS mirror: its mirror devices are the bench's and count too.
.include netlist/pleat_drive.spice
.include bench/load.spice
.include bench/servo.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en ibias vin gate fb pleat_drive
xld gate fb vdd 0 pleat_load
xib ibias 0 pleat_ibias
xsv vsv gate pleat_servo vg=1.8
.nodeset v(xsv.nsv)=0.8
vac vsv2 vsv dc 0 ac 1
rin vsv2 vin 1k
.control
set num_threads=1
noise v(gate) vac dec 40 10k 10meg 0
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
