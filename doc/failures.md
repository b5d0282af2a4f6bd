# Design failures

Each failure met while designing, in the order met: what failed, the cause, the fix. Figures from
throw-away decks are marked "trial deck" (flat copies of the circuit with ideal bias lines at typ, not
kept); all others name the bench and corner (`signoff sim signoff/pleat_drive.toml BENCH --corner C`).

## First cut (issue: the whole buffer on transistors)

1. **Miller Cc from Y, class-A fold: the gate ran to the rails after each step.**
   Trial deck, typ, Cc 4 pF from Y to GATE: on the rising step the gate overshot to 3.28 V and stayed
   there 0.8 us; on the falling step it fell to 0 V. Cause: the charge of a Miller Cc (Cc x 1.2 V) must
   pass through Y, where the fold offers only its class-A currents (12 and 24 uA), so Y recovers at
   ~3 V/us after the edge. Fix: cascode (Ahuja) compensation, Cc from the gate side CB into the
   low-impedance fold node X, where the follower's own class-AB current carries the charge on a falling
   edge (finding R1, R3).

2. **Current-comparison sink driver: falling slew 3 V/us.**
   Trial deck, typ: ISNS (MP1/10) against a 5 uA reference into a diode that MN1 mirrors (M = 15). MN1's
   peak current is M x Iref = 45 to 75 uA; raising M leaves the diode at tens of nA at rest and ZDRV's
   pole below the crossover (finding R2). Fix: a floating class-AB pair (Monticelli) between Y and ZDRV
   in cm_inverter, with translinear replicas setting the rest currents. The cell keeps its name; its ports
   take Y instead of ISNS (Design review, changes to the plan).

3. **Dead-zone pull-up on ZDRV: limit cycle.**
   Trial deck, typ: a comparison node N (MP1 copy against a 1.2 uA sink) driving a PMOS pull-up into the
   ZDRV diode made the falling edge ring at ~40 MHz for 150 ns. Cause: a bang-bang path with its own delay
   inside the loop. Fix: dropped with 2.

4. **Input-coupled boost on the main X sink: a knife edge.**
   Trial deck, typ, coupling 0.03 / 0.06 / 0.1 pF from VIN onto the X sink's gate: rising slew 8 / 34 /
   48 V/us with overshoot 0 / 170 / 470 mV, and the kick disturbed the shared VBN line. Cause: the whole
   23 uA sink was kicked from Vov 0.2 V to ~1 V (square law), and it decayed through VBN. Fix: a separate
   boost device MNB resting at VSS through RB (off at rest, bounded by its size), kicked by CB0.

5. **Complementary "gate too low" detector (NMOS follower replica) mirrored onto ZDRV: a second loop.**
   Trial deck, typ: the detector's small-signal gain formed a loop around the output that was not broken
   at FB: the FB loop's DC gain fell to 1 dB, the gate settled at the detector's offset (1.229 V for 1.2),
   and with a dead zone added the falling edge oscillated at ~30 MHz. Fix: dropped; the rising edge uses
   the boost of 4.

6. **Falling-edge undershoot 424 to 571 mV.**
   `step`, typ (first top-level netlist): after the gate passed its level it fell on to ~0.78 V. Cause:
   with a large VSG the follower MP2 is in triode with X just below the gate, X follows the gate down
   through Cc, and the fold MNF turns on only when X reaches ~0.45 V, i.e. with the gate near 0.8 V.
   Fix: the X clamp MXC (a diode from X) takes the follower's excess, so X stays below ~1 V and the fold
   takes over as soon as the gate nears its level: undershoot 18 to 21 mV (`step`, typ).

7. **X clamp drew 322 uA in power-down.**
   Trial wake deck, typ: the parked gate feeds MP2, and MP2 fed the new clamp. Fix: the clamp's foot MXS
   has its gate on VCN, which is at VSS in power-down: 4.3 nA (`pd`, fast).

8. **ZDRV clamp with its body at VDD did nothing (first version).**
   `step`, typ: ZDRV still reached 2.2 V against the ~1.6 V intended; the body effect (source ~2 V, well at
   VDD) raised the PMOS threshold. First fix: own well on ZDRV. Later (item 12) the higher knee was chosen
   on purpose, with the body back on VDD, once the X clamp had removed the undershoot.

9. **Headroom at the fast corner (finding R4): the IF cascode had none.**
   `headroom`, fast: IF cascode MPFC -11 mV, fold MNF 16 to 22 mV below the 50 mV row. Cause: at ff,
   125 C MP1 rests at VSG ~0.6 V, so Y sits 0.6 V under VDD. Fix: IF source uncascoded (the loop keeps
   ~55 dB at DC; rout <= 31 Ohm at every corner), MNF narrowed to 3u so X sits lower: worst 51.5 mV.
   The PMOS cascode line VCP then had no consumer and was removed from bias_mirror.

10. **Rising slew 23.4 V/us at slow.**
    `step`, slow, boost device 8u/0.5u: the 1 V kick gives less overdrive at -40 C (higher VTH). Fix:
    boost device 12u/0.5u (ng=2): 58 V/us at slow, overshoot <= 38 mV at every corner (`step`).

11. **Operating point fell back to a transient one at slow.**
    `pm`, slow: the bench's log check (bench/check_log.py) failed the run. Cause: the servo's integrator
    node with a DC gain of 1e6. Fix: a .nodeset on the servo node in every deck that uses it.

12. **Low gain margin and sensitivity to wiring on Y and ZDRV.**
    `pm`, typ: phase margin 64.6 deg but gain margin 6.0 dB; with 50 fF more on each of Y and ZDRV (trial
    copy of the pm deck) the margin fell to 45.6 deg. Cause: the second pole of the cascode compensation
    is set by the capacitance of the Y/ZDRV node pair, of which MN1's 12u/1u gate was the largest part.
    Tried and rejected: IF 20 uA with Cc 1.5 pF (gain margin 12.8 dB, but rising slew 14.5 V/us at
    slow_hot and MNF headroom -61 mV at fast). Fix: MN1 4u/0.5u (ng=2), W/L 8 (its rest VGS also restores
    MNF's headroom at fast, >= 69 mV), with the ZDRV clamp's knee raised (body on VDD) to keep ~1 mA of
    sink: phase margin 68.4 to 82.9 deg, gain margin 6.7 to 7.9 dB over the corners and both gate levels
    (`signoff run signoff/pleat_drive.toml`, pm). The gain margin is still the weakest loop figure, and
    the drawn core must keep Y and ZDRV short (next issue). The sink's short channel also raised the rest
    current: supply 56.2 -> 62.2 uA at typ, vg 2.4 V (`supply`).

13. **Gain margin still ~6.7 dB; the node X's capacitance set it.**
    Trial copies of the pm deck, typ: 200 fF more on X took the gain margin to 5.3 dB; the fold device
    MNF at 6u/1u gave 8.2 dB, the X sink at L=1u 8.0 dB, MNF at 3u/0.5u 10.3 dB (its gm up, its
    capacitance down). But the short MNF left it 40 mV of VDS margin at fast (`headroom`): it stays
    saturated only while ZDRV > VCN - VT, and its VT is lower at L=0.5u. Fix: MNF 3u/0.5u and VCN ~50 mV
    lower (bias_mirror's MNT 0.5u -> 0.6u; a first try at 0.8u lowered VCN ~110 mV and left the X sink
    39 mV at slow_hot, `headroom`; at 0.6u the unit cascode margin is 119 to 145 mV, still in the contract's
    window): gain margin 10.1 to 11.0 dB, phase margin 72 to 85 deg (`pm`, every corner), worst headroom
    88 mV (fast). With 50 fF more on each of Y, ZDRV and X and 150 fF more on the gate (trial copy, typ):
    phase margin 63 deg, gain margin 8.5 dB.

## Helpers' cell work (first cut)

14. **bias_mirror: kick capacitors too small, then unable to track corners.** The lines were kicked on
    the EN edge so that they settle within 0.5 % at 0.3 us (finding R11). First kicks (0.5 / 0.35 / 0.25
    pF) left VBN at 0.78 V against 0.90 V at slow (-0.31 % at 0.3 us); re-sized to land just past the final
    level at slow (0.06 %). The kick scales with VDD while the swing scales with VSG, so typ, slow_hot and
    fast overshoot and recover: 0.64 / 1.81 / 1.94 % at 0.3 us (cell check deck at each corner). Not fixed
    in the cell; in the wake bench the gate is within 20 mV of its level from 0.193 us on at every corner.
15. **bias_mirror: the first triode device of the VCN self-cascode left the unit out of saturation**
    (VDS - VDSsat = -0.07 V with 1u/2u). Fix: 0.5u/5.5u, 152 to 192 mV over the corners (later 0.6u/5.5u,
    item 13).
16. **bias_mirror: 9.8 uA besides IBIAS against <= 10 uA** (channel-length modulation of the copies). Fix:
    the cascode branch at 1.5 uA (now 6.9 uA at typ after VCP's removal, `make cell-checks`).
17. **pd_clamp: release delay 22.2 ns at slow_hot** against the 5 to 20 ns aimed at. Fix: the inverter's
    PMOS at 0.3u/3u: 9.9 to 16.5 ns over the corners.

## Corners and mismatch (issue: class-AB rising edge, stable loop under load, bias fail-safe)

Figures marked "trial run" come from `signoff sim` on a trial configuration over edited copies of
the cell netlists (not kept), at the corner named; "pm with load" is the loop bench with a DC
current drawn from GATE (positive: the buffer sources it).

18. **Rising edge class A without the input-edge boost.**
    Trial run, the first cut less CB0, RB and MNB, later with Cc 0.9 pF: rising slew 13.6 V/us
    (slow, slow_hot) to 19.7 V/us (fast), equal for 2 and 30 ns input edges. Cause: on a rising edge
    the X sink must absorb Cc's current while the fold still pulls IF, so the slew is
    (X sink - IF)/Cc. Fix: a class-AB X sink driven by the loop's own error (item 22).

19. **Loop oscillation while the buffer sources current (finding F2).**
    Trial run, pm with load, first cut at slow_hot, vg 1.2 V: gain margin 1.9 dB at +200 uA and
    0.75 dB at +500 uA; the kick bench grew to 13 mV peak to peak. Cause: with MPC cut off the fold's
    current reaches Y only through MNC (2u/1u at 10 uA), whose pole at ZDRV sits inside the inner
    (Cc) loop, and that loop's gain grows with MP1's gm (four times at 500 uA). Fix: MNC 4u/0.5u with
    its replica MNCR 2u/0.5u (gain margin 4.7 dB), then a wider fold device and more IF (item 21).

20. **Split fold (one fold device into Y, one into ZDRV): unstable while sinking.**
    Trial run, pm with load, slow_hot: sourcing gain margin rose to 5.9 to 9.9 dB, but at -200 uA the
    loop gain crossed -180 deg at +7.5 dB (35 MHz). Cause: the floating pair then carries only the
    ZDRV share of IF, and its pole moves into the sinking side's inner loop. Rejected.

21. **Higher crossover with Cc 1.33 pF: phase margin 42 deg.**
    Trial run, MP2 24u/1u, slow_hot: crossover 16 MHz, phase margin 42 deg; Cc 2.1 pF brought it back
    to 8.3 MHz but the sourcing gain margin to 3.2 dB. Cause: Cc loads the fold node X to the gate,
    an AC ground, so the fold's pole is gm_F/(Cc + C_X), ~11 MHz with MNF 3u/0.5u at 10 uA: below the
    inner loop's crossover. Also tried and rejected: 100 and 250 fF Miller from Y to GATE (phase
    margin at rest 63 and 56 deg, crossover down), 3 and 8 kOhm in series with Cc (8 kOhm: 28 deg),
    100 to 400 fF more on Y. Fix: Cc 0.9 pF, MNF 18u/0.5u at IF 15 uA (gm_F ~290 uS at typ, fold
    pole ~4 x the crossover), MP2 kept at 6u/1u: crossover 9.0 to 9.4 MHz at slow_hot, phase margin
    >= 59 deg and gain margin >= 9.2 dB over -500 to +500 uA at every corner (trial run).

22. **Class-AB X sink, first sizing: 143 mV overshoot.**
    Trial run, fast, 2 ns edges: the replica comparator (MP2S = MP2/6, MND, MNM, MPW) with a 13u/1u
    boost device on a 1u/1u diode gave 39 to 55 V/us rising but 13 to 143 mV overshoot. Cause: the
    node W (boost gate) discharged slowly once MP2's current returned, so the boost ran on past the
    level. Fix: 0.5u/0.5u diode and a 4.5u/0.5u boost device (a quarter of the gate area), MNM 2.5x:
    38 to 49 V/us rising with 2 and 30 ns edges, overshoot at most 43 mV (trial run, all corners).

23. **The wide fold device left 21 mV of VDS margin at the fast corner (finding R4).**
    Trial run, headroom, fast: MNF 21 to 25 mV. Cause: its smaller VGS lifts X towards ZDRV. First
    try: bias_mirror's MNC 2.4u (VCN -7 mV only). Fix: MNT 0.9u/5.5u, VCN ~80 mV lower: worst margin
    111 mV (MNX, slow_hot), MNF >= 118 mV.

24. **Falling-edge undershoot 119 mV at slow after VCN moved down.**
    Trial run, step, slow, 2 ns edges (80 mV before). Cause: the X clamp's foot MXS has its gate on
    VCN, so it limited the clamp current. Fix: MXC 16u/0.5u and MXS 32u/0.5u: 80 mV.

25. **Gate noise 316 uVrms at typ against the 300 uVrms stretch limit.**
    `noise`, typ. Cause: the noise of the VBN reference branch, copied 5.5 times into the X sink, over
    the wider loop bandwidth; a trial run with 5 pF ideal capacitors on VBN and VBP gave 193 uVrms.
    First try: 2 pF on VBN with its kick capacitor scaled up 3.7 times: 229 uVrms but wake 0.44 to
    0.60 us (trial run, vg 1.2 V). Fix: 2 pF (CFN, cap_cmim 36u square) from VBN to VSS in
    bias_mirror, kick unchanged: 243 uVrms (`noise`, typ, extracted core), wake +0.1 us.

## Drawn core (same issue, the layout of fvf_core)

Figures from `signoff run signoff/fvf_core.toml --only drc,lvs` on the GDS of `make layout`, and from
the extraction of `signoff extract signoff/pleat_drive.toml fvf_core` (wiring capacitance, summed
over each net's Cw lines).

26. **The kit's m2 gate bar over several fingers: 34 M2.b errors.** With via1 on every S/D stripe and on
    the gates, the generator joins the gates of MP1, MNF, MNX, MXS and the other multi-finger devices
    with an m2 bar 0.105 um from the S/D m2 (0.21 needed). Fix: those devices keep the kit's m1 gate
    bar without a via, and the script puts one via1 on a pad beyond the bar, clear of the stripes.
27. **Dummy gates strapped with an L of m1: M1.b notches and lone m2 pads (M2.d).** Fix: one filled m1
    rectangle from the gate pad to a stripe, and no gate via on dummies.
28. **m2 drops from the PMOS and NMOS rows on the shared X lane, 0.45 um apart: M2.b.** The via2 pads
    were 0.3 um wide. Fix: 0.2 um m2 at the via, the drop's own width (V2.c needs 0.005 um beside the
    cut).
29. **Via4 onto Cc's bottom plate at 0.4 um pitch: V4.b.** Fix: 0.45 um.
30. **Wiring on Y 21 fF, 15 fF of it to VDD; X 39 fF.** First draft: the 6u/2u units all had their
    drain on the left, so each MPF drain (Y) faced the next unit's VDD source over 6 um, and the Y lane
    ran 0.3 um beside the VDD lane. Fix: units alternate their drain side (like stripes face, the
    two stripes of a single finger are alike), Y's lane no longer borders VDD's, and lanes stand
    0.5 um apart: Y 12.9 fF, X 34.9 fF (of which about 7 fF is Cc's bottom plate to the substrate),
    ZDRV 8.2 fF, GATE 10.0 fF. The phase margin on the extraction is within 0.3 deg of the schematic
    without wire loads at every corner (`pm`, vg 1.2 and 2.4 V).
31. **The planted fault no_classab_sink edited the schematic only.** With fvf_core's layout key the
    benches simulate the extraction, which the patch no longer reached. Fix: the patch ties MPW's gate
    to VDD in the schematic and in the drawn core alike, built by `make netlist layout` (in a copy:
    LVS matches, `step` at typ 14.95 V/us).

## Bias fail-safe (same issue, finding F4; a helper's cell work)

Figures from trial decks at typ unless noted.

32. **Detector on the kicked bias lines.** The first detector copied VBN against a weak pull-up; with
    IBIAS = 0 the copy still read 4 uA at 0.1 us and 1 uA at 0.3 us after EN, the macro enabled and
    GATE fell by 2.9 V. Cause: the kick capacitors leave charge on the lines that looks like bias
    current. Fix: the IBIAS diode alone on VBPI, the line switch MLS, the lines parked and kicked by
    ENQ/ENB.
33. **A pin left low fakes bias current.** With IBIAS off and the pin at 0 V with 100 fF or more,
    recharging the pin through MP0 looked like bias for ~10 ns; the kicks then held the false enable
    and GATE fell to 1.6 V. First fix, rejected: delaying VBPI's release to precharge the pin (it broke
    the operating point, item 34). Fix: 0.12 pF on BOK (immune up to 70 fF at fast, 100 fF elsewhere).
34. **Operating point fell back to a transient one** (wake and supply decks, slow and fast): a VBP
    park gated by ENQ fed the pin through MLS. Fix: parks driven from the EN pin; the only DC loop
    left is MNH on BOK.
35. **Two-diode variant deadlocked at slow:** with the pin switched between two diodes there was a gap
    with no path; ENQ stuck at 0.9 V with 5 uA flowing. Fix: one diode and the line switch.
36. **MPX's current across MLS:** unit currents -1.8 %, supply -0.5 uA, slews -2 % (cell check,
    `supply`). Fix: MPX 1u/4u and MLS 8u: -0.35 %.
37. **ENQ crawled at release** (fast, slow IBIAS ramp): BOK moved ~1.5 V/us and ENQ crossed VDD/2
    three times in 4 ns. Fix: 15 fF from ENQ back to BOK: one clean edge, no DC loop.

## Mismatch and supply margin (same issue)

38. **Supply current under mismatch 78.1 uA against 80 uA** (`supply`, typ, 30 samples, vg 2.4 V).
    Cause: the class-AB rest current of MP1 and MN1 is set by small translinear replicas. Fix:
    MN1's replica MN1R 0.53u -> 0.65u: MN1 rests ~3 uA lower (supply 70.7 -> 67.5 uA, trial run, typ);
    phase margin at rest rose slightly, gain margin under load >= 10.4 dB (trial run).
39. **Mirror ratios of unequal finger widths drift with temperature.** Trial deck: a 1u/1u diode
    mirrored into 2.5u/1u gave 1.36 x at -40 C and 2.07 x at 125 C instead of 2.5 x (the kit's narrow
    devices carry more current per width), which moved the class-AB X sink's threshold to 88 to 92 %
    of MP2's rest current at -40 C (`make crossings`, before the core was drawn). Fix: every ratioed
    pair of fvf_core drawn from equal fingers (0.5u units for MND/MNM and MNW/MNB), with the
    schematic's ng following: threshold 55 to 61 %, peak 47 to 50 uA at every crossing.

## Bench faults met (not design failures; listed so that no figure from them is trusted)

- ngspice does not substitute `{vg}` inside `.control`; `<` is not a comparison in `let` (use `lt`);
  there is no `sum()` (the THD bench uses `mean()`); a `meas ... at=` on the first point of a dc sweep
  fails (the rout bench indexes the sweep instead).
- The supply bench first forced its second macro into the dead bias state with `.ic` on inner nodes,
  EN high: at slow the operating point of the whole deck fell back to a transient one (caught by the log
  check), and the first macro's current read 39.4 uA instead of 56.7 uA. Now the second macro starts from
  the power-down state (the same zero-current bias state) and EN rises at 0.5 us.
- The noise bench first took the square root of `onoise_total`, which ngspice already gives in V rms, and
  printed 16.4 mV; checked on a 1 kOhm / 1 pF network (12.86 uV over 10 kHz to 10 MHz), then fixed.
- The trial loop bench's operating point fell back to a transient one with +-400 uA of DC gate current
  and no .nodeset on the gate (caught by the log check); its ac results were void. `pm` now sets
  .nodeset on gate, fb and the servo.
- ngspice's `meas ... when tph=-180` missed a sharp resonance whose phase turned more than 180 degrees
  between two points of a 40-point-per-decade sweep (trial run, slow_hot, -200 uA): `pm` now finds the
  gain margin on a fine sweep with unwrapped phase and refuses a sweep that turns more than 30 degrees
  between points.
- The pd bench's operating point fell back to a transient one at typ and slow with the bias reference
  off and EN high (no defined state before the fail-safe): the reference now stays on until 1.1 us.
- A B-source servo written `i = {1 - frz}*...` ran to 1e15 V: written `{frz} > 0.5 ? 0 : ...` now.
- ngspice does not expand `$c.` inside `@` vectors in a `foreach`: those lines are written out.
- signoff judged 0.005 mV as a figure lacking a unit prefix: `as_printed` lists such figures.
- The wake bench stopped with "timestep too small" at 17.1 us (slow) when an ideal B-source switched
  the second macro's VIN straight onto its gate: VIN now enters through 1 kOhm in every bench.
- The loop, headroom, kick and noise benches could settle on a false operating point: at slow_hot with
  400 uA sourced and the gate at 2.0 V the servo ran away (VIN 1.6 MV, gate 0.41 V, the class-AB X
  sink on), no transient fallback was logged, and `pm` printed a crossover of 58 MHz with 1 deg of
  phase margin (trial run with estimated loads on Y and ZDRV). These benches now set .nodeset on the
  core's nodes W and X and withhold their figures when the gate is more than 5 mV off its level.

## Enable and fail-safe (same issue, review G1 to G3)

Figures from trial decks (one macro per case, the cells of `signoff sim`, at the corner named) unless
a bench is named. The review's decks are in the lead's notes (nb_*.sp, rvnb_300f.sp, enslow*.sp,
sten_*.sp, enpulse*.sp).

40. **Symmetric EN filter: wake +80 ns.** The first input stage (Schmitt, 400 kOhm x 0.1 pF, Schmitt)
    delayed both edges: ENI rose 77 to 94 ns after EN at typ. Cause: the filter need only delay EN
    falling (a glitch low, review G3). Fix: MNED empties CF as soon as the first Schmitt sees EN rise;
    ENI now follows EN in ~1 ns, and a 20 ns glitch low lifts ENF to ~0.4 VDD only (~0.3 VDD
    with item 46's capacitor).
41. **Dummy pin (PMOS diode copy of MP0 on its own capacitor): no operating point.** The wake bench's
    operating point fell back to a transient one at typ and slow. Cause: the copy's diode node sits at
    zero current while enabled, and a cap_cmim on it (its 55 mOhm series resistor leaves a node that
    gmin stepping cannot settle; an ideal capacitor converged, bleeds of 100 MOhm did not help). Dropped.
42. **Kick into an NMOS diode from ENI alone (0.23 pF, mirror x 8): false enable, gate to 0.9 V.**
    Typ, 1 pF pin left low. Cause: the pin's charge does not arrive as a spike: MSW limits it, VBPI
    sits at ~1.9 V for ~100 ns and MPD feeds ~40 uA into BOK, while the kick had decayed in tens of ns.
43. **Capacitor from the pin itself to the diode (0.15 pF, mirror x 12): false enable at once.**
    Cause: S must first rise to the diode's threshold (~0.7 V of pin movement), but MPD acts as soon as
    VBPI drops onto the low pin. Fix: both: the pin's dV/dt through CRS, plus a 0.1 pF kick from ENI
    (CKS) that puts S near 1 V at the edge; S held at VSS in power-down by ENS (released ~50 ns before
    ENI, so the kick is not shunted) and once qualified by ENQ. BOK peaks at 0.11 V with 1 pF at typ.
44. **Wake 0.57 us at typ (0.32 us before).** Causes: the symmetric filter (item 40), and S settling
    slowly after its kick (diode 1u/2u with 0.25 pF on S, MNSK pulling ~3 uA for ~200 ns against a
    real reference). Fix: the one-sided filter, diode 2u/1u with MNSK 24u/1u, and CBD 0.12 -> 0.06 pF
    (the replica now carries the pin's charge): 0.42 us at typ (trial deck).
45. **Operating point fell back to a transient one (`supply`, slow, slow_hot, fast).** At slow_hot the
    fallback settled on a false state (VIN 757 kV, gate 0.44 V, `idd_ua` 81.0). Cause: the kit's
    cap_cmim puts 55 mOhm in series with its top plate; with both replica capacitors' top plates on S,
    a node that floats while MNSZ, MNSQ and MNSD are all off, gmin stepping met a nearly singular
    cluster. Removing either capacitor, or an ideal one, converged. Fix: S on the bottom plates.
46. **Transient stalled ("timestep too small" at ENR, `en_ramp`, typ, vg 2.4 V).** With a Schmitt
    trigger also after the filter, the second regenerative flip on the slowly rising ENF stopped
    the run at 2.07 us (and, before item 45's fix, at the ramp's switching point, 27.0 us). Fix: a
    plain ratioed inverter after the filter (MPG 2u/0.5u, MNG 0.5u/1u, switching at 0.57 to 0.61 VDD);
    CF 0.1 -> 0.15 pF keeps the 20 ns glitch well below that threshold at the fast corner's
    resistance and capacitance.
47. **Power-up dip of 156 mV with no enable (bench).** 1 us VDD ramp, typ: at VDD ~1.2 V the clamp is
    too weak to pull the gate's load up at 3.3 V/us; ENQ stayed below 0.03 V. The no_bias bench now
    judges the power-up cases from VDD 2 V, and prints the qualified enable's peak over the whole ramp
    (`up_enq_max_v`) and the lag below 2 V (`up_lag_mv`).

48. **Open: a 50 ns EN-low pulse at fast wakes with 192 mV of undershoot** (`en_glitch`, fast, vg 1.2
    and 2.4 V, `pd50_undershoot_mv`; 0.03 to 0.18 mV at the other corners, where 50 ns does not reach
    ENI). Cause: at fast the filter's 50 ns reaches MPG's threshold, ENI falls for a few ns, the
    lines are parked only in part, and the wake's kicks (CK1 to CK3) then land on lines that have
    not reached their parked levels. The 2 to 20 ns pulses of finding G3 leave ENI high at every
    corner; a 100 ns pulse parks fully and wakes with at most 2 mV. Not fixed: a minimum power-down
    time (ENI held low until the lines are parked) would close it.
49. **Loss of the reference while enabled (not among G1 to G3's aims).** Trial deck, IBIAS 5 uA to 0
    over 0.5 us with EN high: the gate dips 236 (slow) to 376 mV (slow_hot) below its level before it
    parks (review: 392 mV at slow_hot). Unchanged in substance: the replica is held off once ENQ is
    high, and the dip comes from the bias lines sagging before BOK falls.

Bench faults met: bias_mirror's check deck (`make crossings`) fell back to a transient operating
point at ss_3v6_m40, ff_3v6_m40 and ff_wcs_3v6_m40: its threshold case had EN high and the
reference diode at zero current at t = 0. It now starts from power-down (EN rises at 1 us) with
10 nA in the reference. ngspice reads a subcircuit parameter named `ln` as the logarithm (the trial Schmitt
deck stopped); two `signoff sim` runs of one bench share their output folder (`--out` for each); the
first en_glitch and en_ramp decks used `{vg}` with no row to set it (their rows now set vg 1.2 and
2.4 V); the first en_ramp counted the parked gate after the EN ramp began as 2 V of overshoot.

## Measurement code, model and datasheet (next issue)

Figures from `python3 -m pytest -q tests` unless noted.

50. **Generated test cases missing from git.** The `*.raw` rule of `.gitignore` left every generated
    raw case out of the commit; the tests passed in the worktree only because the files were on
    disk. First fix: `!tests/cases/*.raw`, checked on a clean clone. Final fix: the cases are
    waveforms and are not committed; the tests write them into `tests/cases/` at each run.
51. **A real raw file refused.** ngspice `-r` leaves the imaginary part of a complex frequency scale
    unset (4.7e-310 seen), and an early check that the scale is real refused it. Fix: only the real
    part of a complex scale is read.
52. **A solver message instead of a reason.** A linear ramp given to `time_constant` ran scipy out of
    iterations, and the error said only that. Fix: the message says "not an exponential approach".
53. **wrdata layouts confused without a header line.** Two x/y pairs and three vectors on one x
    column both give four columns. Fix: a table whose even columns repeat the x column is refused
    when read as one x column.
54. **The model's block decks loaded the wrong kit's device models.** The environment set
    `PDK=sky130A`, so the kit's `.spiceinit` loaded sky130's OSDI files. Fix: `model/fit.py` writes
    its own `.spiceinit` with the IHP paths.
55. **Sink current near zero in the model's dc block run (5.7 V/us).** A source given only as a PWL
    kept its time-zero value in the dc run, so ENB sat at VDD (power-down). Fix: `dc 0 pwl(...)`.
56. **Noise model 95 uVrms against 244 uVrms (typ).** The first model took MP2 and the X sink only;
    the bias lines VBN and VBP dominate. Fix: each line's noise (block .noise) through its DC gain to
    the gate (3.2 V/V for VBN, 1.6 V/V for VBP at typ); the model now reads 15 to 20 % high because
    it sums the two lines as uncorrelated.
57. **The wake's tail is the bias, not the loop.** A model of the edge and the loop alone ended the
    wake early: at typ VBN is 41 mV off at 0.3 us, which is 123 mV at the gate. Fix: the bias lines'
    settling from a bias block run (the cells they feed as loads), added to the loop's decay at the
    gate through the lines' DC gains; model_wake 0.16 to 0.74 % at the four corners (`make model`).

58. **The thd bench measured its own DC** (found by the `make model-thd` spot check, typ, 1 Vpp,
    10 kHz). Its four-period window held 7999 of 8000 samples (`t ge 200u` lost the first to
    rounding), so the 1.8 V DC leaked into every harmonic: -52 dB read where the gate holds -80 dB.
    First fix: the window's mean removed before the harmonic sums (a workaround). Fix: the window's
    edges sit half a step off the sample grid, and the bench prints its sample count (8000);
    `thd` reads -80.1 dB at typ (`signoff sim signoff/pleat_drive.toml thd --corner typ`).
59. **A window start before the power-down** (`make model-wake-pd`, 0.1 us power-down). The model's
    enable-delay search looked 0.5 us back for EN's rising edge and found EN still high from before
    the power-down. Fix: the window is an argument; the record uses the smaller of 0.5 us and half
    the power-down.
60. **Open: the model's THD reads 6 to 9 dB high** (`make model-thd`, typ; doc/model/thd.md keeps
    the disagreeing points marked). Likely causes: the cubic fit of the level shift, and gm2 taken
    constant over the swing.

61. **Part of a waveform would not write** (the datasheet's plot tables). With `set wr_singlescale`
    ngspice refused the slices ("different lengths") and wrote nothing; without it, it padded the
    table to all 18,002 points. Fix: the slices are copied into a new plot (`setplot new`), where the
    first vector becomes the scale.
62. **The precharge comparison's first fixture woke from VDD** (`bench/port/precharge.sp`, typ). Its
    hold on X was released by the EN pin ~0.16 us before the fixture released CB, so the gate
    returned to VDD before the loop started. Fix: X's hold is released by the macro's internal
    enable ENQ, like CB.
63. **Holding Cc near its operating voltage lets the parked gate sag** (finding of that comparison,
    typ). With X held low and the gate parked, MP2 conducts from the gate into X: the gate sags
    0.44 V below VDD and Cc keeps only 0.52 of its 0.86 V, while the wake is the same within 1 ns.
    This supports parking both plates of Cc with the gate.

Bench faults met: `{vdd}` inside `.control` of a dc sweep is "Bad syntax" (fit.py writes the
number); numpy 2 has no `np.trapz` (`np.trapezoid`).

## The whole macro drawn (issue: the four other leaf cells, the assembled macro)

The four leaf cells were drawn by helpers, one cell each (wake_precharge with pd_clamp); each
item below is from a helper's report of its own runs of `signoff run signoff/CELL.toml`, except
where the assembly is named.

64. **Port labels moved onto via2** (wake_precharge, pd_clamp, cm_inverter). A label placed at the
    centre of a pad or rail landed on a via2 cut, and Magic moved it to the via2 layer, off the
    metal. Fix: labels placed beside the cuts.
65. **Metal1 and Metal2 too small or notched** (pd_clamp M1.d, M2.b; wake_precharge M2.d). A 0.3 um
    finger's single contact left Metal1 under 0.09 um2; the PG wire left a 0.15 um notch beside the
    kit's Metal2; the kit's gate vias on small gates had too little Metal2. Fix: Metal1 grown away
    from the gate, the wire leaves at the full height of that Metal2, EN reaches those gates in
    Metal1.
66. **Bodies on no port** (pd_clamp LVS). The tie rows' via1 was drawn 0.16 um tall, and Magic
    writes no cut under 0.19 um, so the well and substrate were tied to nothing. Fix: a 0.2 um via1
    with 0.3 um of metal around it.
67. **ENB beside VBP across cm_inverter.** The first drawing ran the two lanes 0.5 um apart over the
    cell's width: 3.3 fF from the logic net onto a bias line. Fix: one empty lane between them
    (1.9 fF, most of it on the left-edge risers).
68. **CFN clipped** (bias_mirror). Its 36 um side exceeds the largest cap_cmim that the kit's Magic
    generator draws (30 um); the generator clipped it with only a warning. Fix: CFN split into two
    plates of 30 x 21.6 um, the same area (schematic changed; plate edges add about 12 fF on 2 pF).
69. **rhigh read back as rppd, or not at all** (bias_mirror LVS). Magic writes rhigh without
    EXTBlock and without nSD (as the kit notes warn). Fix: EXTBlock from Magic's own cell property
    MASKHINTS_EXTBLOCK; nSD added to the GDS by `tools/gds_marks.py`, which `make layout` runs.
70. **Drops of one net, or of two, too close** (bias_mirror M2.b, V2.b). MPC's VCN drops met MN0's
    VBN stripe; MPG and MNG of different L put same-net drops 0.25 um apart; the kit's gate via
    (Metal2 0.28 um) sat 0.20 um from the S/D drops at L 0.5 um. Fix: the mirror NMOS row moved
    0.5 um, MN0's VBN on its middle stripe, MNG centred under MPG, a 0.2 um gate via of the
    script's own.
71. **A leaf's configuration with only an area row is refused** (every leaf: "no binding row is
    measured by a bench"). Fix: each leaf's row is a figure of its own check deck, run by
    `bench/cells/run_check.py` on the cell's extraction at every corner.
72. **The core's planted fault no longer applied** (assembly work). Moving the drawing procedures
    to `layout/draw.tcl` took the core's well spacing with them, and the fault's patch, written
    against `layout/fvf_core.tcl`, failed to apply. Fix: the core's well spacing back in its own
    script as a rule of that cell; the patch regenerated.
73. **The wake undershot by 63 mV at slow** (assembly; the en_ramp row missed, 62.8 mV against
    30 at slow, vg 1.2 V; `wake` printed 63.2 mV there, against 0.0001 mV on the schematics).
    Cause, found by removing groups of extracted capacitors from the flat netlist of that run:
    the drawn VBP line carries about 50 fF of wiring to the rails (bias_mirror's own routing
    and the assembly's straps), so the kick CK1 (ENB to VBP, sized on the schematic) no longer
    takes VBP all the way to its level at the enable edge; the fold current lags and the gate
    lands low. Fix: CK1 20 um square instead of 19 (0.60 pF): undershoot 0.0004 mV at slow.
74. **Operating points failed on the flat extraction** (first whole-macro run: step, headroom,
    live and en_glitch at slow_hot, 16 of 60 supply samples at typ). The default solver's gmin
    and source stepping failed and the transient operating point settled in a false state of the
    servo (VIN at 818 kV, the gate at 0.43 V); some transients then stopped at the input edge
    ("timestep too small"). The leaves' own extractions, the same devices and nets, converged.
    Cause: the solver's pivoting on the flat netlist's ordering. Fix: ngspice's KLU solver for
    every run (`[spice]` of signoff/pleat_drive.toml); the noise decks switch back to the
    default solver, since KLU has no noise analysis.
75. **The model bench read KLU's first attempt as a failure.** A singular matrix on the first
    Newton attempt, which gmin stepping then resolves, stopped `model/fit.py`. Fix: only an
    analysis that does not finish (an error, doAnalyses, timestep too small) fails it.
76. **CI over its CPU budget** (first whole-macro run: 180 CPU-minutes for the main sign-off
    alone, of the 200 allowed for all of CI). Half of it was the wake bench, whose deck held three
    macros, run 68 times (60 of them mismatch samples). Fix: the third macro, which only set the
    duty-cycled macro's first input, is gone; that macro's own servo sets it: 47 s a run instead
    of about 90.
77. **Planted faults that no longer reached the benches.** low_loop_gain's resistor lived in the
    top netlist, which the macro's flat extraction replaces; cc_oversized drew Cc at 46.6 um, which
    the generator clipped to 30 um (so its LVS never matched, against its own note), and its
    larger core met a hard-coded obstacle of the assembly. Fix: a drawn slip in its place
    (tests/faults/precharge_on_enb.patch, caught by rout), cc_oversized at 30 um in schematic
    and layout alike, and the assembly takes CB from the core's label.
78. **Bias stubs could cross in the gap beside bias_mirror** (assembly, with the enlarged core of
    cc_oversized: VBP shorted to VCN in LVS). cm_inverter's pads were reached by Metal3 stubs
    that ran past bias_mirror's. Fix: cm_inverter's VBP and VBN take Metal4 drops from the
    Metal5 lines over the cell's left edge.
79. **Supply under mismatch 80.8 uA against 80** (second whole-macro run, typ, vg 2.4 V, sample
    22; mean 70.1 uA, sigma 3.7 uA over the 60 runs, against 60 to 72 uA on the schematics).
    Cause: the drawn macro's quiescent sits about 2.6 uA higher, and the samples draw their
    mismatch afresh on the renumbered devices of the extraction. A first try narrowed MN1R to
    0.6 um and raised the supply (a narrower replica at the same current mirrors more into MN1).
    Fix: MN1R 0.7 um, so that MN1 rests lower: 62.9 to 76.1 uA over the 60 runs
    (`signoff sim signoff/pleat_drive.toml supply --corner typ`).
80. **The sinking output resistance depends on the solver's gmin at slow_hot** (rout, vg
    2.4 V, 200 uA sunk: 7.3 Ohm with KLU and ngspice's default gmin of 1e-12 S, 61.7 Ohm with
    gmin 1e-15 S and a 1e15 Ohm shunt on every node). A node in the sinking path is held by
    conductances of that size at 125 C. The rout deck keeps the setting that gives the larger
    figure, which meets the row (100 Ohm); the node is not yet found. (Cause found later: a
    false operating point, item 82.)
81. **A slow EN ramp stopped the transient on KLU** (CI run, en_ramp at typ, vg 1.2 V: "timestep
    too small" at 27.05 us, as the enable's input stage switched). Fix: the en_ramp deck sets the
    default solver with gmin 1e-15 S and the node shunt, as rout, pdentry and no_bias do; the
    eight runs then give 0.0004 to 0.0053 mV against 30.

## The datasheet's IBIAS pin and rout figure (issue: datasheet and README)

82. **rout printed 61.66 Ohm at slow_hot, gate 2.4 V, from a false operating point** (the
    datasheet's and README's worst rout). Cause: the level servo's output was unbounded, so the
    DC equations have roots far from the level; with gmin 1e-15 S and the node shunt, gmin
    stepping failed and source stepping landed with the gate at 0.43 V (level error -1967 mV, on
    that run's deck with the old servo and node sets), and the deck compared the gate only with
    itself (frozen_err_mv). Item 80's gmin dependence was this root. Fix: the rout deck bounds the
    servo's VIN to -0.5 V to VDD + 0.5 V (item 84: not in the shared servo) and starts its
    operating point at vg and the nominal level shift; a rout run whose operating point, or the
    sweep's zero-load point, lies more than 1 mV from vg prints "operating point off the level",
    which `bench/check_log.py` voids; the deck on the default solver with its default gmin, since
    the small gmin and the shunt served only that root. rout 7.25 Ohm at slow_hot, gate 2.4 V, and
    20.18 Ohm at worst (fast, gate 1.2 V), the same to four digits with KLU
    (`signoff sim signoff/pleat_drive.toml rout --corner typ,slow,slow_hot,fast`).
83. **The IBIAS pin's capacitance was not stated, and the wake figures hold only without it.**
    Every wake and en_ramp figure was taken with no capacitance on the pin. With 1 pF the wake
    takes up to 0.798 us (slow_hot, gate 1.2 V) and the gate undershoots its level on waking by
    up to 92.5 mV (slow, gate 1.2 V; 51.9 mV at 2.4 V), against about 0.0004 mV with none
    (`signoff sim signoff/pleat_drive.toml wake --corner typ,slow,slow_hot,fast --at cpin=1p`).
    The wake row holds and the specification sets no limit on the undershoot, so the circuit
    stays. Fix: the wake bench takes a pin capacitance (`cpin`); rows wake_ibias_cap (limit
    1.5 us) and wake_ibias_cap_undershoot (no limit) run it with 1 pF at every corner; the
    datasheet allows at most 1 pF on the pin and says that its other figures have none.
84. **The bound in the shared servo broke other benches** (CI run of the first fix, clean clone:
    the bound of item 82 in `bench/servo.spice`). The supply bench's operating point fell back to a
    transient one at slow_hot, gate 1.2 V, and in 4 of 60 mismatch samples; en_ramp stopped
    ("timestep too small") in 3 of 8 runs; the step bench's edges were not found in 2 of 30
    mismatch samples. Cause: a clipped output has no slope outside its range, so gmin and source
    stepping, which pass through that range, lose the servo's loop. Fix: the bound stays in the
    rout deck alone, on its own input source.
85. **The planted fault precharge_on_enb was no longer a catch of the rout row** (same CI run). On
    the faulty macro the gate cannot be held at its level at typ and slow (1.12 to 2.35 V below
    vg), so the rout bench now voids those runs, and the faults check counts a void run as no
    catch; at slow_hot and fast the faulty macro's output resistance reads 6.7 to 14.1 kOhm. The
    earlier catch at typ was a value taken with the gate off its level, unchecked. Fix: the fault (its patch
    unchanged) is judged by its bench at typ, the rout row's `signoff sim` command, which fails
    with "operating point off the level" on the faulty copy and passes on a clean one.
