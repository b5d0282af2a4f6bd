*------------------------------------------------------------------------------
* load.spice   Pass-gate load, bias and enable fixtures of the benches
*------------------------------------------------------------------------------

* pass device and gate pad
* 50 mA into RL at gate 1.2 V (typ); pad to 15.0 pF at 1.8 V
.subckt pleat_pass GATE VDD VSS
vddp   vddp  VSS   {vdd}
xmpass d     GATE  vddp  vddp  sg13_hv_pmos  w=820u   l=0.45u  ng=82
rl     d     VSS   50
xcout  d     VSS   cap_cmim  w=258u    l=258u
xpad   GATE  VDD   cap_cmim  w=93.84u  l=93.84u
.ends pleat_pass

* load with its Kelvin tie
.subckt pleat_load GATE FB VDD VSS
xpass    GATE  VDD  VSS  pleat_pass
vkelvin  FB    GATE 0
.ends pleat_load

* bias current: NMOS mirror output drawing 5 uA out of the pin
.subckt pleat_ibias IBIAS VSS
iref   VDDI   nref   5u
vddi   VDDI   VSS    3.3
xmr    nref   nref   VSS  VSS  sg13_hv_nmos  w=4u  l=2u
xmo    IBIAS  nref   VSS  VSS  sg13_hv_nmos  w=4u  l=2u
.ends pleat_ibias

* enable driver: weak logic buffer on the macro's own VDD
* IN from an ideal source with 2 ns edges; minimum devices
* give EN edges of about 1 ns (10 to 90 %) at typ
.subckt pleat_en IN EN VDD VSS
xmp1   mid    IN     VDD  VDD  sg13_hv_pmos  w=0.6u  l=0.45u
xmn1   mid    IN     VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u
xmp2   EN     mid    VDD  VDD  sg13_hv_pmos  w=0.6u  l=0.45u
xmn2   EN     mid    VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u
.ends pleat_en
