* pleat-drive bench servo: puts GATE at vg by moving VIN (an integrator, slow against the loop).
* It acts in the operating point and until time tfz, then holds VIN. With tfz = 0 it acts in
* the operating point only (and in .ac/.noise, as a pole near 0.16 Hz, far below the loop).
.subckt pleat_servo VIN GATE vg=1.8 tfz=0
bsv 0 nsv i = (time <= tfz) ? 1e-9*(vg - v(GATE)) : 0
csv nsv 0 1n
rsv nsv 0 1e15
evin VIN 0 nsv 0 1
.ends pleat_servo
