# pleat-drive datasheet

Written by `tools/datasheet.py` (`make datasheet`); edit the generator, not this file. Its figures come from the last sign-off runs `signoff run signoff/pleat_drive.toml` (verdict PASS) and `signoff run signoff/fvf_core.toml` (verdict PASS), the runs of the other drawn blocks (`signoff run signoff/bias_mirror.toml`, verdict PASS, `signoff run signoff/cm_inverter.toml`, verdict PASS, `signoff run signoff/wake_precharge.toml`, verdict PASS, `signoff run signoff/pd_clamp.toml`, verdict PASS, `signoff run signoff/macro.toml`, verdict PASS), and from the comparison decks in `bench/port/`, which the generator runs itself (folders under `build/port/`).

## 1 The design

pleat-drive is a class-AB gate-drive buffer, a hard macro on IHP SG13G2 (sg13_hv MOS only). It drives the 15 pF gate of an on-chip 3.3 V PMOS pass device between 1.2 and 2.4 V at 25 V/us or better in both directions, from one 3.0 to 3.6 V rail and from -40 to 125 C, and wakes from power-down in 1.5 us or less. It is the class-AB flipped voltage follower of Padilla-Cantoya et al. in its folded extended-swing form, ported from a split 2 V, 0.5 um design (section 6). The follower MP2 (a PMOS, its well on FB) senses the gate through the Kelvin pin FB; its drain current is folded at X into ZDRV by MNF; MP1 sources into the gate from Y and MN1 sinks from ZDRV; the floating class-AB pair of cm_inverter ties Y to ZDRV. Cc (0.9 pF) runs from the gate side CB into the fold node X.

The block diagram below shows the five leaf cells and their links.

```
            EN  IBIAS                                                  VDD
             |    |                                                     |
      +------v----v------+ VBN VCN VBP   +------------------------------+-----------+
      |   bias_mirror    |-------------->|                 fvf_core                 |
      | IBIAS switch (R8)|-- ENB --+     | MP2 follower: gate VIN, source FB -> X   |
      | start-up (R6)    |-- ENQ --|--+  | MP2S replica -> class-AB X sink (F1)     |
      | bias present (F4)|         |  |  | X sink, X clamp; MNF fold X -> ZDRV      |
      | EN Schmitt and   |         |  |  | IF source -> Y; MP1 (gate Y) sources,    |
      | filter (G2, G3)  |         |  |  | MN1 (gate ZDRV) sinks; Cc from CB into X |
      | pin replica (G1) |         |  |  |                                          |
      +------------------+         |  |  |                                          |
      +------------------+   Y     |  |  |                                          |
      |   cm_inverter    |<--------|--|->|                                          |
      | floating class-AB|  ZDRV   |  |  +---+-------------+--------------+---------+
      | pair Y<->ZDRV,   |<--------|--|----->+ Y      CB   |         GATE |  FB
      | clamps (R2, R3)  |         |  |  +----------------+              |   |
      +------------------+         +--+->| wake_precharge |              |   |
                                   |     | CB<->GATE, park|              |   |
                                   |     +----------------+              |   |
                                   |     +----------------+              |   |
                                   +---->|   pd_clamp     |--------------+---+--> pass gate
                                         | GATE -> VDD    |   (FB tied to GATE at the pass gate)
                                         +----------------+
```

The specification has no logic: EN and IBIAS come from the chip, so there is no logic bench, no reset test and no OpenROAD flow.

## 2 Pins

The macro's ports are those of the top netlist `netlist/pleat_drive.spice` (`.subckt pleat_drive VDD VSS EN IBIAS VIN GATE FB`).

| pin | kind | range | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one rail; sg13_hv devices only |
| EN | digital input | 0 or VDD | high: enabled; low: power-down, GATE parked at VDD. A Schmitt input with a one-sided glitch filter |
| IBIAS | bias input | 5 uA; at most 1 pF on the pin | the chip's reference current, drawn out of the pin by an NMOS mirror output; the pin path opens in power-down. Capacitance on the pin lengthens the wake (section 3) and makes the gate undershoot its level on waking: with 1 pF, by 92.53 mV at worst (slow cpin=1p vg=1.2, row wake_ibias_cap_undershoot) |
| VIN | analog input | 0.21 to 1.42 V | follower input: V(GATE) = V(VIN) + 0.985 V (nominal level shift, typ, gate 1.8 V) |
| GATE | analog output | 1.2 to 2.4 V | drains of MP1 and MN1, to the pass gate |
| FB | analog input | = GATE | MP2's source and well: tie it to GATE at the pass gate (Kelvin) |

## 3 Operating conditions

The macro is specified over the conditions below; the gate load is the pass device of the benches' fixture (`bench/load.spice`), padded with cap_cmim to 15 pF at 1.8 V.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 125 | C |
| bias current drawn at IBIAS |  | 5 |  | uA |
| capacitance on IBIAS (the reference's line) |  | 0 | 1 (wake 0.7978 us at worst, slow_hot cpin=1p vg=1.2, row wake_ibias_cap) | pF |
| gate level | 1.2 |  | 2.4 | V |
| gate capacitance (pass device and pad) |  | 15.0 | 16.5 (largest measured 16.41, slow) | pF |

The wake row holds with 1 pF on the IBIAS pin: row wake_ibias_cap runs the wake bench with 1 pF on the pin at the four corners and both gate levels (`signoff run signoff/pleat_drive.toml`), at most 0.7978 us (slow_hot cpin=1p vg=1.2) against 1.5 us. A larger capacitance is not characterised.

Every characteristic is checked at the four corners below (specification, section 11).

| corner | MOS | passives | VDD (V) | temperature (C) |
|---|---|---|---|---|
| typ | tt | typ | 3.3 | 27 |
| slow | ss | wcs | 3.0 | -40 |
| slow_hot | ss | wcs | 3.0 | 125 |
| fast | ff | bcs | 3.6 | 125 |

## 4 Electrical characteristics

The table below lists every row of the specification, then the project's own rows, from the run `signoff run signoff/pleat_drive.toml`: all four corners, both gate levels where a row sets them, mismatch rows over 30 samples and the level-shift error over 50 samples at typ. Its benches simulate the whole macro extracted from its layout, the straps between its five cells included. The column 'kind' marks the specification's binding rows, its stretch and report rows, and the project's rows; the margin is the distance of the worst value from the limit. Every figure is taken with no capacitance on the IBIAS pin unless its row names one. Per-corner and per-sample values are in `build/signoff/pleat_drive/spec/values.csv`.

| parameter (row) | limit | typ | worst (where) | margin | unit | kind |
|---|---|---|---|---|---|---|
| Enabled supply current, whole macro with its bias reference, pass device excluded (`supply_current`) | <= 80 uA | 66 to 69.23 | 69.23 (typ vg=2.4) | 10.77 uA (13 %) | uA | specification |
| Slew 20 to 80 %, slower edge of the 1.2 to 2.4 V gate step (`slew`) | >= 25 V/us | 43.33 | 38 (slow_hot) | 13 V/us (52 %) | V/us | specification |
| Enable from power-down to within 20 mV of final, gate parked at the supply (`wake`) | <= 1.5 us | 0.4654 to 0.4667 | 0.6052 (slow_hot vg=2.4) | 0.8948 us (60 %) | us | specification |
| Power-down current, bench bias current off, pass device excluded (`pd_current`) | <= 200 nA | - | 7.619 (fast) | 192.4 nA (96 %) | nA | specification |
| Phase margin of the follower loop, gate at 1.2 V and at 2.4 V (`phase_margin`) | >= 45 deg | 67.44 to 72.05 | 62.91 (fast vg=1.2) | 17.91 deg (40 %) | deg | specification |
| DC output resistance, larger of sourcing and sinking 200 uA (`rout`) | <= 100 Ohm | 3.997 to 4.012 | 20.18 (fast vg=1.2) | 79.82 Ohm (80 %) | Ohm | specification |
| Python model against the transistors: wake-up time error (`model_wake`) | <= 15 % | 0.5379 | 0.8405 (fast) | 14.16 % (94 %) | % | specification |
| Gate noise 10 kHz to 10 MHz, .noise estimate (`noise`) | <= 300 uVrms | 239.7 | 239.7 (typ) | 60.32 uVrms (20 %) | uVrms | specification, stretch |
| THD of a 1 Vpp, 10 kHz gate swing (`thd`) | <= -40 dB | -80.12 | -80.12 (typ) | 40.12 dB (100 %) | dB | specification, stretch |
| Follower level-shift error under mismatch, untrimmed (mean +- 3 sigma) (`shift_error`) | none | -34.94 to 37.67 | 37.67 (typ, 3sigma of 50 samples) | - | mV | specification, report |
| Start-up from the dead bias state: GATE within 20 mV of vg (R6) (`live`) | >= 1 | 1 | 1 (typ vg=1.2) | 0 (0 %) |  | project |
| Worst VDS - VDSsat of the key devices (R4) (`headroom`) | >= 50 mV | 123.3 to 123.4 | 100.2 (fast vg=2.4) | 50.19 mV (100 %) | mV | project |
| Largest gate capacitance of the load fixture at 1.2, 1.8, 2.4 V (R5); the design budgets 16.5 pF (`gate_load`) | <= 16.5 pF | 15.26 | 16.41 (slow) | 0.0861 pF (1 %) | pF | project |
| Power-down current with the chip's bias current still on (R8) (`pd_ibias`) | <= 200 nA | 0.02007 | 7.662 (fast) | 192.3 nA (96 %) | nA | project |
| Power-down entry: GATE within 50 mV of VDD after EN falls (R9; the clamp's budget) (`park`) | <= 1 us | 0.1681 to 0.191 | 0.2687 (slow_hot vg=1.2) | 0.7313 us (73 %) | us | project |
| Power-down entry: Y above VDD (R9: Cc must not kick Y beyond the rail) (`entry_kick`) | <= 100 mV | 0.3 to 0.5748 | 0.633 (fast vg=1.2) | 99.37 mV (99 %) | mV | project |
| Wake after a 5 us power-down that follows operation at the other gate level (issue case 2) (`wake_duty`) | <= 1.5 us | 0.4654 to 0.4667 | 0.6052 (slow_hot vg=2.4) | 0.8948 us (60 %) | us | project |
| Slew of the slower edge with 30 ns input ramps (F3) (`slew_ramp`) | >= 25 V/us | 34.9 | 31.47 (slow_hot tedge=30n) | 6.473 V/us (26 %) | V/us | project |
| Slew of a rise 150 ns after a fall and a fall 150 ns after a rise, slower of the two (F1) (`slew_repeat`) | >= 25 V/us | 43.32 | 37.99 (slow_hot) | 12.99 V/us (52 %) | V/us | project |
| Settled gate levels of the step bench against 1.2 and 2.4 V, larger error (F5) (`step_levels`) | <= 20 mV | 0.005 | 0.005 (typ) | 20 mV (100 %) | mV | project |
| Phase margin with DC gate current, sourcing (+) and sinking (-), gate at 1.2, 1.8, 2.4 V (F2, G5) (`pm_load`) | >= 45 deg | 85.75 to 92.59 | 83.97 (fast iload=-200u vg=1.2) | 38.97 deg (87 %) | deg | project |
| Gain margin with and without DC gate current, gate at 1.2, 1.8, 2.4 V, unwrapped phase, fine sweep (F2, G5) (`gm_load`) | >= 6 dB | 9.568 to 17.46 | 9.266 (fast iload=500u vg=2.4) | 3.266 dB (54 %) | dB | project |
| Ringing 1.5 us after a 10 mV input kick while sourcing 400 uA, peak to peak (F2) (`kick`) | <= 1 mV | 0 | 0 (typ vg=1.2) | 1 mV (100 %) | mV | project |
| Enabled supply current under mismatch, every sample (`supply_mismatch`) | <= 80 uA | 62.95 to 76.1 | 76.1 (typ vg=2.4 sample 12) | 3.895 uA (5 %) | uA | project |
| Phase margin under mismatch, every sample (`pm_mismatch`) | >= 45 deg | 65.66 to 73.54 | 65.66 (typ vg=1.2 sample 19) | 20.66 deg (46 %) | deg | project |
| Slew of the slower edge under mismatch, every sample (`slew_mismatch`) | >= 25 V/us | 37.29 to 50.8 | 37.29 (typ sample 29) | 12.29 V/us (49 %) | V/us | project |
| Wake time under mismatch, every sample (`wake_mismatch`) | <= 1.5 us | 0.4494 to 0.4957 | 0.4957 (typ vg=2.4 sample 16) | 1.004 us (67 %) | us | project |
| Start-up from the dead bias state under mismatch, each macro against its own level (F7) (`live_mismatch`) | >= 1 | 1 | 1 (typ vg=1.2 sample 1) | 0 (0 %) |  | project |
| IBIAS missing (0 and 1 % of nominal), 1 pF on its pin: deepest GATE excursion below VDD after EN rises, and on power-up with EN tied high (1 and 10 us VDD ramps, from VDD 2 V) (F4, G1) (`no_bias`) | <= 100 mV | 14.02 | 20.03 (fast) | 79.97 mV (80 %) | mV | project |
| EN-low glitches of 2, 5 and 20 ns while enabled: worst GATE excursion from its level (G3) (`en_glitch`) | <= 30 mV | 0.7639 to 0.8799 | 0.9894 (fast vg=2.4) | 29.01 mV (97 %) | mV | project |
| 10 us EN ramp (undershoot on waking), EN at VDD - 0.6 V (GATE moved) and at VSS + 0.6 V (GATE below VDD), no capacitance on IBIAS: the worst (G2) (`en_ramp`) | <= 30 mV | 0.0004231 to 0.00043 | 0.005298 (fast vg=1.2) | 29.99 mV (100 %) | mV | project |
| Enable from power-down to within 20 mV of final, 1 pF on the IBIAS pin (`wake_ibias_cap`) | <= 1.5 us | 0.5995 to 0.5999 | 0.7978 (slow_hot cpin=1p vg=1.2) | 0.7022 us (47 %) | us | project |
| Gate undershoot below its final level on waking, 1 pF on the IBIAS pin (no limit) (`wake_ibias_cap_undershoot`) | none | 0.0002148 to 0.0004167 | 92.53 (slow cpin=1p vg=1.2) | - | mV | project, stretch |

The drawn core has rows of its own, from `signoff run signoff/fvf_core.toml` (fvf_core drawn and extracted, alone); its DRC is passed and its LVS passed.

| parameter (row) | limit | typ | worst (where) | margin | unit | kind |
|---|---|---|---|---|---|---|
| Fold current with the class-AB X sink at its peak, VIN 1.2 V above balance (R1: >= 1.4 x 35 V/us x Cc, Cc 0.9 pF) (`fold_peak`) | >= 44 uA | 48.35 | 46.86 (slow) | 2.859 uA (6 %) | uA | project |
| Core area, drawn (architecture section 5: core <= 0.02 mm2) (`area`) | <= 20000 um2 | - | 2552 (the bounding box of fvf_core) | 1.745e+04 um2 (87 %) | um2 | project |

Each other drawn block has rows of its own, from its own run on its extraction alone: a leaf cell's figure comes from its check deck (`bench/cells/CELL_check.sp`, run by `bench/cells/run_check.py`), the macro's from the specification's supply bench.

| run | parameter (row) | limit | typ | worst (where) | margin | unit | kind |
|---|---|---|---|---|---|---|---|
| `signoff/bias_mirror.toml` | Enabled supply besides IBIAS (architecture, section 4: <= 10 uA) (`supply`) | <= 10 uA | 7.51 | 7.571 (fast) | 2.429 uA (24 %) | uA | project |
| `signoff/bias_mirror.toml` | Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) (`area`) | <= 8000 um2 | - | 7246 (the bounding box of bias_mirror) | 753.9 um2 (9 %) | um2 | project |
| `signoff/cm_inverter.toml` | Quiescent supply of the floating class-AB pair, gate 1.8 V (architecture, section 4: <= 6 uA) (`quiescent`) | <= 6 uA | 5.168 | 5.172 (fast) | 0.8282 uA (14 %) | uA | project |
| `signoff/cm_inverter.toml` | Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) (`area`) | <= 600 um2 | - | 573 (the bounding box of cm_inverter) | 27 um2 (4 %) | um2 | project |
| `signoff/wake_precharge.toml` | CB parked at VDD after power-down (architecture, section 4: parks with the clamp, <= 1 us) (`cb_park`) | <= 1 us | 0.02246 | 0.03415 (slow_hot) | 0.9658 us (97 %) | us | project |
| `signoff/wake_precharge.toml` | Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) (`area`) | <= 200 um2 | - | 69.22 (the bounding box of wake_precharge) | 130.8 um2 (65 %) | um2 | project |
| `signoff/pd_clamp.toml` | Gate parked within 50 mV of VDD after ENB rises, 18.5 pF on GATE (architecture, section 4: <= 1 us) (`park`) | <= 1 us | 0.1169 | 0.1725 (slow_hot) | 0.8275 us (83 %) | us | project |
| `signoff/pd_clamp.toml` | Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) (`area`) | <= 200 um2 | - | 166.4 (the bounding box of pd_clamp) | 33.62 um2 (17 %) | um2 | project |
| `signoff/macro.toml` | Enabled supply current of the drawn macro alone, extracted, gate 1.8 V (specification: <= 80 uA at typical) (`supply_current`) | <= 80 uA | 67.59 | 67.59 (typ vg=1.8) | 12.41 uA (16 %) | uA | project |
| `signoff/macro.toml` | Macro area, drawn (architecture, section 0: at most 0.02 mm2) (`area`) | <= 20000 um2 | - | 1.618e+04 (the bounding box of pleat_drive) | 3825 um2 (19 %) | um2 | project |

## 5 Typical curves

Each curve below is a small wrdata table that a bench wrote in its run folder during `signoff run signoff/pleat_drive.toml`, read with `model/measure.py`; the benches simulate the whole macro extracted from its layout, the straps between its five cells included. The figures quoted with them come from `signoff run signoff/pleat_drive.toml`.

Figure 5.1 shows the gate step 1.2 -> 2.4 -> 1.2 V through 1 kOhm with 2 ns input edges at every corner (bench `step`, `build/signoff/pleat_drive/spec/step/CORNER/step_wave.txt`). The slower edge's slew is 38 V/us at worst (slow_hot).

![Figure 5.1: gate step, both edges, every corner](img/step.png)

Figure 5.2 shows the wake from power-down with the gate parked at VDD, at gate levels 1.2 and 2.4 V and every corner, with no capacitance on IBIAS (bench `wake`, macro A, `build/signoff/pleat_drive/spec/wake/CORNER_vg_VG/wake_wave.txt`). The wake to within 20 mV takes 0.6052 us at worst (slow_hot vg=2.4).

![Figure 5.2: wake from power-down](img/wake.png)

Figure 5.3 shows the loop gain T of the follower loop, broken at FB by a Tian probe, at gate 1.2 and 2.4 V, at typ and at fast, the corner of the smallest phase margin (62.91 deg, fast vg=1.2); bench `pm`, coarse sweep, `build/signoff/pleat_drive/spec/pm/CORNER_vg_VG/pm_wave.txt`.

![Figure 5.3: loop gain and phase](img/loop.png)

Figure 5.4 shows the gate noise density at typ, gate 1.8 V, input through 1 kOhm (bench `noise`, `build/signoff/pleat_drive/spec/noise/typ/noise_wave.txt`); 10 kHz to 10 MHz it integrates to 239.7 uVrms. The specification asks for this estimate on the schematic; the run simulates the whole macro extracted from its layout, the straps between its five cells included.

![Figure 5.4: gate noise density, typ](img/noise.png)

## 6 Port of the published design

pleat-drive ports the class-AB flipped voltage follower of "Comparison of conventional and new class AB modifications of the Flipped Voltage Follower and their implementation in high performance amplifiers" (Padilla-Cantoya et al.), the variant whose sourcing device is a PMOS (its Fig. 2a, section II.B), in the folded extended-swing form of its Fig. 2b. The published circuit ran on a 0.5 um process from a split 2 V supply (section III: VTHN 0.7 V, VTHP -0.9 V, VDSsat about 0.2 V, IB 30 uA) and slewed 15 pF at 10.3 and 10 V/us (Table II). This section states what changed and why; the figures come from the sign-off runs of section 4 and from the comparison decks in `bench/port/`, each run as follows: `tools/datasheet.py` runs `ngspice -b bench/port/DECK.sp` in `build/port/DECK_CORNER_vgVG/`, on the schematics of all five cells (`build/netlist/`), the top netlist and the load fixture.

### 6.1 One rail

The published design had 4 V across it (VDD = -VSS = 2 V); pleat-drive has one rail of 3.0 to 3.6 V with VSS at 0 V, and must keep the gate between 1.2 and 2.4 V. Three things moved. The follower is a PMOS (MP2, well on its source), so that its input sits one VSG below the gate, inside the rail, where an NMOS follower would need VIN = 2.4 V + VGS. The fold node X sits one VDSsat above VSS and the fold (MNF) carries the follower's current up into ZDRV, so the output devices get the whole rail: MP1 needs only 0.6 V from VDD to the gate at 2.4 V and 3.0 V (R10). The cascodes of the published current sources are gone where the rail cannot hold them: the IF source into Y is a single long device, and the bias has no VCP line.

The node voltages below, in volts, come from `bench/port/follower_op.sp` (operating point, gate set by the servo) at each corner; the supply is lowest at slow and slow_hot.

| corner | gate | VIN | VSG of MP2 | X | ZDRV | Y | VSG of MP1 | VSD of MP1 | VCN |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1.2 | 0.211 | 0.989 | 0.3362 | 0.739 | 2.51 | 0.7897 | 2.1 | 1.091 |
| typ | 2.4 | 1.413 | 0.9868 | 0.3361 | 0.7335 | 2.493 | 0.8071 | 0.9 | 1.091 |
| slow | 1.2 | 0.1334 | 1.067 | 0.3087 | 0.8017 | 2.104 | 0.8959 | 1.8 | 1.144 |
| slow | 2.4 | 1.335 | 1.065 | 0.3086 | 0.796 | 2.086 | 0.9144 | 0.6 | 1.144 |
| slow_hot | 1.2 | 0.1983 | 1.002 | 0.3725 | 0.7601 | 2.241 | 0.7592 | 1.8 | 1.148 |
| slow_hot | 2.4 | 1.401 | 0.999 | 0.3724 | 0.7545 | 2.224 | 0.7763 | 0.6 | 1.148 |
| fast | 1.2 | 0.3025 | 0.8975 | 0.3842 | 0.6471 | 2.957 | 0.6427 | 2.4 | 1.037 |
| fast | 2.4 | 1.505 | 0.8948 | 0.3841 | 0.6418 | 2.941 | 0.6589 | 1.2 | 1.037 |

At slow, gate 2.4 V, MP1 has 0.6 V from source to drain and X sits at 0.3086 V. The headroom row (`headroom`: VDS - VDSsat of eight key devices from kit replicas of the extracted core's nodes, build/signoff/pleat_drive/spec/headroom) leaves at least 100.2 mV at worst (fast vg=2.4) against its 50 mV limit.

### 6.2 The compensation capacitor

The published design needs Cc > CL/(gm2 ro2) (section II.B, after its references [1] and [6]). The table below re-derives the bound with this design's values: gm2 and ro2 of the follower MP2 (6u/1u) from the operating point of `bench/port/follower_op.sp` at each corner, and CL = 16.5 pF, the gate's budget (15 pF nominal, 16.5 pF with the worst-case cap_cmim).

| corner | gate (V) | gm2 (uS) | ro2 (MOhm) | gm2 ro2 | CL/(gm2 ro2) (pF) |
|---|---|---|---|---|---|
| typ | 1.2 | 65.65 | 5.825 | 382.5 | 0.04314 |
| typ | 2.4 | 65.89 | 10.76 | 708.9 | 0.02328 |
| slow | 1.2 | 71.9 | 6.332 | 455.2 | 0.03624 |
| slow | 2.4 | 72.13 | 10.48 | 755.7 | 0.02183 |
| slow_hot | 1.2 | 53.05 | 5.037 | 267.2 | 0.06175 |
| slow_hot | 2.4 | 53.3 | 11.85 | 631.5 | 0.02613 |
| fast | 1.2 | 58.41 | 4.44 | 259.3 | 0.06362 |
| fast | 2.4 | 58.69 | 10.76 | 631.4 | 0.02613 |

The bound comes to 0.06362 pF at most. pleat-drive uses Cc = 0.9 pF (cap_cmim 23.3 um square), many times more, because here the bound does not set Cc. Cc is cascode (Ahuja) compensation: it runs from CB, tied to the gate, into the low-impedance fold node X, not across a high-impedance node as in the published cell. What sets it is the crossover gm2/Cc (about 9 MHz at slow_hot), which must stay below the fold's pole gm_F/(Cc + C_X), and the slew of X: the fold must carry >= 1.4 x 35 V/us x Cc = 44 uA on a rising edge (row fold_peak: 46.86 uA at worst, slow, signoff/fvf_core.toml). A larger Cc (1.33 to 2.1 pF) was tried and cost phase or gain margin (Design failures, item 21); a Miller Cc from Y ran the gate to the rails after each step (item 1). The phase margin row holds at 62.91 deg at worst.

### 6.3 The level-shift transistor of the cascode bias

The published V-I converter adds a level-shift transistor M_LS and a current source to its cascoded current mirrors (section II.C), so that the cascode voltage grows by one VGS and the mirrors keep their saturation at large class-AB currents. pleat-drive does not keep it. Its only cascode line, VCN (the fold's gate), comes from a self-cascode replica in bias_mirror: MNC 1.2u/1u on a triode foot MNT 0.9u/5.5u, fed by 1.5 uA from VBP, which puts VCN one VGS plus the foot's drop above VSS and tracks the corners. A level shift would lift VCN and with it X, and X has no room: it sits between the X sink's VDSsat and ZDRV, which MN1's VGS holds at about 0.65 to 0.8 V; at the fast corner the fold device MNF had 21 mV of margin until VCN was lowered by ~80 mV (Design failures, item 23). The large currents flow in the output devices, not through cascoded mirrors, so the published reason for M_LS does not arise. (bias_mirror's device named MLS is a switch that joins VBP to the IBIAS diode once the bias is present, not a level shift.)

VCN sits at 1.091 V and X at 0.3362 V at typ, gate 1.2 V (`bench/port/follower_op.sp`); the headroom row's worst margin is 100.2 mV (fast vg=2.4).

### 6.4 Device lengths for output resistance

The published output resistance is 1/(gm3 gm2 ro2 gm4 ro4) (section II.A): the loop gain around the gate divides the devices' own. Here the loop's DC gain comes from MP2 into the fold node X, so the lengths go where ro counts: the follower and the two current sources on the gain path; the output devices stay short for current. The table gives the lengths as netlisted from the cells (`build/netlist/`).

| device | role | W / L | reason |
|---|---|---|---|
| MP2 (fvf_core) | follower | 6u / 1u, 6 fingers | L = 1 um: gm2 ro2 and the level shift's match; gm2/Cc sets the crossover |
| MNX (fvf_core) | X sink, I2 + IF | 22u / 2u, 4 fingers | L = 2 um for ro: X is the loop's gain node |
| MPF (fvf_core) | IF source into Y | 30u / 2u, 5 fingers | L = 2 um for ro, uncascoded for headroom at fast (R4) |
| MNF (fvf_core) | fold, X to ZDRV | 18u / 0.5u, 6 fingers | L = 0.5 um, wide: its pole gm_F/(Cc + C_X) stays ~4 x above the crossover |
| MP1 (fvf_core) | sourcing device | 20u / 0.5u, 10 fingers | L = 0.5 um: 0.6 mA at 0.6 V source-drain (R10) |
| MN1 (fvf_core) | sinking device | 4u / 0.5u, 2 fingers | L = 0.5 um: small gate on ZDRV |
| MN0 (bias_mirror) | VBN diode | 4u / 2u, 1 fingers | L = 2 um: the X sink's mirror matches over corners |
| MP0 (bias_mirror) | IBIAS diode | 9.5u / 2u, 1 fingers | L = 2 um: VBP's unit for MPF and the X-sink threshold |

The DC output resistance, the larger of sourcing and sinking 200 uA (row rout, bench `rout`), is 3.997 to 4.012 Ohm at typ and 20.18 Ohm at worst (fast vg=1.2), against 100 Ohm.

### 6.5 The sink driver

In the published cell the sinking device is driven by a current-mirror inverter: a copy of the sourcing device's current is compared with a reference, and the difference feeds the diode that the sinking device mirrors. Its peak sink current is the mirror ratio times the reference, and raising the ratio starves the diode at rest and puts its pole below the loop's crossover (Design failures, item 2: 3 V/us on the falling edge). pleat-drive drives MN1 from cm_inverter's floating class-AB pair (MPC and MNC between Y and ZDRV, rest currents set by translinear replicas), which passes the fold's current to ZDRV and, on a falling edge, lifts ZDRV as far as its clamp MZC allows.

The table below compares the two at typ from `bench/port/sink_driver.sp`: Y is forced from its rest value (2.502 V, the macro at gate 1.8 V) up to VDD, and each driver feeds a copy of MN1 (4u/0.5u) with its drain at 2.4 V. The current-mirror inverter is a comparison fixture written in the deck (sense MP1/10, diode ratio 6), its reference set to 4.688 uA so that its MN1 rests at the pair's current.

| driver | MN1 at rest (uA) | MN1 peak (uA) | ZDRV at peak (V) |
|---|---|---|---|
| floating class-AB pair (cm_inverter) | 16.76 | 1469 | 2.736 |
| current-mirror inverter (fixture) | 17.01 | 38.76 | 0.8365 |

At the same rest current the pair sinks 38 times the mirror inverter's peak. 35 V/us on 16.5 pF needs about 0.6 mA, which the mirror inverter cannot give.

### 6.6 The wake precharge

The specification's leaf cell is a precharge that holds the compensation capacitor near its operating voltage, and the plan first held CB near the expected gate level in power-down. pleat-drive parks both plates of Cc with the gate instead: wake_precharge ties CB to VDD (MCU) where pd_clamp parks the gate, and Y to VDD (MYU); X follows the parked gate through MP2, so Cc ends the power-down near 0 V. At wake the follower's class-AB current recharges Cc while the gate slews down, and the switch closes with no step.

`bench/port/precharge.sp` compares the two at typ: macro P as built, and macro H with a comparison fixture in place of wake_precharge that holds CB at the gate level in power-down, with a switch at the top level holding X at its operating level. The table gives Cc's voltage enabled and at the end of a 10 us power-down, the parked gate's level, and the wake to within 20 mV.

| gate (V) | Cc enabled (V) | Cc in power-down, parked (V) | Cc in power-down, held (V) | gate parked (V) | gate, held (V) | wake, parked (us) | wake, held (us) |
|---|---|---|---|---|---|---|---|
| 1.2 | 0.8638 | 1.338e-07 | 0.5244 | 3.3 | 2.856 | 0.438 | 0.438 |
| 2.4 | 2.064 | 1.835e-07 | 1.949 | 3.3 | 3.161 | 0.4372 | 0.4372 |

Holding Cc buys no wake time: the two wakes agree within 1 ns. The wake is set by the start of the bias lines (about 0.16 us before the gate moves) and the settling that follows; the class-AB follower recharges Cc within the gate's slew. Holding it costs the park: with the gate at VDD, MP2 is on (VIN stays low) and conducts from the gate into the held X, so the fixture holds only part of Cc's charge and the parked gate sags to 2.856 V, 0.4436 V below VDD, so that the pass device is no longer held off hard in power-down. Figure 6.1 shows both wakes.

![Figure 6.1: wake with Cc parked and with Cc held](img/precharge.png)

### 6.7 The rising edge: class-AB drive of the compensation node

In the published cell, and in a plain port of it, the rising edge is class A at the compensation node: the X sink must absorb Cc's current while the fold still pulls IF, so the gate rises at (I_X - IF)/Cc, about 14 to 20 V/us here (Design failures, item 18). pleat-drive adds a class-AB X sink driven by the loop's own error: MP2S (MP2/6) senses the follower's current into the diode MND; MNM (2.5 x MND) holds the node W low against the threshold source MPW (3 uA, 0.6 of a VBP unit) while MP2 keeps more than about 0.6 of its rest current; when a rising input cuts MP2's current below that, W rises and MNB (9 x the diode MNW) sinks up to ~30 uA from X, off at rest.

The core's row fold_peak (signoff/fvf_core.toml, bench `core`) measures the fold current with the X sink at its peak, VIN 1.2 V above balance, against >= 1.4 x 35 V/us x Cc = 44 uA; the drawn and extracted core gives, by corner:

| fold current at the X sink's peak (uA) |
|---|
| 48.35 (typ) |
| 46.86 (slow) |
| 48.78 (slow_hot) |
| 49.96 (fast) |

With it the slower edge slews at 38 V/us at worst (slow_hot), against 10 V/us in the published design.

## 7 Layout

Every cell is drawn by its own Magic script in `layout/` (kit device generators, straight wires by coordinates, the procedures in `layout/draw.tcl`), and `layout/pleat_drive.tcl` places the five cells and joins them with straps: Metal4 rails and verticals, Metal5 tracks, Metal3 inside the cells. The macro's bounding box is 16,175 um2 against 20,000 um2, and Magic writes its LEF (`build/layout/pleat_drive.lef`). The table below gives each block's area and checks from its run.

| run | area (um2) | budget (um2) | DRC | LVS | extraction | LEF |
|---|---|---|---|---|---|---|
| `signoff/fvf_core.toml` | 2,552 | 20,000 | pass | pass | pass | n/a |
| `signoff/bias_mirror.toml` | 7,246 | 8,000 | pass | pass | pass | n/a |
| `signoff/cm_inverter.toml` | 573 | 600 | pass | pass | pass | n/a |
| `signoff/wake_precharge.toml` | 69 | 200 | pass | pass | pass | n/a |
| `signoff/pd_clamp.toml` | 166 | 200 | pass | pass | pass | n/a |
| `signoff/macro.toml` | 16,175 | 20,000 | pass | pass | pass | pass |

Every bench of section 4 simulates the macro's flat extraction, in which each strap between the cells carries its own capacitance; no estimated wire load remains. `make layout-png` draws Figure 7.1 from the macro's GDS: bias_mirror at the left edge with its capacitors, cm_inverter beside the core's Y and ZDRV ends, fvf_core with Cc at the right, wake_precharge and pd_clamp under the core's output devices, the VDD rail along the top with VIN over it, the VSS rail and the logic tracks along the bottom, GATE and FB to the right edge.

![Figure 7.1: pleat_drive as drawn](img/pleat_drive_layout.png)

## 8 The model

The Python model in `model/` (`make model`) is fitted at each corner from block runs and set against the transistors; the table below gives its rows from `signoff run signoff/pleat_drive.toml`.

| row | where | value | unit |
|---|---|---|---|
| model_wake | typ | 0.5379 | % |
| model_wake | slow | 0.2452 | % |
| model_wake | slow_hot | 0.1597 | % |
| model_wake | fast | 0.8405 | % |

The model's other figures beside the transistors' at each corner come from the same run (the `model` bench's log at each corner, tabulated by `model/table.py`); the transistors' figures are simulated on the whole macro's extraction, and its block runs on the leaves' own extractions.

| figure | unit | typ model | typ transistors | slow model | slow transistors | slow_hot model | slow_hot transistors | fast model | fast transistors |
|---|---|---|---|---|---|---|---|---|---|
| model_wake (row) | % | 0.5379 |  | 0.2452 |  | 0.1597 |  | 0.8405 |  |
| wake, vg 1.2 V | us | 0.4637 | 0.4662 | 0.4412 | 0.442 | 0.6046 | 0.6056 | 0.5377 | 0.5422 |
| wake, vg 2.4 V | us | 0.4632 | 0.4655 | 0.4408 | 0.4419 | 0.6038 | 0.6043 | 0.5371 | 0.5414 |
| slew, slower edge | V/us | 59.1 | 43.33 | 52.11 | 39.41 | 54.21 | 38 | 67.8 | 47.88 |
| slew, rising | V/us | 59.1 | 43.33 | 52.11 | 39.41 | 54.21 | 38 | 67.8 | 47.88 |
| slew, falling | V/us | 104.5 | 73.81 | 95.42 | 72.62 | 62.41 | 46.16 | 94.32 | 63.54 |
| level shift, vg 1.2 V | mV | 985.1 | 986 | 1057 | 1058 | 1003 | 1004 | 900.4 | 901.5 |
| level shift, vg 2.4 V | mV | 983.1 | 983.8 | 1056 | 1056 | 1001 | 1002 | 897.9 | 898.8 |
| noise 10 kHz to 10 MHz | uVrms | 287.2 | 239.7 | 243.6 | 200.8 | 332.6 | 282.9 | 337.5 | 298.2 |

The model's wake-up time is the only figure that a row judges. Its slew reads high: on the rising edge it leaves out node X's own capacitance and MP1's limit, and on the falling edge it takes MN1's current with Y parked at VDD, an upper bound. Its noise reads high because it sums the noise of the two bias lines as uncorrelated. The model's long records, THD against amplitude and frequency, the noise spectrum and the wake against the power-down time before it, each beside a few transistor runs, are in `doc/model/` (`make model-thd`, `make model-noise`, `make model-wake-pd`, typ).
