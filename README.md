# pleat-drive

pleat-drive is a class-AB gate-drive buffer, a hard macro for a power-management chip on IHP SG13G2
(sg13_hv MOS only, one 3.0 to 3.6 V rail, -40 to 125 C). It drives the 15 pF gate of an on-chip 3.3 V
PMOS pass device between 1.2 and 2.4 V at 25 V/us or better in both directions, and wakes from
power-down in 1.5 us or less, so that the regulator it serves can be duty-cycled between load bursts.
It is the class-AB flipped voltage follower of Padilla-Cantoya et al. (the PMOS-follower form of their
Fig. 2b, folded for swing), ported from a split 2 V, 0.5 um design to one rail. Its limits are those of the pleat-drive
specification (binding rows, section 6; stretch rows, section 7); the design follows the pleat-drive
architecture, with the changes listed in the design review table (Design review, changes to the plan).

**Status: corners, mismatch and the drawn core.** Every binding row and every project row is met at
every corner with the follower core fvf_core drawn (`layout/fvf_core.tcl`, DRC and LVS clean) and its
extracted netlist in every bench; the other four cells are simulated from their schematics. The
mismatch rows hold in all 30 samples. The Python model and the datasheet are not built yet, so the
main sign-off ends SIGNOFF OPEN (see `signoff/pending`); the drawn core's own sign-off ends SIGNOFF
PASS. Only SIGNOFF PASS is signed off.

## Block diagram

```
            EN  IBIAS                                                  VDD
             |    |                                                     |
      +------v----v------+ VBN VCN VBP   +------------------------------+-----------+
      |   bias_mirror    |-------------->|            fvf_core (drawn)              |
      | IBIAS switch (R8)|-- ENB --+     | MP2 follower: gate VIN, source FB -> X   |
      | start-up (R6)    |-- ENQ --|--+  | MP2S replica -> class-AB X sink (F1)     |
      | bias present (F4)|         |  |  | X sink, X clamp; MNF fold X -> ZDRV      |
      +------------------+         |  |  | IF source -> Y; MP1 (gate Y) sources,    |
      +------------------+   Y     |  |  | MN1 (gate ZDRV) sinks; Cc from CB into X |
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
(`spec/table.md` and `spec/values.csv` under `build/signoff/`) of the CI run `make test`, that is
`signoff run signoff/fvf_core.toml` and `signoff run signoff/pleat_drive.toml`: all four corners
(typ, slow, slow_hot, fast), both gate levels where a row sets them, mismatch rows over 30 samples and
shift_error over 50 samples at typ. The last column says which netlists the row's benches simulated:
in the main configuration fvf_core is extracted from its layout and the other four cells come from
their schematics. Rerun both sign-offs and the script to refresh it.

<!-- results:begin -->
| Row | Limit | Value at typ | Worst (where) | Status |
|---|---|---|---|---|
| supply_current: Enabled supply current, whole macro with its bias reference, pass device excluded | <= 80 uA | 59.85 (vg=1.2), 62.37 (vg=2.4) | 62.37 uA (typ vg=2.4) | met on the schematic |
| slew: Slew 20 to 80 %, slower edge of the 1.2 to 2.4 V gate step | >= 25 V/us | 67.36 | 41.51 V/us (slow_hot) | met on the schematic |
| wake: Enable from power-down to within 20 mV of final, gate parked at the supply | <= 1.5 us | 0.1773 (vg=1.2), 0.1774 (vg=2.4) | 0.1929 us (fast vg=1.2) | met on the schematic |
| pd_current: Power-down current, bench bias current off, pass device excluded | <= 200 nA | - | 4.48 nA (fast) | met on the schematic |
| phase_margin: Phase margin of the follower loop, gate at 1.2 V and at 2.4 V | >= 45 deg | 76.97 (vg=1.2), 82.03 (vg=2.4) | 72.05 deg (fast vg=1.2) | met on the schematic |
| rout: DC output resistance, larger of sourcing and sinking 200 uA | <= 100 Ohm | 2.983 (vg=1.2), 2.929 (vg=2.4) | 12.84 Ohm (fast vg=1.2) | met on the schematic |
| model_wake: Python model against the transistors: wake-up time error | <= 15 % | - | not measured | not measured |
| noise: Gate noise 10 kHz to 10 MHz, .noise estimate | <= 300 uVrms (stretch) | 264 | 264 uVrms (typ) | met on the schematic (stretch) |
| thd: THD of a 1 Vpp, 10 kHz gate swing | <= -40 dB (stretch) | -52 | -52 dB (typ) | met on the schematic (stretch) |
| shift_error: Follower level-shift error under mismatch, untrimmed (mean +- 3 sigma) | none (report) (stretch) | -30.11 (3sigma of 50 samples), 31.9 (3sigma of 50 samples) | 31.9 mV (typ, 3sigma of 50 samples) | measured on the schematic (stretch) |
| live: Start-up from the dead bias state: GATE within 20 mV of vg (R6) | >= 1 | 1 (vg=1.2), 1 (vg=2.4) | 1 (typ vg=1.2) | met on the schematic |
| headroom: Worst VDS - VDSsat of the key devices (R4) | >= 50 mV | 122.3 (vg=1.2), 122 (vg=2.4) | 88.41 mV (fast vg=2.4) | met on the schematic |
| gate_load: Largest gate capacitance of the load fixture at 1.2, 1.8, 2.4 V (R5); the design budgets 16.5 pF | <= 16.5 pF | 15.26 | 16.41 pF (slow) | met |
| pd_ibias: Power-down current with the chip's bias current still on (R8) | <= 200 nA | 0.01187 | 4.646 nA (fast) | met on the schematic |
| park: Power-down entry: GATE within 50 mV of VDD after EN falls (R9; the clamp's budget) | <= 1 us | 0.1032 (vg=1.2), 0.08311 (vg=2.4) | 0.1646 us (slow_hot vg=1.2) | met on the schematic |
| entry_kick: Power-down entry: Y above VDD (R9: Cc must not kick Y beyond the rail) | <= 100 mV | 0.7754 (vg=1.2), 0.4075 (vg=2.4) | 0.8583 mV (fast vg=1.2) | met on the schematic |
| wake_duty: Wake after a 5 us power-down that follows operation at the other gate level (issue case 2) | <= 1.5 us | 0.1773 (vg=1.2), 0.1774 (vg=2.4) | 0.1929 us (fast vg=1.2) | met on the schematic |
<!-- results:end -->

## Set-up and use

From the project's root, on a machine with the tools below and the IHP SG13G2 kit under `$PDK_ROOT`:

```
make typ      # the whole buffer at typical: the 1.2 -> 2.4 -> 1.2 V gate step, its slew and overshoot
make test     # the README's test command: xschem netlists, the drawn core, pytest, then both sign-offs
```

Also: `make wake CORNER=slow TEMP=-40` (an enable edge from power-down, gate parked at VDD: the time to
settle within 20 mV, at vg = 1.2 and 2.4 V; TEMP defaults to the corner's own), `make signoff`, and
`signoff sim signoff/pleat_drive.toml BENCH --corner typ` for any one bench (`--schematic` simulates
fvf_core's schematic instead of its extraction). `make cell-checks` runs each leaf cell's check deck
(`bench/cells/`) at typ; `make crossings` runs them once at each crossing of the specification's ranges
(outside CI) and writes `doc/crossings.md`. `make model` and `make datasheet` are not built yet and say so.

The drawn core:

```
make layout       # layout/fvf_core.tcl in Magic -> build/layout/fvf_core.gds
make core-drc     # the kit's DRC deck, then LU.b and wide-line spacing (tools/core_rules.py)
make core-lvs     # the drawn core against xschem/fvf_core.sch
make core-pex     # extraction: build/extracted/fvf_core.spice, which every bench simulates
make layout-png   # doc/img/fvf_core_layout.png
```

![fvf_core as drawn](doc/img/fvf_core_layout.png)

Tools:
- ngspice 45 (with the kit's OSDI models), xschem (netlists the leaf cells), Magic (draws and extracts
  the core), GNU make, Python 3.11 with pytest and klayout;
- `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

`.ci/run` installs what it uses and runs `make test`.

## Where things live

| what | where |
|---|---|
| leaf cells (xschem schematics and symbols) | `xschem/bias_mirror`, `fvf_core`, `cm_inverter`, `wake_precharge`, `pd_clamp` (`.sch`, `.sym`); `xschem/xschemrc`. The first placement of bias_mirror, cm_inverter, wake_precharge and pd_clamp was written by throwaway scripts of the first cut (not kept) and has been edited by hand since; fvf_core.sch was rewritten by hand in this issue |
| top level (hand-written SPICE), nominal level shift | `netlist/pleat_drive.spice` |
| drawn core (Magic script), its picture | `layout/fvf_core.tcl`; `tools/layout_png.py`, `doc/img/fvf_core_layout.png` |
| latch-up and wide-line spacing measure of the drawn core | `tools/core_rules.py` (tested in `tests/test_core_rules.py`) |
| benches (plain ngspice decks), load and enable fixtures, servo | `bench/*.sp`, `bench/load.spice`, `bench/servo.spice`; the core's own bench `bench/core.sp`; cell checks in `bench/cells/` |
| sign-off configuration, locked limits, open items | `signoff/pleat_drive.toml`, `signoff/pleat_drive.limits.toml`, `signoff/pending` |
| the drawn core's sign-off (drc, lvs, pex, area) | `signoff/fvf_core.toml`, `signoff/fvf_core.limits.toml` (locked) |
| planted faults (deliberate test bugs) | `tests/faults/*.patch` |
| tests of the project's own scripts | `tests/` (cases in `tests/cases/`) |
| design review table, design failures | `doc/design_review.rst`, `doc/failures.md` |
| cell checks at the crossings (generated by `make crossings`) | `doc/crossings.md`, from `tools/crossings.py` |
| everything generated | `build/` (never committed) |
