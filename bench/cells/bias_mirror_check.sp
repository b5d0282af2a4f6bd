*------------------------------------------------------------------------------
* bias_mirror_check.sp   Bias lines alone: currents, margins, settling, park
*------------------------------------------------------------------------------
* corner.spice: models, temperature and vdd, written by make cell-checks
* (typ) or tools/crossings.py
.include corner.spice

.include build/netlist/bias_mirror.spice
.options method=gear reltol=1e-4

* EN: low 0 to 20 us (start from the parked state), high 20 to 30 us, low 30 to 90 us (power-down)
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 20u 0 20.002u {vdd} 30u {vdd} 30.002u 0)
X1 vdd 0 ibias en enq enb vbn vcn vbp bias_mirror

* IBIAS: 5 uA ideal source into an NMOS diode 4u/2u, mirrored by an equal NMOS whose drain is the pin.
* The mirror stays on in power-down (R8). Its own supply keeps the 5 uA out of VDD's reading.
VREF vref 0 {vdd}
IREF vref nref 5u
XMR1 nref nref 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMR2 ibm nref 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
VIB ibias ibm 0

* line loads: the consumers' gates
CLBN vbn 0 1.0p
CLBP vbp 0 1.0p
CLCN vcn 0 0.5p

* unit consumers (own supplies): PMOS 10u/2u at VSD 1 V, NMOS 4u/2u at VDS 1 V
VPU vpus 0 {vdd}
XPU pud vbp vpus vpus sg13_hv_pmos w=10u l=2u ng=1 m=1
VPUD pud 0 {vdd-1}
XNU nud vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
VNUD nud 0 1

* cascode contract: unit under a unit cascode, cascode drain at mid-rail
XNCU xn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XNCC ncd vcn xn 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
VNCD ncd 0 {vdd/2}

.save v(en) v(enq) v(enb) v(enq2) v(ibias2) v(enq3) v(vbp) v(vbn) v(vcn) v(xn) v(ibias) i(vdd) i(vib) i(vpud) i(vnud)
.save @n.xncu.nsg13_hv_nmos[vdss]

* detection threshold: EN high from 1 us, IBIAS 10 nA -> 1.5 uA -> 0 (30 % of nominal) over 90 us.
* EN rises after the operating point, and IBIAS starts at 10 nA: with EN high, or with the
* reference diode at zero current, the operating point had no solution at three crossings
* (transient fallback).
VDD2 vdd2 0 {vdd}
VEN2 en2 0 pwl(0 0 1u 0 1.002u {vdd})
X2 vdd2 0 ibias2 en2 enq2 enb2 vbn2 vcn2 vbp2 bias_mirror
VREF2 vref2 0 {vdd}
IREF2 vref2 nref2 pwl(0 10n 45u 1.5u 90u 0)
XMR3 nref2 nref2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMR4 ibias2 nref2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
CLBN2 vbn2 0 1.0p
CLBP2 vbp2 0 1.0p
CLCN2 vcn2 0 0.5p

* pin left low: IBIAS off, its pin at 0 V with 70 fF when EN rises at 20 us; ENQ must stay low
VDD3 vdd3 0 {vdd}
X3 vdd3 0 ibias3 en enq3 enb3 vbn3 vcn3 vbp3 bias_mirror
XMR5 ibias3 0 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
CPIN3 ibias3 0 70f
VPIN3 pin3 0 0
SPIN3 ibias3 pin3 hold3 0 swpin
VHOLD3 hold3 0 pwl(0 1 19.9u 1 19.91u 0)
.model swpin sw vt=0.5 vh=0.1 ron=1k roff=1e12
CLBN3 vbn3 0 1.0p
CLBP3 vbp3 0 1.0p
CLCN3 vcn3 0 0.5p

.control
set num_threads=1
tran 2n 90u
* start state (parked), just before EN rises
meas tran vbp_pd find v(vbp) at=19.9u
meas tran vbn_pd find v(vbn) at=19.9u
meas tran vcn_pd find v(vcn) at=19.9u
meas tran vdd_v find v(en) at=25u
let vh = vdd_v/2
* EN 50 % to ENB 50 % as EN rises
meas tran enb_tpd_s trig v(en) val=$&vh rise=1 targ v(enb) val=$&vh fall=1
let start_vbp_mv = 1000*(vdd_v - vbp_pd)
let start_vbn_mv = 1000*vbn_pd
let start_vcn_mv = 1000*vcn_pd
* enabled, settled (EN high since 20 us)
meas tran idd avg i(vdd) from=28u to=30u
meas tran iib avg i(vib) from=28u to=30u
meas tran ipu avg i(vpud) from=28u to=30u
meas tran inu avg i(vnud) from=28u to=30u
meas tran vxn avg v(xn) from=28u to=30u
meas tran vdssn avg @n.xncu.nsg13_hv_nmos[vdss] from=28u to=30u
meas tran vbp_en avg v(vbp) from=28u to=30u
meas tran vbn_en avg v(vbn) from=28u to=30u
meas tran vcn_en avg v(vcn) from=28u to=30u
* 0.3 us after the EN edge (edge midpoint at 20.001 us)
meas tran ipu_03 find i(vpud) at=20.301u
meas tran inu_03 find i(vnud) at=20.301u
meas tran vcn_03 find v(vcn) at=20.301u
* qualified enable, and the last exit of both unit currents from +-0.5 %
meas tran tenq when v(enq)=$&vh rise=1 from=20u
let late = (time gt 20.001u)*(time lt 30u)
let offp = late*(abs(i(vpud)/ipu - 1) gt 0.005)
let offn = late*(abs(i(vnud)/inu - 1) gt 0.005)
let t_settle_us = (vecmax(time*((offp + offn) gt 0)) - 20.001u)*1e6
* power-down, IBIAS mirror still on: average 50 to 60 us after EN falls, drift from 40 to 50 us
meas tran ipd avg i(vdd) from=80u to=90u
meas tran ipd_early avg i(vdd) from=70u to=80u
meas tran iib_pd avg i(vib) from=80u to=90u

let idd_en_ua = -1e6*idd
let ibias_ua = 1e6*iib
let idd_bias_ua = idd_en_ua - ibias_ua
let i_pu_ua = 1e6*ipu
let i_nu_ua = -1e6*inu
let vcn_margin_mv = 1000*(vxn - vdssn)
let vbp_v = vbp_en
let vbn_v = vbn_en
let vcn_v = vcn_en
let settle_vbp_pct = 100*(ipu_03/ipu - 1)
let settle_vbn_pct = 100*(inu_03/inu - 1)
let settle_err_pct = max(abs(settle_vbp_pct), abs(settle_vbn_pct))
let settle_vcn_mv = 1000*(vcn_03 - vcn_en)
let t_enb_ns = 1e9*enb_tpd_s
let t_enq_ns = 1e9*(tenq - 20.001u)
let ipd_na = -1e9*ipd
let ipd_drift_na = -1e9*(ipd - ipd_early)
let ibias_pd_na = 1e9*iib_pd
print start_vbp_mv start_vbn_mv start_vcn_mv
print idd_en_ua ibias_ua idd_bias_ua i_pu_ua i_nu_ua
print vbp_v vbn_v vcn_v vcn_margin_mv
print settle_vbp_pct settle_vbn_pct settle_err_pct settle_vcn_mv t_enb_ns t_enq_ns t_settle_us
print ipd_na ipd_drift_na ibias_pd_na
* detection thresholds, in % of the 5 uA nominal
let vh2 = vdd_v/2
meas tran t_on when v(enq2)=$&vh2 rise=1
meas tran t_off when v(enq2)=$&vh2 fall=1
let detect_on_pct = 100*(1.5*t_on/45u)/5
let detect_off_pct = 100*(1.5*(90u - t_off)/45u)/5
let enq_pin_low_v = vecmax(v(enq3)*(time gt 20u)*(time lt 30u))
print detect_on_pct detect_off_pct enq_pin_low_v
.endc
.end
