# Design review: findings, their tests and their latest results

The findings are those of the plan's design review (R1 to R11) and of the second review of the plan
(issue cases 1 and 2). Each names the bench or run that would show it failing and its latest result.
"Latest" is the run `signoff run signoff/pleat_drive.toml` of this commit: all four corners (typ, slow,
slow_hot, fast) and both gate levels where the row sets them, on the schematic with the kit's
estimated wire loads (the core is not drawn yet). Single-bench figures come from
`signoff sim signoff/pleat_drive.toml BENCH --corner C`, or from `make cell-checks` (typ) where named.

| id | finding | test or run | latest result |
|---|---|---|---|
| R1 | the compensation node cannot both compensate and slew | `step` (slew row) and `pm` (phase_margin row) at every corner; planted fault `tests/faults/no_rising_boost.patch` (removes the rising-edge boost) must fail the slew row | slew 41.5 V/us worst (slow_hot), 67.4 at typ; phase margin 72.1 to 84.8 deg; the fault is caught (faults check passes) |
| R2 | ZDRV is a second high-impedance integrator in the loop | `pm` at vg 1.2 and 2.4 V at every corner (prints gm_db too); `step` prints the overshoot of both edges | ZDRV is tied to Y by cm_inverter's floating class-AB pair, one node: phase margin >= 72.1 deg, gain margin 10.2 to 11.0 dB; overshoot at most 6.2 mV rising, 60 mV falling (slow) |
| R3 | wake: Cc needs recharge, precharge on the wrong side, Y winds up | `wake` at vg 1.2 and 2.4 V at every corner (prints undershoot and start state); Y and ZDRV excursion limits in cm_inverter; `model` (wake_err_pct) not built yet | t_wake 0.162 to 0.193 us, undershoot <= 25 mV; Cc (from the gate side into X) is recharged through X by the follower's class-AB current during the wake slew, so no hold of V(Cc) is needed (changes below); model pending |
| R4 | headroom at Y is tightest at fast and slow_hot | `headroom` (project row >= 50 mV): VDS - VDSsat of MP2, MNX, MNF, MPF, MP1, MN1, MPC, MNC at every corner, both gate levels | worst 88.4 mV (fast, vg 2.4 V), 110 mV at slow_hot, 121 mV at slow, 122 mV at typ, after the IF source lost its cascode, MN1 went to W/L 8 and VCN came down 50 mV (Design failures, items 9, 12 and 13) |
| R5 | gate capacitance is largest at 1.2 V | `load` (project row gate_load <= 16.5 pF): the fixture's gate capacitance at 1.2, 1.8, 2.4 V | typ 15.26 / 15.00 / 14.69 pF (padded to 15.0 pF at 1.8 V); largest 16.41 pF at slow, 1.2 V |
| R6 | the bias can stay in its zero-current state | `supply` (project row live >= 1): a second macro starts from the power-down state (bias lines parked at the rails) and must reach vg within 20 mV; `wake` at every corner | live = 1 at every corner and both gate levels |
| R7 | benches start from an unsettled power-down | `wake` and `pd` print their start state and drift; every bench's log is checked for a transient fallback of the operating point (`bench/check_log.py`, tested in `tests/`) | every node of the macro is held to a rail in power-down: wake start state gate = VDD, drift < 1e-9 mV over the last 2 us; pd drift 0 % at fast (4.48 nA); no run fell back (op_ok = 1 everywhere) |
| R8 | IBIAS left on in power-down costs 5 uA | `pd_ibias` (project row <= 200 nA) at every corner; the wake bench's IBIAS mirror stays on throughout | 4.65 nA at fast (the IBIAS pin switch opens in power-down) |
| R9 | power-down entry order reversed; Cc kicks Y above VDD | `pdentry` at every corner (project rows park <= 1 us and entry_kick <= 100 mV); the clamp is driven from ENB through its own inverter | park 0.083 to 0.165 us; Y at most 0.86 mV above VDD; peak supply current printed (0.46 to 0.88 mA, the clamp charging the gate) |
| R10 | 0.6 mA peak is short once every gate capacitance is counted | `step` at every corner, with the corner's own passives (16.4 pF gate at slow) plus Cc and the devices | slowest edge 41.5 V/us (slow_hot), target 35 V/us met at every corner |
| R11 | bias settling of 2 % moves GATE by up to 40 mV | `wake` at every corner; bias_mirror's check deck prints the line settling at 0.3 us | gate within 20 mV from 0.193 us on at every corner; line settling at 0.3 us 0.13 % at slow (the budget's corner), 0.64 % at typ (`make cell-checks`), 1.9 % at slow_hot and 1.8 % at fast (the same deck with its corner lines changed) |
| case 1 | the VIN servo cancels the error that the rout bench should measure | `rout` finds VIN with the servo at zero load, then freezes VIN and takes the servo out before forcing +-200 uA (prints frozen_err_mv); planted fault `tests/faults/low_loop_gain.patch` (a 200 kOhm resistor from Y to VDD) must fail the rout row | fixed: rout 3.0 Ohm at typ, 12.8 Ohm worst (fast); with the fault applied by hand the bench read 190 to 330 Ohm over the corners, and the faults check passes |
| case 2 | wake measured only after a long power-down, not in duty-cycled use | `wake` runs a second macro enabled at the other gate level, powers it down for 5 us, moves VIN to vg's value, and wakes it; t_wake_us is the larger of both; project row wake_duty | fixed: t_wake_short equals t_wake_long at every corner (0.162 to 0.193 us): power-down parks CB at VDD with the gate, so the wake starts from the same state whatever came before |

Other reports: the level-shift error under mismatch (shift bench, 50 samples at typ) is +0.9 mV mean
and 10.3 mV sigma (3 sigma band -30.1 to +31.9 mV); the plan's design target of 3 sigma <= 10 mV is not
met (it is no limit of the specification). Noise 264.0 uVrms (stretch limit 300) and THD -52.0 dB
(stretch limit -40 dB) at typ.

## Changes to the plan (architecture, sections 4 and 5)

Each change is also written in the cell's schematic, beside the devices concerned.

- **cm_inverter takes Y instead of ISNS** (ports VDD VSS VBN VBP ENB Y ZDRV). A current comparison
  (ISNS against a reference into a diode that MN1 mirrors) limits MN1's peak current to the mirror ratio
  times the reference, or leaves the diode at nA at rest with ZDRV's pole below the crossover (R2;
  Design failures, item 2). The cell is now a floating class-AB pair between Y and ZDRV with translinear
  replicas that set MP1's and MN1's rest currents, plus the excursion limits of Y and ZDRV (R3). It still
  drives the sinking device, inverted against the sourcing device.
- **fvf_core ports: VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP.** ISNS and the sense replica MP1S are
  gone (above); VCP is gone because the IF source is not cascoded (R4 at fast); Y and ZDRV are both ports
  because the fold's current closes through cm_inverter. MNF drains into ZDRV, the IF source feeds Y.
- **Compensation: Cc (1.2 pF) from the gate side CB into the fold node X (cascode compensation)**, not
  Miller from Y with a nulling resistor: the Miller charge through Y at class-A current pinned the gate at
  a rail after each step (R1; Design failures, item 1). Two additions make it slew: a rising-edge boost
  (MNB, kicked by VIN through CB0, off at rest) and the X clamp (MXC, with a foot that opens in
  power-down), which stops the falling edge's undershoot.
- **wake_precharge (ports VDD VSS EN ENB GATE Y CB; VIN dropped)** ties CB to GATE while enabled and, in
  power-down, parks CB and Y at VDD rather than holding CB near the gate level: with Cc into X the
  wake starts from one state whatever came before, and X's class-AB current restores Cc's charge during
  the slew (R3, case 2). Y's excursion limit moved to cm_inverter.
- **bias_mirror has no VCP line** (ports VDD VSS IBIAS EN ENB VBN VCN VBP): nothing uses it.
- **Budgets:** enabled supply 59.9 to 62.4 uA at typ (design target <= 70 uA). At typ with the gate at
  1.8 V (operating point of the benches' set-up, a trial op deck): I2 12.5 uA, IF 10.6 uA, X sink
  23.1 uA, MP1 32.9 uA, MN1 20.4 uA. Power-down 4.5 nA at fast.
