* pleat-drive: class-AB gate-drive buffer, top level (hand-written over the xschem leaf cells)
* Nominal level shift V(GATE) - V(VIN) at typ, vg = 1.8 V, no mismatch: 1.0099 V from
* `signoff sim signoff/pleat_drive.toml shift --corner typ --samples 0` (shift_v).
.param pleat_vshift = 1.010
.subckt pleat_drive VDD VSS EN IBIAS VIN GATE FB
xbias VDD VSS IBIAS EN ENB VBN VCN VBP bias_mirror
xcore VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP fvf_core
xinv VDD VSS VBN VBP ENB Y ZDRV cm_inverter
xpre VDD VSS EN ENB GATE Y CB wake_precharge
xclamp VDD VSS ENB GATE pd_clamp
.ends pleat_drive
