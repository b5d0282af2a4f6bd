=====================================
pleat-drive design review table
=====================================

1 Scope
=======

This table holds every finding of the design reviews of pleat-drive: R1 to R11 (review of the
plan), the cases 1 and 2 of the second review of the plan, F1 to F7 (review of the first cut) and
G1 to G5 (review of this redesign, made by a reviewer who had no part in it, by reading and short
single-corner runs). Each row gives the failing case that the finding named, its severity, the fix
or the reason for none, the test or run that would show it failing, and that test's latest result.

Severity is high where a binding row of the specification, or the macro's function, failed or could
fail; medium where a project row or a design margin did; low where a bench or a record did.

"Latest" is the CI run of this commit (`make test`): `signoff run signoff/pleat_drive.toml` at the
four corners (typ, slow, slow_hot, fast) with fvf_core extracted from its layout and the other four
cells from their schematics, and `signoff run signoff/fvf_core.toml`. Single-bench figures name
their command; `make crossings` figures come from `doc/crossings.md`.

2 Findings
==========

The table below lists the findings in the order the reviews made them.

.. list-table::
   :header-rows: 1
   :widths: 5 16 18 6 20 16 19

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - latest result
   * - R1
     - the compensation node cannot both compensate and slew
     - class-A fold: Miller Cc of 1.5 to 6 pF slews at 2 to 8 V/us
     - high
     - cascode (Ahuja) Cc into the fold node X; since this issue a class-AB X sink driven by a
       replica of the follower (F1)
     - slew row (`step`) at every corner; planted fault `tests/faults/no_classab_sink.patch` must
       fail it
     - {R1}
   * - R2
     - ZDRV is a second high-impedance integrator in the loop
     - a comparison node at ~3 uA: its pole below the crossover
     - high
     - cm_inverter's floating class-AB pair ties ZDRV to Y; MNC 4u/0.5u for its pole (F2)
     - phase_margin, gm_load (`pm`) at every corner
     - {R2}
   * - R3
     - wake: Cc needs recharge, precharge on the wrong side, Y winds up
     - Cc across MP1 must move 1.8 to 2.4 V through ~12 uA: ~0.5 us
     - high
     - Cc into X is recharged by the follower's class-AB current; CB and Y parked at VDD; Y and
       ZDRV excursion limits in cm_inverter
     - wake and wake_duty (`wake`, vg 1.2 and 2.4 V); model_wake (not built yet)
     - {R3}
   * - R4
     - headroom at Y is tightest at fast and slow_hot
     - MP1's VSG near VT at ff 125 C leaves the IF source no room
     - medium
     - IF source uncascoded, MN1 W/L 8, VCN lowered twice (the last time for the wide fold device)
     - headroom row (`headroom`: VDS - VDSsat from kit replicas of eight key devices, so it runs
       on the extracted core)
     - {R4}
   * - R5
     - gate capacitance is largest at 1.2 V
     - padding at 1.8 V leaves 10 to 30 % more at 1.2 V
     - medium
     - every budget uses the largest, 16.5 pF
     - gate_load (`load`)
     - {R5}
   * - R6
     - the bias can stay in its zero-current state
     - cascode branches fed through parked lines never restart
     - high
     - every branch fed from uncascoded devices
     - live and live_mismatch (`supply`: the second macro starts from power-down on its own input)
     - {R6}
   * - R7
     - benches start from an unsettled power-down
     - a short power-down gives the best case; an op with EN low floats
     - low
     - long power-down in the same run, start state printed, log check on every bench
     - `wake`, `pd` print their start state and drift; `bench/check_log.py` (tested in `tests/`)
     - {R7}
   * - R8
     - IBIAS left on in power-down costs 5 uA
     - the diode node parked at VDD while the chip sinks 5 uA
     - high
     - the pin path opens in power-down (MSW)
     - pd_ibias (`pd_ibias`)
     - {R8}
   * - R9
     - power-down entry order reversed; Cc kicks Y above VDD
     - the clamp fights MN1; Y lifted 0.3 to 0.6 V above VDD
     - medium
     - the clamp runs from ENB through its own inverter; Cc no longer ends on Y
     - park and entry_kick (`pdentry`)
     - {R9}
   * - R10
     - 0.6 mA peak is short once every gate capacitance is counted
     - 0.6 mA into 16.5 pF plus Cc and drains: 23 to 33 V/us
     - high
     - MP1 20u/0.5u, MN1's clamp knee; Cc 0.9 pF
     - slew row (`step`) with the corner's own passives
     - {R10}
   * - R11
     - bias settling of 2 % moves GATE by up to 40 mV
     - 2 % on VBN moves I2 by 1 to 6 uA: 4 to 40 mV at the gate
     - medium
     - kick capacitors on the lines; IF and the X sink ratioed from one branch. Since the bias
       fail-safe the kicks fire ~60 ns later (line settling 2.9 % at 0.3 us, typ): the wake row
       carries it
     - wake (`wake`); `bench/cells/bias_mirror_check.sp` (`make cell-checks`, `make crossings`)
     - {R11}
   * - case 1
     - the VIN servo cancels the error that the rout bench should measure
     - a servo left in a dc sweep holds the gate at its level
     - high
     - VIN found with the servo, then frozen and the servo taken out
     - rout row (`rout`); planted fault `tests/faults/low_loop_gain.patch` must fail it
     - {C1}
   * - case 2
     - wake measured only after a long power-down
     - duty-cycled use: 5 us of power-down after operation at the other level
     - medium
     - power-down parks every node at a rail, so every wake starts alike
     - wake_duty (`wake`, second macro)
     - {C2}
   * - F1
     - the rising slew rests on an open-loop kick of the input edge
     - slow: 5 fF on the boost gate took the rising slew from 59.2 to 22.7 V/us; a rise 150 ns
       after a fall 10.7 V/us
     - high
     - input-edge boost removed; class-AB X sink driven by the loop's own error: MP2S (MP2/6)
       against a 3 uA threshold, up to ~30 uA more sink at X (Design failures, items 18 and 22)
     - slew, slew_repeat, slew_ramp, slew_mismatch (`step`); fault no_classab_sink must fail the
       slew row; fvf_core's fold_peak row (`core`, drawn core alone)
     - {F1}
   * - F2
     - the loop oscillates while the buffer sources 0.35 to 0.45 mA
     - slow_hot, vg 1.2 V, 400 uA drawn, 10 mV kick: growing 40 MHz oscillation; gain margin
       1.9 dB at +200 uA
     - high
     - MNC 4u/0.5u (ZDRV pole with MPC off), wide fold device MNF 18u/0.5u at IF 15 uA, Cc 0.9 pF
       (fold pole gm_F/Cc above the inner loop; items 19 to 21)
     - pm_load, gm_load (`pm`, -500 to +500 uA, fine unwrapped sweep), kick (`kick`)
     - {F2}
   * - F3
     - the gate's slew needs 2 ns input edges
     - slow_hot, 30 ns VIN edges: 15.6 V/us rising; crossover 6.9 MHz
     - high
     - crossover 9.0 to 9.4 MHz at slow_hot and the class-AB X sink of F1
     - slew_ramp (`step`, tedge 30 ns)
     - {F3}
   * - F4
     - with EN high and no bias current the pass gate falls low
     - typ, IBIAS 0, EN high: GATE at 0.71 V
     - high
     - bias-present detection in bias_mirror (MPD against a weak pull-down) qualifies EN into ENQ
       and ENB (items 32 to 37)
     - no_bias (`no_bias`: IBIAS 0 and 50 nA, and a slow ramp)
     - {F4}
   * - F5
     - the step bench does not step the gate from 1.2 to 2.4 V away from typ
     - slow 1.280 to 2.479 V, fast 1.101 to 2.298 V
     - medium
     - `step` finds each corner's input levels with the servo and withholds its slews when a
       level is off by more than 20 mV
     - step_levels (`step`)
     - {F5}
   * - F6
     - benches drive VIN and EN from ideal sources
     - every bench but three drove VIN from the servo's ideal output
     - low
     - VIN through 1 kOhm in every bench; EN through a weak two-inverter driver (`pleat_en`)
     - every bench (`bench/load.spice`)
     - {F6}
   * - F7
     - the start-up row fails under mismatch for the bench's reason
     - 20 samples: live = 0 where the second macro's shift differed by up to 43 mV
     - low
     - each macro compared with its own settled level on its own frozen input
     - live_mismatch (`supply`, 30 samples)
     - {F7}
{GROWS}
3 Changes to the plan
=====================

The plan (architecture, revision 3) changed twice; each change is also written beside the devices
concerned in the cell's schematic.

3.1 First cut
-------------

The first cut changed the plan's cells and ports as follows.

- **cm_inverter takes Y instead of ISNS** (ports VDD VSS VBN VBP ENB Y ZDRV). A current comparison
  (ISNS against a reference into a diode that MN1 mirrors) either limits MN1's peak current to the
  mirror ratio times the reference, or leaves the diode at nA at rest with ZDRV's pole below the
  crossover (R2; Design failures, item 2). The cell is a floating class-AB pair between Y and ZDRV
  with translinear replicas that set MP1's and MN1's rest currents, plus the excursion limits of Y
  and ZDRV (R3).
- **fvf_core ports: VDD VSS VIN FB GATE Y ZDRV CB VBN VCN VBP.** ISNS and the sense replica MP1S
  are gone; VCP is gone because the IF source is not cascoded (R4 at fast); Y and ZDRV are both
  ports because the fold's current closes through cm_inverter.
- **Compensation from the gate side CB into the fold node X** (cascode compensation), not Miller
  from Y with a nulling resistor: the Miller charge through Y at class-A current pinned the gate at
  a rail after each step (R1; Design failures, item 1). The X clamp (MXC, with a foot that opens in
  power-down) stops the falling edge's undershoot.
- **wake_precharge (ports VDD VSS EN ENB GATE Y CB)** ties CB to GATE while enabled and, in
  power-down, parks CB and Y at VDD rather than holding CB near the gate level: the wake starts from
  one state whatever came before, and X's class-AB current restores Cc's charge during the slew
  (R3, case 2).
- **bias_mirror has no VCP line**: nothing uses it.

3.2 This redesign
-----------------

The redesign of corners, mismatch and the drawn core changed the plan as follows.

- **Class-AB X sink (F1).** fvf_core drops the input-edge boost (CB0, RB, MNB on VBNX). A replica of
  the follower, MP2S (MP2/6, same gate and source), feeds a diode MND; MNM (2.5 x MND) holds node W
  low against a 3 uA source MPW while MP2 keeps ~0.6 of its rest current. When the loop's error
  turns MP2 down on a rising edge, W rises and MNB (9 x the diode MNW) adds up to ~30 uA to the X
  sink; it is off at rest and in small signal. Every ratioed pair is drawn from equal fingers:
  unequal finger widths moved the threshold with temperature (item 39).
- **Loop (F2, F3).** Cc 0.9 pF (was 1.33 pF); the fold device MNF 18u/0.5u at IF 15 uA (was 3u/0.5u
  at 10 uA); the X sink 28 uA; cm_inverter's MNC 4u/0.5u with its replica MNCR 2u/0.5u. The fold's
  pole gm_F/(Cc + C_X), not the output pole, bounds the crossover of the Ahuja loop (item 21).
- **Bias fail-safe (F4).** bias_mirror gains the output ENQ (ports VDD VSS IBIAS EN ENQ ENB VBN VCN
  VBP): EN qualified by bias present. wake_precharge takes ENQ instead of the EN pin.
- **Bias lines.** VCN ~80 mV lower (MNT 0.9u/5.5u) for the wide fold device's headroom at fast;
  2 pF on VBN against the noise that the X sink copies 5.5 times (items 23 and 25).
- **Supply.** MN1's replica MN1R 0.65u: MN1 rests ~3 uA lower, for margin under mismatch (item 38).
- **Drawn core.** fvf_core is drawn in `layout/fvf_core.tcl` (2552 um2 against 20,000 um2) and loses
  its estimated wire loads; every bench simulates its extraction.

4 Other reports
===============

{OTHER}
