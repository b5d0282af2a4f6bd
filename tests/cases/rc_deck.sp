* written by tests/cases/make_cases.py
* an RC of 1 us, and a loop of three buffered 1 us poles with gain 4

* RC step at 1 us
vin  in   0    dc 0 pwl(0 0 1u 0 1.001u 1)
r1   in   out  1k
c1   out  0    1n

* loop gain T = 4 / (1 + s tau)^3
vac  a0   0    dc 0 ac 1
e1   b1   0    a0 0 4
r2   b1   c2   1k
c2   c2   0    1n
e2   b2   0    c2 0 1
r3   b2   c3   1k
c3   c3   0    1n
e3   b3   0    c3 0 1
r4   b3   loop 1k
c4   loop 0    1n

.control
set num_threads=1

* transient: raw files and wrdata tables
tran 5n 10u
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
wrdata rc_pairs.txt v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata rc_single.txt v(out) v(in)

* loop gain
ac dec 50 1k 100meg
write loop_ascii.raw v(loop)
set filetype=binary
write loop_binary.raw v(loop)
wrdata loop_table.txt v(loop)
unset wr_singlescale
unset wr_vecnames
wrdata loop_pairs.txt v(loop)
.endc
.end
