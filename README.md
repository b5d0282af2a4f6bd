# pleat-drive

pleat-drive is a class-AB gate-drive buffer, a hard macro for a power-management chip on IHP SG13G2
(sg13_hv MOS only, one 3.0 to 3.6 V rail, -40 to 125 C). It drives the 15 pF gate of an on-chip 3.3 V
PMOS pass device between 1.2 and 2.4 V at 25 V/us or better in both directions, and wakes from
power-down in 1.5 us or less, so that the regulator it serves can be duty-cycled between load bursts.
It is the class-AB flipped voltage follower of Padilla-Cantoya et al. (the PMOS-follower form of their
Fig. 2b, folded for swing), ported from a split 2 V, 0.5 um design to one rail. Its limits are those of the pleat-drive
specification (binding rows, section 6; stretch rows, section 7); the design follows the pleat-drive
architecture, with the changes listed in the design review table (Design review, changes to the plan).

**Status: the whole macro drawn.** All five cells are drawn (`layout/*.tcl`), and
`layout/pleat_drive.tcl` assembles them into the hard macro with its LEF; each cell and the macro
pass DRC and LVS in their own sign-offs. Every bench simulates one flat extraction of the whole
macro, the straps between its cells included, and the results table below gives each row at every
corner on it. The mismatch rows are run over 30 samples. In `.ci/run` on a clean clone of commit
3a1c8cc every configuration in `signoff/` ends SIGNOFF PASS, `signoff/pending` is empty, and the
whole run took 144 CPU-minutes (user and sys). The enable input (a Schmitt trigger and a glitch
filter) and the bias fail-safe (with a replica of the IBIAS pin's charge) hold against the review's cases G1 to G3
at every corner. The Python model agrees with the transistors on wake-up time at every corner
(model_wake), and the datasheet is `doc/datasheet.md` (`make datasheet`); `signoff/pending` is
empty. Each sign-off's last line is its verdict, and only SIGNOFF PASS is signed off.

## Block diagram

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

## Results

The table below is written by `python3 tools/results_table.py` from the spec tables
(`spec/table.md` and `spec/values.csv` under `build/signoff/`) of the CI run `make test`, which runs
every configuration in `signoff/`: the main one, `signoff run signoff/pleat_drive.toml`, at all four
corners (typ, slow, slow_hot, fast), both gate levels where a row sets them, mismatch rows over 30
samples and shift_error over 50 samples at typ; then each drawn block's own rows. Every row is
taken with no capacitance on the IBIAS pin unless it names one: the macro allows at most 1 pF
there, which wake_ibias_cap checks (the datasheet, section 3). The last column
says which netlists the row's benches simulated: in the main configuration, the flat extraction of
the whole macro, the straps between its cells included. A mismatch row gives the least and greatest
of its samples at typ. Rerun the sign-offs and the script to refresh it.

<!-- results:begin -->
| Row | Limit | Value at typ | Worst (where) | Status | Netlists |
|---|---|---|---|---|---|
| supply_current: Enabled supply current, whole macro with its bias reference, pass device excluded | <= 80 uA | 66 (vg=1.2), 69.23 (vg=2.4) | 69.23 uA (typ vg=2.4) | met | whole macro extracted |
| slew: Slew 20 to 80 %, slower edge of the 1.2 to 2.4 V gate step | >= 25 V/us | 43.33 | 38 V/us (slow_hot) | met | whole macro extracted |
| wake: Enable from power-down to within 20 mV of final, gate parked at the supply | <= 1.5 us | 0.4667 (vg=1.2), 0.4654 (vg=2.4) | 0.6052 us (slow_hot vg=2.4) | met | whole macro extracted |
| pd_current: Power-down current, bench bias current off, pass device excluded | <= 200 nA | - | 7.619 nA (fast) | met | whole macro extracted |
| phase_margin: Phase margin of the follower loop, gate at 1.2 V and at 2.4 V | >= 45 deg | 67.44 (vg=1.2), 72.05 (vg=2.4) | 62.91 deg (fast vg=1.2) | met | whole macro extracted |
| rout: DC output resistance, larger of sourcing and sinking 200 uA | <= 100 Ohm | 4.012 (vg=1.2), 3.997 (vg=2.4) | 20.18 Ohm (fast vg=1.2) | met | whole macro extracted |
| model_wake: Python model against the transistors: wake-up time error | <= 15 % | 0.5379 | 0.8405 % (fast) | met | whole macro extracted |
| noise: Gate noise 10 kHz to 10 MHz, .noise estimate | <= 300 uVrms (stretch) | 239.7 | 239.7 uVrms (typ) | met (stretch) | whole macro extracted |
| thd: THD of a 1 Vpp, 10 kHz gate swing | <= -40 dB (stretch) | -80.12 | -80.12 dB (typ) | met (stretch) | whole macro extracted |
| shift_error: Follower level-shift error under mismatch, untrimmed (mean +- 3 sigma) | none (report) (stretch) | -34.94 (3sigma of 50 samples), 37.67 (3sigma of 50 samples) | 37.67 mV (typ, 3sigma of 50 samples) | measured (stretch) | whole macro extracted |
| live: Start-up from the dead bias state: GATE within 20 mV of vg (R6) | >= 1 | 1 (vg=1.2), 1 (vg=2.4) | 1 (typ vg=1.2) | met | whole macro extracted |
| headroom: Worst VDS - VDSsat of the key devices (R4) | >= 50 mV | 123.4 (vg=1.2), 123.3 (vg=2.4) | 100.2 mV (fast vg=2.4) | met | whole macro extracted |
| gate_load: Largest gate capacitance of the load fixture at 1.2, 1.8, 2.4 V (R5); the design budgets 16.5 pF | <= 16.5 pF | 15.26 | 16.41 pF (slow) | met | whole macro extracted |
| pd_ibias: Power-down current with the chip's bias current still on (R8) | <= 200 nA | 0.02007 | 7.662 nA (fast) | met | whole macro extracted |
| park: Power-down entry: GATE within 50 mV of VDD after EN falls (R9; the clamp's budget) | <= 1 us | 0.191 (vg=1.2), 0.1681 (vg=2.4) | 0.2687 us (slow_hot vg=1.2) | met | whole macro extracted |
| entry_kick: Power-down entry: Y above VDD (R9: Cc must not kick Y beyond the rail) | <= 100 mV | 0.5748 (vg=1.2), 0.3 (vg=2.4) | 0.633 mV (fast vg=1.2) | met | whole macro extracted |
| wake_duty: Wake after a 5 us power-down that follows operation at the other gate level (issue case 2) | <= 1.5 us | 0.4667 (vg=1.2), 0.4654 (vg=2.4) | 0.6052 us (slow_hot vg=2.4) | met | whole macro extracted |
| slew_ramp: Slew of the slower edge with 30 ns input ramps (F3) | >= 25 V/us | 34.9 (tedge=30n) | 31.47 V/us (slow_hot tedge=30n) | met | whole macro extracted |
| slew_repeat: Slew of a rise 150 ns after a fall and a fall 150 ns after a rise, slower of the two (F1) | >= 25 V/us | 43.32 | 37.99 V/us (slow_hot) | met | whole macro extracted |
| step_levels: Settled gate levels of the step bench against 1.2 and 2.4 V, larger error (F5) | <= 20 mV | 0.005 | 0.005 mV (typ) | met | whole macro extracted |
| pm_load: Phase margin with DC gate current, sourcing (+) and sinking (-), gate at 1.2, 1.8, 2.4 V (F2, G5) | >= 45 deg | 87.83 (iload=-500u vg=1.2), 89.81 (iload=-500u vg=1.8), 92.44 (iload=-500u vg=2.4), 85.75 (iload=-200u vg=1.2), 87.6 (iload=-200u vg=1.8), 90.19 (iload=-200u vg=2.4), 86.43 (iload=200u vg=1.2), 88.09 (iload=200u vg=1.8), 90.39 (iload=200u vg=2.4), 89.07 (iload=500u vg=1.2), 90.64 (iload=500u vg=1.8), 92.59 (iload=500u vg=2.4) | 83.97 deg (fast iload=-200u vg=1.2) | met | whole macro extracted |
| gm_load: Gain margin with and without DC gate current, gate at 1.2, 1.8, 2.4 V, unwrapped phase, fine sweep (F2, G5) | >= 6 dB | 17.44 (iload=-500u vg=1.2), 17.12 (iload=-500u vg=1.8), 16.65 (iload=-500u vg=2.4), 17.46 (iload=-200u vg=1.2), 17.32 (iload=-200u vg=1.8), 17.08 (iload=-200u vg=2.4), 15.71 (iload=0 vg=1.2), 15.78 (iload=0 vg=1.8), 15.81 (iload=0 vg=2.4), 11.81 (iload=200u vg=1.2), 11.31 (iload=200u vg=1.8), 10.75 (iload=200u vg=2.4), 10.52 (iload=500u vg=1.2), 9.836 (iload=500u vg=1.8), 9.568 (iload=500u vg=2.4) | 9.266 dB (fast iload=500u vg=2.4) | met | whole macro extracted |
| kick: Ringing 1.5 us after a 10 mV input kick while sourcing 400 uA, peak to peak (F2) | <= 1 mV | 0 (vg=1.2), 0 (vg=2.4) | 0 mV (typ vg=1.2) | met | whole macro extracted |
| supply_mismatch: Enabled supply current under mismatch, every sample | <= 80 uA | least 62.95, greatest 76.1 (60 samples) | 76.1 uA (typ vg=2.4 sample 12) | met | whole macro extracted |
| pm_mismatch: Phase margin under mismatch, every sample | >= 45 deg | least 65.66, greatest 73.54 (60 samples) | 65.66 deg (typ vg=1.2 sample 19) | met | whole macro extracted |
| slew_mismatch: Slew of the slower edge under mismatch, every sample | >= 25 V/us | least 37.29, greatest 50.8 (30 samples) | 37.29 V/us (typ sample 29) | met | whole macro extracted |
| wake_mismatch: Wake time under mismatch, every sample | <= 1.5 us | least 0.4494, greatest 0.4957 (60 samples) | 0.4957 us (typ vg=2.4 sample 16) | met | whole macro extracted |
| live_mismatch: Start-up from the dead bias state under mismatch, each macro against its own level (F7) | >= 1 | least 1, greatest 1 (60 samples) | 1 (typ vg=1.2 sample 1) | met | whole macro extracted |
| no_bias: IBIAS missing (0 and 1 % of nominal), 1 pF on its pin: deepest GATE excursion below VDD after EN rises, and on power-up with EN tied high (1 and 10 us VDD ramps, from VDD 2 V) (F4, G1) | <= 100 mV | 14.02 | 20.03 mV (fast) | met | whole macro extracted |
| en_glitch: EN-low glitches of 2, 5 and 20 ns while enabled: worst GATE excursion from its level (G3) | <= 30 mV | 0.7639 (vg=1.2), 0.8799 (vg=2.4) | 0.9894 mV (fast vg=2.4) | met | whole macro extracted |
| en_ramp: 10 us EN ramp (undershoot on waking), EN at VDD - 0.6 V (GATE moved) and at VSS + 0.6 V (GATE below VDD), no capacitance on IBIAS: the worst (G2) | <= 30 mV | 0.00043 (vg=1.2), 0.0004231 (vg=2.4) | 0.005298 mV (fast vg=1.2) | met | whole macro extracted |
| wake_ibias_cap: Enable from power-down to within 20 mV of final, 1 pF on the IBIAS pin | <= 1.5 us | 0.5999 (cpin=1p vg=1.2), 0.5995 (cpin=1p vg=2.4) | 0.7978 us (slow_hot cpin=1p vg=1.2) | met | whole macro extracted |
| wake_ibias_cap_undershoot: Gate undershoot below its final level on waking, 1 pF on the IBIAS pin (no limit) | none (report) (stretch) | 0.0002148 (cpin=1p vg=1.2), 0.0004167 (cpin=1p vg=2.4) | 92.53 mV (slow cpin=1p vg=1.2) | measured (stretch) | whole macro extracted |
| supply: Enabled supply besides IBIAS (architecture, section 4: <= 10 uA) | <= 10 uA | 7.51 | 7.571 uA (fast) | met | bias_mirror drawn and extracted |
| area: Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) | <= 8000 um2 | - | 7246 um2 (the bounding box of bias_mirror) | met | bias_mirror drawn and extracted |
| quiescent: Quiescent supply of the floating class-AB pair, gate 1.8 V (architecture, section 4: <= 6 uA) | <= 6 uA | 5.168 | 5.172 uA (fast) | met | cm_inverter drawn and extracted |
| area: Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) | <= 600 um2 | - | 573 um2 (the bounding box of cm_inverter) | met | cm_inverter drawn and extracted |
| fold_peak: Fold current with the class-AB X sink at its peak, VIN 1.2 V above balance (R1: >= 1.4 x 35 V/us x Cc, Cc 0.9 pF) | >= 44 uA | 48.35 | 46.86 uA (slow) | met | fvf_core drawn and extracted |
| area: Core area, drawn (architecture section 5: core <= 0.02 mm2) | <= 20000 um2 | - | 2552 um2 (the bounding box of fvf_core) | met | fvf_core drawn and extracted |
| supply_current: Enabled supply current of the drawn macro alone, extracted, gate 1.8 V (specification: <= 80 uA at typical) | <= 80 uA | 67.59 (vg=1.8) | 67.59 uA (typ vg=1.8) | met | whole macro extracted |
| area: Macro area, drawn (architecture, section 0: at most 0.02 mm2) | <= 20000 um2 | - | 1.618e+04 um2 (the bounding box of pleat_drive) | met | whole macro extracted |
| park: Gate parked within 50 mV of VDD after ENB rises, 18.5 pF on GATE (architecture, section 4: <= 1 us) | <= 1 us | 0.1169 | 0.1725 us (slow_hot) | met | pd_clamp drawn and extracted |
| area: Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) | <= 200 um2 | - | 166.4 um2 (the bounding box of pd_clamp) | met | pd_clamp drawn and extracted |
| cb_park: CB parked at VDD after power-down (architecture, section 4: parks with the clamp, <= 1 us) | <= 1 us | 0.02246 | 0.03415 us (slow_hot) | met | wake_precharge drawn and extracted |
| area: Cell area, drawn, against its share of the macro's 0.02 mm2 (architecture, section 0) | <= 200 um2 | - | 69.22 um2 (the bounding box of wake_precharge) | met | wake_precharge drawn and extracted |
<!-- results:end -->

## Set-up and use

From the project's root, on a machine with the tools below and the IHP SG13G2 kit under `$PDK_ROOT`:

```
make typ      # the whole buffer at typical: the 1.2 -> 2.4 -> 1.2 V gate step, its slew and overshoot
make test     # the README's test command: xschem netlists, the drawn macro, pytest, every sign-off, the datasheet
```

`make typ` runs the bench `step` alone at typ with the level servo off
(`signoff sim signoff/pleat_drive.toml step --corner typ --at servo=0 --samples 0`): the input steps
by the nominal level shift of `netlist/pleat_drive.spice` instead of being servoed onto 1.2 and
2.4 V, so its level error is that of the nominal shift, not the step_levels row of the table below
(which the sign-off runs with the servo). It prints, on the whole
macro extracted (this commit, typ): gate levels 1.201 and 2.399 V (level_err_mv 1.184), slew
43.3 V/us rising and 73.8 V/us falling with 2 ns input edges (slew_vus 43.33), 34.8 V/us falling
with 30 ns input edges, and overshoot 15.5 mV on the rising edge.

Also: `make wake CORNER=slow TEMP=-40` (an enable edge from power-down, gate parked at VDD: the time to
settle within 20 mV, at vg = 1.2 and 2.4 V; TEMP defaults to the corner's own), `make signoff`, and
`signoff sim signoff/pleat_drive.toml BENCH --corner typ` for any one bench (`--schematic` simulates
the schematics instead of the macro's extraction). `make wake` refuses a TEMP outside -40 to 125 C
and a VDD outside 3.0 to 3.6 V. `make cell-checks` runs each leaf cell's check deck
(`bench/cells/`) at typ; `make crossings` runs them once at each crossing of the specification's ranges
(outside CI) and writes `doc/crossings.md`. `make pytest` runs the tests of the project's own scripts
(`tests/`), the measurement code `model/measure.py` among them. `make model` runs the model bench at each
corner and prints the model's agreement with the transistors (wake, slew, level shift, noise);
`make model-thd`, `make model-noise` and `make model-wake-pd` (outside CI, typ) write the model's long
records beside a few transistor spot checks: THD against amplitude and frequency, the gate noise
spectrum, and wake against the power-down time before it (`doc/model/`).
`make datasheet` writes `doc/datasheet.md` and its plots from the last runs of every sign-off
(it names any run that is missing), after running the porting section's comparison decks
(`bench/port/`, about a minute).

The drawn macro:

```
make layout       # layout/CELL.tcl in Magic -> build/layout/CELL.gds for the five cells, then
                  # layout/pleat_drive.tcl -> build/layout/pleat_drive.gds and pleat_drive.lef
make drc          # each block's DRC (the kit's deck), then LU.b and wide-line spacing (tools/core_rules.py)
make lvs          # each cell against its schematic, the macro against netlist/pleat_drive.spice
make pex          # each block's extraction; build/extracted/pleat_drive.spice is what every bench simulates
make core-drc     # the same three for the core alone: core-drc, core-lvs, core-pex
make layout-png   # doc/img/pleat_drive_layout.png
```

The macro is 285.8 x 56.6 um (16,175 um2 against 20,000 um2; `signoff run signoff/macro.toml`,
typ). bias_mirror stands at the left edge with its capacitors, cm_inverter beside the core's Y and
ZDRV ends, fvf_core with Cc at the right, and wake_precharge and pd_clamp under the core's output
devices. The VDD rail runs along the top with VIN over it; the VSS rail and the logic tracks (ENQ,
ENB, and a free track for one more logic input) run along the bottom; GATE and FB leave as
separate straps at the right edge, toward the pass device. Pins: VIN, IBIAS and EN on the left
edge, GATE and FB on the right, VDD and VSS on the rails.

![pleat_drive as drawn](doc/img/pleat_drive_layout.png)

Tools:
- ngspice 45 (with the kit's OSDI models), xschem (netlists the leaf cells), Magic (draws the cells
  and the macro, writes the LEF), GNU make, Python 3.11 with pytest, numpy, scipy, matplotlib and
  klayout;
- `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

`.ci/run` installs what it uses and runs `make test`.

## Where things live

| what | where |
|---|---|
| leaf cells (xschem schematics and symbols) | `xschem/bias_mirror`, `fvf_core`, `cm_inverter`, `wake_precharge`, `pd_clamp` (`.sch`, `.sym`); `xschem/xschemrc`. The first placement of bias_mirror, cm_inverter, wake_precharge and pd_clamp was written by throwaway scripts of the first cut (not kept) and has been edited by hand since; fvf_core.sch was rewritten by hand in this issue |
| top level (hand-written SPICE), nominal level shift | `netlist/pleat_drive.spice` |
| drawn cells and macro (Magic scripts), the drawing procedures they share, the rhigh mark, the picture | `layout/bias_mirror.tcl`, `fvf_core.tcl`, `cm_inverter.tcl`, `wake_precharge.tcl`, `pd_clamp.tcl`, `pleat_drive.tcl`; `layout/draw.tcl`; `tools/gds_marks.py`; `tools/layout_png.py`, `doc/img/pleat_drive_layout.png` |
| latch-up and wide-line spacing measure of each drawn block | `tools/core_rules.py` (tested in `tests/test_core_rules.py`) |
| benches (plain ngspice decks), load and enable fixtures, servo | `bench/*.sp`, `bench/load.spice`, `bench/servo.spice`; the core's own bench `bench/core.sp`; cell checks in `bench/cells/` |
| sign-off configuration, locked limits, open items | `signoff/pleat_drive.toml`, `signoff/pleat_drive.limits.toml`, `signoff/pending` |
| the drawn core's sign-off (drc, lvs, pex, area) | `signoff/fvf_core.toml`, `signoff/fvf_core.limits.toml` (locked) |
| the other drawn blocks' sign-offs (drc, lvs, pex, a check deck's row, area; the macro's lef and its fault) | `signoff/bias_mirror.toml`, `cm_inverter.toml`, `wake_precharge.toml`, `pd_clamp.toml`, `macro.toml`, `signoff/drawn.limits.toml` (locked); `bench/cells/run_check.py` |
| planted faults (deliberate test bugs) | `tests/faults/*.patch` |
| measurement code: ngspice raw and wrdata files, slew, settling, tau, loop margins | `model/measure.py` |
| tests of the project's own scripts | `tests/`; `tests/test_measure.py` on cases that `tests/cases/make_cases.py` writes into `tests/cases/` at each run (waveforms, not committed) and on a small RC deck it runs in ngspice |
| design review table, design failures | `doc/design_review.rst`, `doc/failures.md` |
| Python model (equations), its block runs and fits (the command bench `model`), the agreement table of `make model` | `model/pleat_model.py`, `model/fit.py`, `model/table.py` |
| the model's long records (THD, noise spectrum, wake after power-down), generated by `make model-thd`, `model-noise`, `model-wake-pd` | `model/records.py`, `model/records.toml` (its benches, outside CI and outside sign-off); `doc/model/thd.md`, `noise.md`, `wake_pd.md`, `doc/img/model_noise.png` |
| datasheet (generated by `make datasheet`), its plots, the porting section's comparison decks | `doc/datasheet.md`, `doc/img/*.png`, from `tools/datasheet.py`; `bench/port/*.sp`; the benches step, wake, pm and noise write the plots' tables (`*_wave.txt`) in their run folders |
| cell checks at the crossings (generated by `make crossings`) | `doc/crossings.md`, from `tools/crossings.py` |
| everything generated | `build/` (never committed) |
