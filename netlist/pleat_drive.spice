* pleat-drive: class-AB gate-drive buffer, top level (hand-written over the xschem leaf cells)
* Nominal level shift V(GATE) - V(VIN) at typ, vg = 1.8 V, no mismatch: 1.0054 V from
* `signoff sim signoff/pleat_drive.toml shift --corner typ --samples 0` (shift_v). The step bench
* offsets its input by it (the specification's make typ).
.param pleat_vshift = 1.005
.subckt pleat_drive VDD VSS EN IBIAS VIN GATE FB
* Ports: VDD VSS one 3.0 to 3.6 V rail; EN high = enabled, low = power-down with GATE parked at VDD;
* IBIAS the chip's 5 uA reference, drawn out of the pin (the pin path opens in power-down);
* VIN the follower's input, GATE = VIN + ~1.0 V; GATE the pass gate; FB the follower's source,
* tied to GATE at the pass gate (Kelvin).
* bias_mirror: VBN, VCN, VBP from IBIAS, start-up, power-down parking; EN qualified by a
*   bias-present detection: ENQ (and ENB) follow EN only while IBIAS flows (finding F4)
* fvf_core: the follower MP2, the fold X -> ZDRV, the IF source into Y, MP1 / MN1, Cc from CB into X
* cm_inverter: the floating class-AB pair between Y and ZDRV that drives the sinking device MN1
* wake_precharge: CB to GATE while enabled; CB and Y parked at VDD in power-down. It takes the
*   qualified ENQ, not the EN pin, so that it parks CB and Y with the rest while IBIAS is missing.
* pd_clamp: parks GATE at VDD in power-down, through its own inverter from ENB
xbias VDD VSS IBIAS EN ENQ ENB VBN VCN VBP bias_mirror
xcore VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP fvf_core
xinv VDD VSS VBN VBP ENB Y ZDRV cm_inverter
xpre VDD VSS ENQ ENB GATE Y CB wake_precharge
xclamp VDD VSS ENB GATE pd_clamp
.ends pleat_drive
