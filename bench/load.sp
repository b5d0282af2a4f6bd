*------------------------------------------------------------------------------
* load.sp   Gate capacitance of the load fixture at 1.2, 1.8, 2.4 V
*------------------------------------------------------------------------------
.include bench/load.spice
vdd vdd 0 {vdd}
vg1 g1 0 dc 1.2 ac 1
xl1 g1 vdd 0 pleat_pass
vg2 g2 0 dc 1.8 ac 1
xl2 g2 vdd 0 pleat_pass
vg3 g3 0 dc 2.4 ac 1
xl3 g3 vdd 0 pleat_pass
.control
set num_threads=1
ac lin 1 100k 100k
let cgate_pf_1p2 = imag(-i(vg1))/(2*pi*100e3)*1e12
let cgate_pf_1p8 = imag(-i(vg2))/(2*pi*100e3)*1e12
let cgate_pf_2p4 = imag(-i(vg3))/(2*pi*100e3)*1e12
let cgate_max_pf = max(max(cgate_pf_1p2, cgate_pf_1p8), cgate_pf_2p4)
echo "cgate_pf_1p2 = $&cgate_pf_1p2"
echo "cgate_pf_1p8 = $&cgate_pf_1p8"
echo "cgate_pf_2p4 = $&cgate_pf_2p4"
echo "cgate_max_pf = $&cgate_max_pf"
.endc
.end
