*------------------------------------------------------------------------------
* servo.spice   Slow integrator that puts GATE at vg through VIN
*------------------------------------------------------------------------------
* It acts until time tfz, then holds VIN; with tfz = 0 only in the
* operating point, and in .ac and .noise as a pole near 0.16 Hz.
.subckt pleat_servo VIN GATE vg=1.8 tfz=0
bsv 0 nsv i = (time <= tfz) ? 1e-9*(vg - v(GATE)) : 0
csv nsv 0 1n
rsv nsv 0 1e15
evin VIN 0 nsv 0 1
.ends pleat_servo
