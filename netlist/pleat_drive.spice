*------------------------------------------------------------------------------
* pleat_drive.spice   Class-AB gate-drive buffer, top level (hand-written)
*------------------------------------------------------------------------------

* Nominal level shift V(GATE) - V(VIN), typ, vg 1.8 V, no mismatch, whole macro
* extracted: 0.9848 V (`signoff sim signoff/pleat_drive.toml shift --corner typ
* --samples 0`); make typ offsets its input step by it.
.param pleat_vshift = 0.985

.subckt pleat_drive VDD VSS EN IBIAS VIN GATE FB

* bias lines; EN qualified by bias present (ENQ, ENB)
xbias  VDD VSS IBIAS EN ENQ ENB VBN VCN VBP bias_mirror

* follower core, drawn
xcore  VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP fvf_core

* class-AB drive of the sinking device
xinv   VDD VSS VBN VBP ENB Y ZDRV cm_inverter

* Cc's plate to GATE; parks CB and Y. It takes ENQ, not the
* EN pin, so that it parks them too while IBIAS is missing.
xpre   VDD VSS ENQ ENB GATE Y CB wake_precharge

* gate parked at VDD in power-down
xclamp VDD VSS ENB GATE pd_clamp

.ends pleat_drive
