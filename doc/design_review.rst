=====================================
pleat-drive design review table
=====================================

1 Scope
=======

This table holds every finding of the design reviews of pleat-drive: R1 to R11 (review of the
plan), the cases 1 and 2 of the second review of the plan, F1 to F7 (review of the first cut) and
G1 to G5 (review of this redesign, made by a reviewer who had no part in it, by reading and short
single-corner runs), P1 to P5 (review of plan revision 4), S1 to S4 and N1 to N5 (round 3:
sensitivities found by a reviewer, and a new user's run of the README's targets), and D1 (a
reading of the datasheet). Each row gives
the failing case that the finding named, its severity, the fix or the reason for none, the test or
run that would show it failing, and that test's latest result.

Severity is high where a binding row of the specification, or the macro's function, failed or could
fail; medium where a project row or a design margin did; low where a bench or a record did.

"Latest" differs by row. Rows R1 to G5 keep the figures of the last run before the macro was
drawn (`make test` at commit b3a808f: `signoff run signoff/pleat_drive.toml` at the four corners
with fvf_core extracted and the other four cells from their schematics); each row's test is
unchanged, and the same rows run on the whole macro's extraction are in the README's results
table, from the CI run of this commit. Rows P1 to D1 give this commit's results. Single-bench
figures name their command; `make crossings` figures come from `doc/crossings.md`.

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
     - slew 38.4 V/us worst (slow_hot), 43.7 at typ; the fault is caught (faults check passes)
   * - R2
     - ZDRV is a second high-impedance integrator in the loop
     - a comparison node at ~3 uA: its pole below the crossover
     - high
     - cm_inverter's floating class-AB pair ties ZDRV to Y; MNC 4u/0.5u for its pole (F2)
     - phase_margin, gm_load (`pm`) at every corner
     - phase margin 59.1 to 69.3 deg; gain margin >= 7.80 dB (slow, +500 uA, vg 1.8 V)
   * - R3
     - wake: Cc needs recharge, precharge on the wrong side, Y winds up
     - Cc across MP1 must move 1.8 to 2.4 V through ~12 uA: ~0.5 us
     - high
     - Cc into X is recharged by the follower's class-AB current; CB and Y parked at VDD; Y and
       ZDRV excursion limits in cm_inverter
     - wake and wake_duty (`wake`, vg 1.2 and 2.4 V); model_wake (`model`: the model's five
       terms from block runs against the transistors' wake)
     - wake 0.41 to 0.56 us (worst slow_hot, vg 1.2 V), wake_duty equal; model_wake 0.16 to
       0.74 %
   * - R4
     - headroom at Y is tightest at fast and slow_hot
     - MP1's VSG near VT at ff 125 C leaves the IF source no room
     - medium
     - IF source uncascoded, MN1 W/L 8, VCN lowered twice (the last time for the wide fold device)
     - headroom row (`headroom`: VDS - VDSsat from kit replicas of eight key devices, so it runs
       on the extracted core)
     - worst margin 99.6 mV (fast, vg 2.4 V)
   * - R5
     - gate capacitance is largest at 1.2 V
     - padding at 1.8 V leaves 10 to 30 % more at 1.2 V
     - medium
     - every budget uses the largest, 16.5 pF
     - gate_load (`load`)
     - 15.26 pF at typ, largest 16.41 pF (slow)
   * - R6
     - the bias can stay in its zero-current state
     - cascode branches fed through parked lines never restart
     - high
     - every branch fed from uncascoded devices
     - live and live_mismatch (`supply`: the second macro starts from power-down on its own input)
     - live = 1 at every corner and gate level; live_mismatch = 1 in all 30 samples
   * - R7
     - benches start from an unsettled power-down
     - a short power-down gives the best case; an op with EN low floats
     - low
     - long power-down in the same run, start state printed, log check on every bench
     - `wake`, `pd` print their start state and drift; `bench/check_log.py` (tested in `tests/`)
     - wake start state: gate 3.3 V, drift 8e-12 mV over 2 us (typ); pd drift 0.003 % at fast; every
       bench's log check passed
   * - R8
     - IBIAS left on in power-down costs 5 uA
     - the diode node parked at VDD while the chip sinks 5 uA
     - high
     - the pin path opens in power-down (MSW)
     - pd_ibias (`pd_ibias`)
     - 8.12 nA at fast
   * - R9
     - power-down entry order reversed; Cc kicks Y above VDD
     - the clamp fights MN1; Y lifted 0.3 to 0.6 V above VDD
     - medium
     - the clamp runs from ENB through its own inverter; Cc no longer ends on Y
     - park and entry_kick (`pdentry`)
     - park 0.14 to 0.26 us; Y at most 0.49 mV above VDD
   * - R10
     - 0.6 mA peak is short once every gate capacitance is counted
     - 0.6 mA into 16.5 pF plus Cc and drains: 23 to 33 V/us
     - high
     - MP1 20u/0.5u, MN1's clamp knee; Cc 0.9 pF
     - slew row (`step`) with the corner's own passives
     - slowest edge 38.4 V/us (slow_hot)
   * - R11
     - bias settling of 2 % moves GATE by up to 40 mV
     - 2 % on VBN moves I2 by 1 to 6 uA: 4 to 40 mV at the gate
     - medium
     - kick capacitors on the lines; IF and the X sink ratioed from one branch. Since the bias
       fail-safe and its pin-charge replica (G1) the lines start at the qualified enable, 142 to
       164 ns after EN, and settle to 0.5 % 0.59 to 0.91 us after EN (`make crossings`): the
       plan's 0.5 % at 0.3 us is missed and listed; the wake row carries the settling
     - wake (`wake`); `bench/cells/bias_mirror_check.sp` (`make cell-checks`, `make crossings`)
     - wake as R3; crossings: lines within 0.5 % 0.59 to 0.91 us after EN, 0.3 us budget missed and
       listed
   * - case 1
     - the VIN servo cancels the error that the rout bench should measure
     - a servo left in a dc sweep holds the gate at its level
     - high
     - VIN found with the servo, then frozen and the servo taken out
     - rout row (`rout`); planted fault `tests/faults/low_loop_gain.patch` must fail it (since
       the macro is drawn, `tests/faults/precharge_on_enb.patch`: Design failures, item 77)
     - rout 4.1 Ohm at typ, 19.6 Ohm worst (fast, vg 1.2 V); the fault is caught
   * - case 2
     - wake measured only after a long power-down
     - duty-cycled use: 5 us of power-down after operation at the other level
     - medium
     - power-down parks every node at a rail, so every wake starts alike
     - wake_duty (`wake`, second macro)
     - wake_duty 0.41 to 0.56 us, equal to the long power-down at every corner
   * - F1
     - the rising slew rests on an open-loop kick of the input edge
     - slow: 5 fF on the boost gate took the rising slew from 59.2 to 22.7 V/us; a rise 150 ns
       after a fall 10.7 V/us
     - high
     - input-edge boost removed; class-AB X sink driven by the loop's own error: MP2S (MP2/6)
       against a 3 uA threshold, up to ~30 uA more sink at X (Design failures, items 18 and 22)
     - slew, slew_repeat, slew_ramp, slew_mismatch (`step`); fault no_classab_sink must fail the
       slew row; fvf_core's fold_peak row (`core`, drawn core alone)
     - slew 38.4, slew_repeat 38.4 V/us worst (slow_hot); slew_mismatch >= 36.8 V/us; fold_peak 46.9
       to 50.0 uA (>= 44); fault no_classab_sink caught
   * - F2
     - the loop oscillates while the buffer sources 0.35 to 0.45 mA
     - slow_hot, vg 1.2 V, 400 uA drawn, 10 mV kick: growing 40 MHz oscillation; gain margin
       1.9 dB at +200 uA
     - high
     - MNC 4u/0.5u (ZDRV pole with MPC off), wide fold device MNF 18u/0.5u at IF 15 uA, Cc 0.9 pF
       (fold pole gm_F/Cc above the inner loop; items 19 to 21)
     - pm_load, gm_load (`pm`, -500 to +500 uA, fine unwrapped sweep), kick (`kick`)
     - pm_load >= 81.8 deg, gm_load >= 7.80 dB at every corner and load; kick ringing below 0.001 mV
       1.5 us on
   * - F3
     - the gate's slew needs 2 ns input edges
     - slow_hot, 30 ns VIN edges: 15.6 V/us rising; crossover 6.9 MHz
     - high
     - crossover 9.0 to 9.4 MHz at slow_hot and the class-AB X sink of F1
     - slew_ramp (`step`, tedge 30 ns)
     - slew_ramp 33.1 V/us worst (slow_hot, 30 ns edges)
   * - F4
     - with EN high and no bias current the pass gate falls low
     - typ, IBIAS 0, EN high: GATE at 0.71 V
     - high
     - bias-present detection in bias_mirror (MPD against a weak pull-down) qualifies EN into ENQ
       and ENB (items 32 to 37)
     - no_bias (`no_bias`: IBIAS 0 and 50 nA, and a slow ramp)
     - no_bias 11.0 to 21.3 mV below VDD (worst fast, on power-up; see G1)
   * - F5
     - the step bench does not step the gate from 1.2 to 2.4 V away from typ
     - slow 1.280 to 2.479 V, fast 1.101 to 2.298 V
     - medium
     - `step` finds each corner's input levels with the servo and withholds its slews when a
       level is off by more than 20 mV
     - step_levels (`step`)
     - step_levels at most 0.003 mV (slow)
   * - F6
     - benches drive VIN and EN from ideal sources
     - every bench but three drove VIN from the servo's ideal output
     - low
     - VIN through 1 kOhm in every bench; EN through a weak two-inverter driver (`pleat_en`)
     - every bench (`bench/load.spice`)
     - every bench ran with its log check passed at every corner
   * - F7
     - the start-up row fails under mismatch for the bench's reason
     - 20 samples: live = 0 where the second macro's shift differed by up to 43 mV
     - low
     - each macro compared with its own settled level on its own frozen input
     - live_mismatch (`supply`, 30 samples)
     - live_mismatch = 1 in all 30 samples
   * - G1
     - a capacitance on the IBIAS pin defeats the bias fail-safe
     - reference missing (IBIAS 0 or 50 nA), 100 to 200 fF on the pin left low, EN rises: the macro
       enables falsely and GATE falls to 0.72 V (fast, 100 fF) to 1.01 V (slow, 200 fF) for 1 to
       2 us; power-up with EN tied high and 300 fF: 0.66 V at fast
     - high
     - a pin-charge replica pulls BOK down by 1.8 times the charging current of a 1 pF pin (CRS
       from the pin and a kick CKS from the internal enable into the diode MNSD, mirrored 12 times
       by MNSK), held off in power-down and once the enable is qualified; CBD 0.06 pF (Design
       failures, items 41 to 45)
     - no_bias (`no_bias`: 1 pF on the pin, IBIAS 0 and 50 nA, from power-down and at power-up
       with EN tied high, 1 and 10 us VDD ramps, judged from VDD 2 V; the deepest excursion)
     - no_bias 11.0 (slow) to 21.3 mV (fast, power-up); after the EN edge at most 0.005 mV
   * - G2
     - the EN pin drives the bias parks directly
     - a 10 us EN ramp: gate undershoot 189 mV (typ), 245 mV (fast); EN at VDD - 0.6 V (fast):
       supply 67.5 to 48.1 uA, rising slew 47.8 to 29.5 V/us
     - medium
     - an EN input stage in bias_mirror: a Schmitt trigger (0.67 and 0.33 VDD), a one-sided
       400 kOhm x 0.15 pF filter, a ratioed inverter; all of bias_mirror, the parks MPU0 and MPU1
       included, runs from the filtered enable ENI (items 40 and 46)
     - en_ramp (`en_ramp`: 10 us EN ramp, EN at VDD - 0.6 V and at VSS + 0.6 V, no capacitance
       on IBIAS)
     - en_ramp at most 0.0053 mV (fast) against 30 mV, with no capacitance on IBIAS; capacitance
       there makes the gate undershoot on waking (D1)
   * - G3
     - a short EN glitch low disturbs the gate by hundreds of mV
     - slow, ~5 ns low, vg 1.2 V: gate 1.54 V peak, 0.95 V minimum
     - medium
     - the one-sided filter of G2 holds ENI high through glitches of 2 to 20 ns at every corner.
       Open: a 50 ns pulse at fast reaches ENI for a few ns and wakes with 192 mV of undershoot
       (item 48); a minimum power-down time would close it
     - en_glitch (`en_glitch`: 2, 5, 20 ns; 50 and 100 ns printed, not judged)
     - en_glitch at most 0.066 mV against 30 mV; the 50 ns pulse at fast 192 mV (printed, open)
   * - G4
     - `make typ` does not step the gate from 1.2 to 2.4 V
     - the top netlist's nominal level shift 1.005 V against 0.988 V measured (shift, typ, no
       mismatch): the step's levels 17 mV off
     - low
     - pleat_vshift re-measured and set to 0.988 V, its run named beside it
     - `make typ` (step, typ, servo off); step_levels at every corner with the servo
     - `make typ` (typ, servo off): gate 1.201 and 2.399 V, 1.2 mV off; step_levels with the
       servo at most 0.003 mV
   * - G5
     - the undrawn cells' links to the drawn core carry no wire load, and the loop rows skip the
       gate's middle level
     - the reviewer's loop and kick runs with 20 to 50 fF on Y or ZDRV, 400 uA sourced, gate
       1.8 V, slow_hot; a trial run at gate 2.0 V with those loads settled on a false operating
       point (Design failures, bench faults)
     - medium
     - estimated 20 fF loads on Y, ZDRV (cm_inverter), CB and GATE (wake_precharge) until those
       cells are drawn; pm_load and gm_load at 1.2, 1.8 and 2.4 V; pm, headroom, kick and noise set
       the core's nodes and withhold their figures off the level
     - pm_load, gm_load (`pm`), kick (`kick`), headroom, noise
     - pm_load >= 81.8 deg, gm_load >= 7.80 dB (slow, +500 uA, vg 1.8 V); headroom >= 99.6 mV; noise
       243.7 uVrms
   * - P1
     - in LP the crossover falls half as far as the other poles (review of plan revision 4)
     - a quarter of I2 leaves gm2 at 0.45x while the other rests fall to 0.25 to 0.3x: estimated
       phase margin 41 to 47 deg at fast, gain margin 3 to 5 dB at +100 uA
     - high
     - next issue (the low-power mode): keep MP2's current density in LP by switching MP2 and
       MP2S units in the lines' ratio
     - next issue: pm and gm_load in LP at every corner
     - not built yet (the low-power mode is the next issue)
   * - P2
     - the mode change steps the gate with VIN held
     - VSG(MP2) falls 0.13 to 0.2 V at a quarter current, in under 1 us
     - high
     - next issue: a row on the gate's whole move at a mode change, <= 20 mV at every corner
     - next issue
     - not built yet
   * - P3
     - LP quarters the bias-present detection
     - the enable threshold moves from 7 to 12 % to 28 to 60 % of nominal
     - high
     - next issue: detection reads the pin current at one ratio in both modes
     - next issue: wake into LP at 70 % of the reference; the no-bias park in LP
     - not built yet
   * - P4
     - the fallback would leave the links between cells unloaded
     - drawn leaves lose their estimated loads; without the macro's extraction Y keeps 12.8 fF and
       ZDRV 8.2 fF, lighter than the earlier sign-off's 20 fF
     - medium
     - no fallback was needed: signoff extracts the whole macro flat, and every bench simulates it,
       so every link between cells carries its own drawn strap; no estimated load remains in any
       netlist
     - every bench of `signoff run signoff/pleat_drive.toml` (its spec table names the netlist
       simulated: the whole macro extracted)
     - every bench of the main sign-off simulates the macro's flat extraction (the Netlists
       column of the README's table); in it Y carries 23.7 fF, ZDRV 19.7 fF, CB 23.1 fF and GATE
       28.9 fF (the step bench's netlist at typ), against the fallback's floor of 20, 20, 10 and
       20 fF; gain margin at least 9.27 dB (gm_load, fast, +500 uA, vg 2.4 V)
   * - P5
     - the starting floorplan did not match the drawn core
     - GATE could not leave at a right edge beside MP1 and behind Cc both; the precharge and clamp
       bottom-right put ENQ and ENB over 100 um past Y and ZDRV
     - medium
     - `layout/pleat_drive.tcl`: precharge and clamp under the core's output devices; GATE and FB
       as separate Metal5 tracks under Cc to the right edge; CB down from Cc's top plate in
       TopMetal1; Y one straight Metal3 line; ENQ and ENB along the VSS side, apart from the bias
       lines by a VSS shield; a free track and left-edge room for LP
     - the macro's DRC, LVS and LEF (`signoff run signoff/macro.toml`); the planted fault
       `tests/faults/fb_on_gate_track.patch` must fail its LVS
     - `signoff run signoff/macro.toml` (typ): DRC, LVS (96 devices and 7 ports) and LEF pass;
       area 16,175 um2; the planted fault is caught (faults check passes)
   * - S1
     - supply steps and ripple reach the gate through the pad to VDD (round 3 review)
     - 300 mV VDD steps with 10 ns edges move the gate +139 / -372 mV (slow)
     - low (no limit)
     - next issue: a characteristic curve in the datasheet, measured on the drawn macro
     - next issue
     - not run here
   * - S2
     - the level shift follows the reference current
     - about 80 mV for +-30 % of IBIAS
     - low (no limit)
     - next issue: a datasheet curve
     - next issue
     - not run here
   * - S3
     - slew margin against the reference current
     - 26.6 V/us at slow with IBIAS 30 % low (25 V/us limit)
     - low (no limit)
     - next issue: a datasheet curve of slew against the reference
     - next issue
     - not run here
   * - S4
     - gate noise over corners
     - 304 uVrms at fast against 244 at typ; the stretch row is set at typ only
     - low (no limit)
     - next issue: noise at every corner in the datasheet
     - next issue
     - not run here
   * - N1
     - a wrong PDK_ROOT leaves broken netlists that later runs reuse (new-user run)
     - `PDK_ROOT=<empty> make typ` leaves "sg13_hv_pmos IS MISSING" in bias_mirror's netlist
     - low
     - the netlist rule deletes its output when xschem fails or reports a missing symbol, and its
       error names PDK_ROOT
     - `tests/test_make_guards.py` (pytest): a stale netlist, PDK_ROOT=/tmp/nokit
     - passes: no netlist left, the error names PDK_ROOT (/tmp/nokit)
   * - N2
     - `make datasheet` fails from a fresh clone, naming one run
     - rc 2, "values.csv is missing: run signoff run signoff/pleat_drive.toml first"
     - low
     - `tools/datasheet.py` names every sign-off run it needs, at once
     - `python3 tools/datasheet.py` in a fresh clone
     - rc 1, naming every configuration's run
   * - N3
     - `make typ` does not reproduce the README's figures
     - it runs with the servo off: step_levels 1.209 mV against the README's 0.001
     - low
     - the README says what `make typ` runs and quotes the figures it prints
     - `make typ`
     - `make typ` (typ, servo off, whole macro extracted) prints level_err_mv 1.184 and
       slew_vus 43.33, the figures the README quotes
   * - N4
     - out-of-range arguments pass silently
     - `make wake TEMP=400` exits 0 with "met"; the gate was not parked
     - low
     - `make wake` refuses a TEMP outside -40 to 125 C and a VDD outside 3.0 to 3.6 V, with the
       range in the message
     - `tests/test_make_guards.py` (pytest): TEMP=400, VDD=2.5, TEMP=hot, and the range ends
     - passes
   * - N5
     - plots lack what a datasheet curve shows
     - step without its 20/80 % marks; loop plot without slow and slow_hot; noise total not marked;
       layout without a scale bar
     - low
     - the layout picture now has a scale bar and its cells named (`tools/layout_png.py`); the
       other plots: next issue
     - `make layout-png`; next issue
     - the macro's picture has both; the other plots not changed yet
   * - D1
     - IBIAS pin capacitance unstated; rout taken off the level
     - 1 pF: wake 0.80 us, undershoot 92.5 mV; rout 61.66 Ohm
     - medium
     - 1 pF limit stated; servo bounded; off-level rout runs void
     - wake_ibias_cap, rout
     - wake_ibias_cap 0.798 us; rout 20.18 Ohm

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

The CI run of this commit (`make test`, every configuration in `signoff/`, the main one on the
whole macro's extraction) also reports the following.

- The level-shift error under mismatch (shift_error, 50 samples at typ) spans -34.9 to +37.7 mV
  (mean +- 3 sigma), untrimmed. The plan's design target of 3 sigma <= 10 mV is not met; it is no
  limit of the specification.
- The stretch rows hold at typ: gate noise 239.7 uVrms (limit 300) and THD -80.1 dB (limit -40).
- Each drawn block's own sign-off passes, with DRC, LVS and extraction clean: bias_mirror (supply
  besides IBIAS 7.57 uA at worst, 7,246 um2), cm_inverter (quiescent 5.17 uA, 573 um2),
  wake_precharge (CB parked in 0.034 us, 69 um2), pd_clamp (gate parked in 0.17 us, 166 um2),
  fvf_core (fold_peak 46.9 uA at worst, 2,552 um2) and the macro (16,175 um2 against 20,000, its
  LEF, its supply alone 67.6 uA at typ). The planted layout faults follower_well_on_vdd (core)
  and fb_on_gate_track (macro) are caught by LVS.
- The main sign-off's faults check passes: no_classab_sink and cc_oversized fail the slew row;
  with precharge_on_enb the rout bench at typ finds the gate off its level and voids its runs
  (Design failures, item 85).
- Every configuration in `signoff/` ends SIGNOFF PASS, `signoff/pending` is empty, and the CI
  run took 144 CPU-minutes (user and sys; `.ci/run` on a clean clone of commit 3a1c8cc), under
  the 200 it is kept within.
- Known weak points with no row, recorded in Design failures: a 50 ns EN-low pulse at fast wakes
  with 192 mV of undershoot (item 48); losing the reference while enabled dips the gate by 236 to
  376 mV before it parks (item 49); the model's THD reads 6 to 9 dB high (item 60); with
  capacitance on the IBIAS pin the gate undershoots its level on waking (item 83; row
  wake_ibias_cap_undershoot, no limit).
