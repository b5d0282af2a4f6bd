#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py   doc/datasheet.md and its plots from the runs
# ------------------------------------------------------------------------------
import csv
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, read_wrdata

DOC = ROOT / "doc" / "datasheet.md"
IMG = ROOT / "doc" / "img"
PORT = ROOT / "build" / "port"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# configuration, its run's spec folder, the netlists its benches simulate
MAIN = ("signoff/pleat_drive.toml", "build/signoff/pleat_drive",
        "the whole macro extracted from its layout, the straps between its five cells included")
CORE = ("signoff/fvf_core.toml", "build/signoff/fvf_core",
        "fvf_core drawn and extracted, alone")
BLOCKS = [(f"signoff/{cell}.toml", f"build/signoff/{cell}", f"{cell} drawn and extracted, alone")
          for cell in ("bias_mirror", "cm_inverter", "wake_precharge", "pd_clamp")]
BLOCKS.append(("signoff/macro.toml", "build/signoff/macro",
               "the macro drawn and extracted, alone"))

# the sign-off corners (specification, section 11)
CORNERS = {
    "typ":      ("tt", "typ", "typ", 27,  3.3),
    "slow":     ("ss", "wcs", "wcs", -40, 3.0),
    "slow_hot": ("ss", "wcs", "wcs", 125, 3.0),
    "fast":     ("ff", "bcs", "bcs", 125, 3.6),
}
COLOURS = {"typ": "black", "slow": "tab:blue", "slow_hot": "tab:red", "fast": "tab:green"}

# the netlists, and their sources, that a run must be newer than
SOURCES = ["netlist/pleat_drive.spice", "build/netlist/*.spice", "xschem/*.sch",
           "layout/*.tcl"]

# what the comparison runs log when they are void
BAD = ("Transient op started", "timestep too small", "simulation(s) aborted")


def fail(message):
    print(f"datasheet: {message}", file=sys.stderr)
    sys.exit(1)


# ---- sign-off runs -----------------------------------------------------------

class Run:
    def __init__(self, config, folder, basis):
        self.config, self.folder, self.basis = config, ROOT / folder, basis
        self.spec = self.waves = self.folder / "spec"
        self.waves_cmd = f"`signoff run {config}`"
        values_csv, report = self.spec / "values.csv", self.folder / "report.json"
        newest = max((p for pattern in SOURCES for p in ROOT.glob(pattern)),
                     key=lambda p: p.stat().st_mtime)
        self.when = values_csv.stat().st_mtime
        if self.when < newest.stat().st_mtime:
            fail(f"the run of {config} ({values_csv.relative_to(ROOT)}) is older than "
                 f"{newest.relative_to(ROOT)}: rerun `signoff run {config}`")
        with open(values_csv, newline="") as handle:
            self.values = list(csv.DictReader(handle))
        if not self.values or not {"row", "where", "value", "unit"} <= set(self.values[0]):
            fail(f"{values_csv.relative_to(ROOT)} has no rows or lacks row, where, value, unit")
        self.report = json.loads(report.read_text())
        top_netlist = "netlist/pleat_drive.spice"
        recorded = self.report.get("inputs", {}).get(top_netlist)
        digest = hashlib.sha256((ROOT / top_netlist).read_bytes()).hexdigest()
        if recorded and recorded != digest:
            fail(f"the run of {config} simulated another {top_netlist}: rerun `signoff run {config}`")
        top = tomllib.loads((ROOT / config).read_text())
        locked = tomllib.loads((ROOT / top["include"]).read_text())
        self.locked = [dict(row, locked=True) for row in locked.get("spec", [])]
        self.own = [dict(row, locked=False) for row in top.get("spec", [])]

    def rows(self):
        return self.locked + self.own

    def got(self, name):
        out = []
        for value in self.values:
            if value["row"] == name:
                try:
                    out.append((float(value["value"]), value["where"]))
                except ValueError:
                    fail(f"{self.config}: row {name} at {value['where']} has no number")
        return out

    def wave(self, bench, folder, file, names):
        path = self.waves / bench / folder / file
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing: the run predates the bench's wrdata "
                 f"table; rerun `signoff run {self.config}`")
        try:
            return read_wrdata(path, names)
        except MeasureError as error:
            fail(str(error))


def missing_runs(runs):
    """Each sign-off run whose spec table or report is not there, as its command."""
    missing = []
    for config, folder, _ in runs:
        files = [ROOT / folder / "spec" / "values.csv", ROOT / folder / "spec" / "table.md",
                 ROOT / folder / "report.json"]
        if not all(path.is_file() for path in files):
            missing.append(f"`signoff run {config}`")
    return missing


def worse(row, a, b):
    if "max" in row:
        return a if a[0] >= b[0] else b
    if "min" in row:
        return a if a[0] <= b[0] else b
    return a if abs(a[0]) >= abs(b[0]) else b


def worst(row, got):
    if not got:
        return None
    best = got[0]
    for other in got[1:]:
        best = worse(row, best, other)
    return best


def corner_of(where):
    return where.split(" ")[0].rstrip(",")


def number(value):
    return f"{value:.4g}"


# ---- comparison runs (bench/port) --------------------------------------------

def corner_text(corner, vg):
    mos, res, cap, temp, vdd = CORNERS[corner]
    models = KIT / "models"
    return (f"* corner {corner}, gate {vg} V: written by tools/datasheet.py\n"
            f".lib {models}/cornerMOShv.lib mos_{mos}\n"
            f".lib {models}/cornerRES.lib res_{res}\n"
            f".lib {models}/cornerCAP.lib cap_{cap}\n"
            f".temp {temp}\n"
            f".param vdd={vdd} vg={vg}\n")


def port_run(deck, corner, vg):
    folder = PORT / f"{deck}_{corner}_vg{vg}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_text(corner, vg))
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    for link in ("build", "bench", "netlist"):
        (folder / link).symlink_to(ROOT / link)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"bench/port/{deck}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (folder / "run.log").read_text(errors="replace")
    where = f"bench/port/{deck}.sp at {corner}, vg {vg} V ({folder.relative_to(ROOT)}/run.log)"
    if done.returncode != 0:
        fail(f"{where}: ngspice exited with {done.returncode}")
    for line in text.splitlines():
        if line.startswith("Error"):
            fail(f"{where}: {line.strip()}")
    for key in BAD:
        if key in text:
            fail(f"{where}: {key!r}: the run is void")
    figures = {}
    for match in re.finditer(r"^([a-z_0-9]+) = (\S+)\s*$", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            fail(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}")
    figures["folder"] = folder
    return figures


def port_runs():
    jobs = [("follower_op", corner, vg) for corner in CORNERS for vg in (1.2, 2.4)]
    jobs += [("sink_driver", "typ", 1.8)]
    jobs += [("precharge", "typ", vg) for vg in (1.2, 2.4)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: port_run(*job), jobs))
    return {job: result for job, result in zip(jobs, results)}


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"bench/port/{deck}.sp printed no {', '.join(missing)} "
             f"({figures['folder'].relative_to(ROOT)}/run.log)")
    return figures


# ---- plots -------------------------------------------------------------------

def save(fig, name):
    IMG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=100)
    plt.close(fig)


def plot_step(run):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for corner in CORNERS:
        wave = run.wave("step", corner, "step_wave.txt", ["gate_rise", "gate_fall"])
        t = 1e9 * wave["scale"]
        axes[0].plot(t, wave["gate_rise"], color=COLOURS[corner], lw=1, label=corner)
        axes[1].plot(t, wave["gate_fall"], color=COLOURS[corner], lw=1, label=corner)
    axes[0].set_title("rising edge", fontsize=10)
    axes[1].set_title("falling edge", fontsize=10)
    axes[0].set_ylabel("V(GATE) (V)")
    for axis in axes:
        axis.set_xlabel("time from the input edge (ns)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    save(fig, "step.png")


def plot_wake(run):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for axis, vg in zip(axes, ("1.2", "2.4")):
        for corner in CORNERS:
            wave = run.wave("wake", f"{corner}_vg_{vg}", "wake_wave.txt",
                            ["gate_wake", "en_wake"])
            axis.plot(1e6 * wave["scale"], wave["gate_wake"], color=COLOURS[corner], lw=1,
                      label=corner)
            if corner == "typ":
                axis.plot(1e6 * wave["scale"], wave["en_wake"], ":", color="grey", lw=1,
                          label="EN pin, typ")
        axis.set_title(f"gate level {vg} V", fontsize=10)
        axis.set_xlabel("time from the EN driver's input edge (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V(GATE), V(EN) (V)")
    axes[1].legend(fontsize=8)
    save(fig, "wake.png")


def plot_loop(run, worst_corner):
    fig, axes = plt.subplots(2, 1, figsize=(8, 5.2), dpi=100, sharex=True)
    styles = {"1.2": "-", "2.4": "--"}
    for corner in dict.fromkeys(["typ", worst_corner]):
        for vg in ("1.2", "2.4"):
            wave = run.wave("pm", f"{corner}_vg_{vg}", "pm_wave.txt", ["gain_db", "phase_deg"])
            keep = wave["scale"] >= 1e3
            f = wave["scale"][keep]
            label = f"{corner}, gate {vg} V"
            axes[0].semilogx(f, wave["gain_db"][keep], styles[vg], color=COLOURS[corner],
                             lw=1, label=label)
            axes[1].semilogx(f, wave["phase_deg"][keep], styles[vg], color=COLOURS[corner],
                             lw=1, label=label)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].axhline(0, color="grey", lw=0.6)
    axes[1].axhline(-180, color="grey", lw=0.6)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=8)
    save(fig, "loop.png")


def plot_noise(run):
    wave = run.wave("noise", "typ", "noise_wave.txt", ["density_v_rthz"])
    fig, axes = plt.subplots(1, 1, figsize=(8, 3.4), dpi=100)
    axes.loglog(wave["scale"], 1e9 * wave["density_v_rthz"], color="black", lw=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gate noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    save(fig, "noise.png")


def plot_precharge(port):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    for axis, vg in zip(axes, (1.2, 2.4)):
        path = port[("precharge", "typ", vg)]["folder"] / "precharge_wave.txt"
        try:
            wave = read_wrdata(path, ["gate_parked", "gate_held"])
        except MeasureError as error:
            fail(str(error))
        t = 1e6 * wave["scale"]
        axis.plot(t, wave["gate_parked"], color="black", lw=1, label="Cc parked with the gate")
        axis.plot(t, wave["gate_held"], "--", color="tab:red", lw=1, label="Cc held (fixture)")
        axis.set_title(f"typ, gate level {vg} V", fontsize=10)
        axis.set_xlabel("time from the EN driver's input edge (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V(GATE) (V)")
    axes[1].legend(fontsize=8)
    save(fig, "precharge.png")


# ---- text pieces -------------------------------------------------------------

def table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"<= {row['max']:g} {unit}".strip())
    return " and ".join(parts) if parts else "none"


def margin_text(row, value):
    if "min" in row:
        margin, limit = value - row["min"], row["min"]
    elif "max" in row:
        margin, limit = row["max"] - value, row["max"]
    else:
        return "-"
    share = f" ({100 * margin / abs(limit):.0f} %)" if limit else ""
    return f"{number(margin)} {row.get('unit', '')}{share}".replace("  ", " ")


def kind_text(row):
    if row["locked"]:
        if "min" not in row and "max" not in row:
            return "specification, report"
        return "specification, stretch" if row.get("stretch") else "specification"
    return "project, stretch" if row.get("stretch") else "project"


def typical_text(got):
    typ = [value for value, where in got if corner_of(where) == "typ"]
    if not typ:
        return "-"
    low, high = min(typ), max(typ)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def characteristic_lines(run):
    lines = []
    for row in run.rows():
        got = run.got(row["name"])
        found = worst(row, got)
        if found is None:
            worst_text, margin = "not measured", "-"
        else:
            worst_text = f"{number(found[0])} ({found[1]})"
            margin = margin_text(row, found[0])
        lines.append([f"{row.get('about', row['name'])} (`{row['name']}`)", limit_text(row),
                      typical_text(got), worst_text, margin, row.get("unit", ""),
                      kind_text(row)])
    return lines


def block_diagram():
    text = (ROOT / "README.md").read_text()
    match = re.search(r"## Block diagram\s+```\n(.*?)```", text, re.S)
    if not match:
        fail("README.md has no block diagram under '## Block diagram'")
    return match.group(1).rstrip()


def cell_devices(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing: make netlist")
    devices = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^X(M\w+)\s+.*\s(sg13_hv_[np]mos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", line)
        if match:
            devices[match.group(1)] = (match.group(2), match.group(3), match.group(4),
                                       int(match.group(5)))
    if not devices:
        fail(f"{path.relative_to(ROOT)} lists no devices")
    return devices


def shift():
    text = (ROOT / "netlist" / "pleat_drive.spice").read_text()
    match = re.search(r"\.param pleat_vshift\s*=\s*(\S+)", text)
    if not match:
        fail("netlist/pleat_drive.spice has no .param pleat_vshift")
    return float(match.group(1))


def row_worst(run, name):
    row = next((row for row in run.rows() if row["name"] == name), None)
    if row is None:
        fail(f"{run.config} has no row {name}")
    found = worst(row, run.got(name))
    if found is None:
        fail(f"the run of {run.config} has no figures for row {name}")
    return found, row



# ---- the datasheet -----------------------------------------------------------

def write(main, core, blocks, port):
    vshift = shift()
    pm_found, _ = row_worst(main, "phase_margin")
    worst_corner = corner_of(pm_found[1])
    main_cmd = f"`signoff run {main.config}`"
    core_cmd = f"`signoff run {core.config}`"
    runs = f"{main.folder.relative_to(ROOT)}/spec"
    waves = main.waves.relative_to(ROOT)
    out = []
    add = out.append

    add("# pleat-drive datasheet\n")
    add(f"Written by `tools/datasheet.py` (`make datasheet`); edit the generator, not this file. "
        f"Its figures come from the last sign-off runs {main_cmd} (verdict "
        f"{main.report.get('verdict', '?')}) and {core_cmd} (verdict "
        f"{core.report.get('verdict', '?')}), the runs of the other drawn blocks ("
        + ", ".join(f"`signoff run {b.config}`, verdict {b.report.get('verdict', '?')}"
                    for b in blocks)
        + "), and from the comparison decks in `bench/port/`, "
        f"which the generator runs itself (folders under `build/port/`).\n")
    if main.waves != main.spec:
        add(f"The curves of section 5 come from a separate run of the same netlists, "
            f"{main.waves_cmd}.\n")

    # 1
    add("## 1 The design\n")
    add("pleat-drive is a class-AB gate-drive buffer, a hard macro on IHP SG13G2 (sg13_hv MOS "
        "only). It drives the 15 pF gate of an on-chip 3.3 V PMOS pass device between 1.2 and "
        "2.4 V at 25 V/us or better in both directions, from one 3.0 to 3.6 V rail and from -40 "
        "to 125 C, and wakes from power-down in 1.5 us or less. It is the class-AB flipped voltage "
        "follower of Padilla-Cantoya et al. in its folded extended-swing form, ported from a "
        "split 2 V, 0.5 um design (section 6). The follower MP2 (a PMOS, its well on FB) senses "
        "the gate through the Kelvin pin FB; its drain current is folded at X into ZDRV by MNF; "
        "MP1 sources into the gate from Y and MN1 sinks from ZDRV; the floating class-AB pair of "
        "cm_inverter ties Y to ZDRV. Cc (0.9 pF) runs from the gate side CB into the fold node X.\n")
    add("The block diagram below shows the five leaf cells and their links.\n")
    add("```\n" + block_diagram() + "\n```\n")
    add("The specification has no logic: EN and IBIAS come from the chip, so there is no logic "
        "bench, no reset test and no OpenROAD flow.\n")

    # 2
    wake_cap, _ = row_worst(main, "wake_ibias_cap")
    dip_cap, _ = row_worst(main, "wake_ibias_cap_undershoot")
    add("## 2 Pins\n")
    add("The macro's ports are those of the top netlist `netlist/pleat_drive.spice` "
        "(`.subckt pleat_drive VDD VSS EN IBIAS VIN GATE FB`).\n")
    add(table(["pin", "kind", "range", "function"], [
        ["VDD, VSS", "supply", "3.0 to 3.6 V", "one rail; sg13_hv devices only"],
        ["EN", "digital input", "0 or VDD", "high: enabled; low: power-down, GATE parked at VDD. "
         "A Schmitt input with a one-sided glitch filter"],
        ["IBIAS", "bias input", "5 uA; at most 1 pF on the pin",
         "the chip's reference current, drawn out of the pin by an NMOS mirror output; the pin "
         "path opens in power-down. Capacitance on the pin lengthens the wake (section 3) and "
         "makes the gate undershoot its level on waking: with 1 pF, by "
         f"{number(dip_cap[0])} mV at worst ({dip_cap[1]}, row wake_ibias_cap_undershoot)"],
        ["VIN", "analog input", f"{1.2 - vshift:.2f} to {2.4 - vshift:.2f} V",
         f"follower input: V(GATE) = V(VIN) + {vshift:.3f} V (nominal level shift, typ, "
         "gate 1.8 V)"],
        ["GATE", "analog output", "1.2 to 2.4 V", "drains of MP1 and MN1, to the pass gate"],
        ["FB", "analog input", "= GATE", "MP2's source and well: tie it to GATE at the pass gate "
         "(Kelvin)"],
    ]) + "\n")

    # 3
    add("## 3 Operating conditions\n")
    add("The macro is specified over the conditions below; the gate load is the pass device of "
        "the benches' fixture (`bench/load.spice`), padded with cap_cmim to 15 pF at 1.8 V.\n")
    cgate, _ = row_worst(main, "gate_load")
    add(table(["parameter", "min", "typ", "max", "unit"], [
        ["supply VDD", "3.0", "3.3", "3.6", "V"],
        ["junction temperature", "-40", "27", "125", "C"],
        ["bias current drawn at IBIAS", "", "5", "", "uA"],
        ["capacitance on IBIAS (the reference's line)", "", "0",
         f"1 (wake {number(wake_cap[0])} us at worst, {wake_cap[1]}, row wake_ibias_cap)", "pF"],
        ["gate level", "1.2", "", "2.4", "V"],
        ["gate capacitance (pass device and pad)", "", "15.0",
         f"16.5 (largest measured {number(cgate[0])}, {cgate[1]})", "pF"],
    ]) + "\n")
    add("The wake row holds with 1 pF on the IBIAS pin: row wake_ibias_cap runs the wake bench "
        f"with 1 pF on the pin at the four corners and both gate levels ({main_cmd}), at most "
        f"{number(wake_cap[0])} us ({wake_cap[1]}) against 1.5 us. A larger capacitance is not "
        "characterised.\n")
    add("Every characteristic is checked at the four corners below (specification, section 11).\n")
    add(table(["corner", "MOS", "passives", "VDD (V)", "temperature (C)"],
              [[name, mos, res, vdd, temp] for name, (mos, res, _, temp, vdd) in CORNERS.items()])
        + "\n")

    # 4
    add("## 4 Electrical characteristics\n")
    add(f"The table below lists every row of the specification, then the project's own rows, "
        f"from the run {main_cmd}: all four corners, both gate levels where a row sets them, "
        f"mismatch rows over 30 samples and the level-shift error over 50 samples at typ. Its "
        f"benches simulate {main.basis}. The column 'kind' marks the specification's binding "
        f"rows, its stretch and report rows, and the project's rows; the margin is the distance "
        f"of the worst value from the limit. Every figure is taken with no capacitance on the "
        f"IBIAS pin unless its row names one. Per-corner and per-sample values are in "
        f"`{runs}/values.csv`.\n")
    head = ["parameter (row)", "limit", "typ", "worst (where)", "margin", "unit", "kind"]
    add(table(head, characteristic_lines(main)) + "\n")
    add(f"The drawn core has rows of its own, from {core_cmd} ({core.basis}); its DRC is "
        f"{core.report['checks']['drc']['status']}ed and its LVS "
        f"{core.report['checks']['lvs']['status']}ed.\n")
    add(table(head, characteristic_lines(core)) + "\n")
    add("Each other drawn block has rows of its own, from its own run on its extraction alone: "
        "a leaf cell's figure comes from its check deck (`bench/cells/CELL_check.sp`, run by "
        "`bench/cells/run_check.py`), the macro's from the specification's supply bench.\n")
    block_lines = []
    for block in blocks:
        for line in characteristic_lines(block):
            block_lines.append([f"`{block.config}`"] + line)
    add(table(["run"] + head, block_lines) + "\n")

    # 5
    add("## 5 Typical curves\n")
    add(f"Each curve below is a small wrdata table that a bench wrote in its run folder during "
        f"{main.waves_cmd}, read with `model/measure.py`; the benches simulate {main.basis}. "
        f"The figures quoted with them come from {main_cmd}.\n")
    slew_found, _ = row_worst(main, "slew")
    add(f"Figure 5.1 shows the gate step 1.2 -> 2.4 -> 1.2 V through 1 kOhm with 2 ns input "
        f"edges at every corner (bench `step`, `{waves}/step/CORNER/step_wave.txt`). The slower "
        f"edge's slew is {number(slew_found[0])} V/us at worst ({slew_found[1]}).\n")
    add("![Figure 5.1: gate step, both edges, every corner](img/step.png)\n")
    wake_found, _ = row_worst(main, "wake")
    add(f"Figure 5.2 shows the wake from power-down with the gate parked at VDD, at gate levels "
        f"1.2 and 2.4 V and every corner, with no capacitance on IBIAS (bench `wake`, macro A, "
        f"`{waves}/wake/CORNER_vg_VG/wake_wave.txt`). The wake to within 20 mV takes "
        f"{number(wake_found[0])} us at worst ({wake_found[1]}).\n")
    add("![Figure 5.2: wake from power-down](img/wake.png)\n")
    add(f"Figure 5.3 shows the loop gain T of the follower loop, broken at FB by a Tian probe, at "
        f"gate 1.2 and 2.4 V, at typ and at {worst_corner}, the corner of the smallest phase "
        f"margin ({number(pm_found[0])} deg, {pm_found[1]}); bench `pm`, coarse sweep, "
        f"`{waves}/pm/CORNER_vg_VG/pm_wave.txt`.\n")
    add("![Figure 5.3: loop gain and phase](img/loop.png)\n")
    noise_found, _ = row_worst(main, "noise")
    add(f"Figure 5.4 shows the gate noise density at typ, gate 1.8 V, input through 1 kOhm "
        f"(bench `noise`, `{waves}/noise/typ/noise_wave.txt`); 10 kHz to 10 MHz it integrates "
        f"to {number(noise_found[0])} uVrms. The specification asks for this estimate on the "
        f"schematic; the run simulates {main.basis}.\n")
    add("![Figure 5.4: gate noise density, typ](img/noise.png)\n")

    # 6
    out.extend(porting(main, core, port))

    # 7
    add("## 7 Layout\n")
    macro = blocks[-1]
    macro_area, _ = row_worst(macro, "area")
    add(f"Every cell is drawn by its own Magic script in `layout/` (kit device generators, "
        f"straight wires by coordinates, the procedures in `layout/draw.tcl`), and "
        f"`layout/pleat_drive.tcl` places the five cells and joins them with straps: Metal4 "
        f"rails and verticals, Metal5 tracks, Metal3 inside the cells. The macro's bounding box "
        f"is {macro_area[0]:,.0f} um2 against 20,000 um2, and Magic writes its LEF "
        f"(`build/layout/pleat_drive.lef`). The table below gives each block's area and checks "
        f"from its run.\n")
    lines = []
    for run in [core] + blocks:
        checks = run.report["checks"]
        area_row = next(row for row in run.rows() if row["name"] == "area")
        found, _ = row_worst(run, "area")
        lines.append([f"`{run.config}`", f"{found[0]:,.0f}", f"{area_row['max']:,.0f}",
                      checks["drc"]["status"], checks["lvs"]["status"], checks["pex"]["status"],
                      checks.get("lef", {}).get("status", "-")])
    add(table(["run", "area (um2)", "budget (um2)", "DRC", "LVS", "extraction", "LEF"], lines)
        + "\n")
    add("Every bench of section 4 simulates the macro's flat extraction, in which each "
        "strap between the cells carries its own capacitance; no estimated wire load remains. "
        "`make layout-png` draws Figure 7.1 from the macro's GDS: bias_mirror at the left edge "
        "with its capacitors, cm_inverter beside the core's Y and ZDRV ends, fvf_core with Cc "
        "at the right, wake_precharge and pd_clamp under the core's output devices, the VDD "
        "rail along the top with VIN over it, the VSS rail and the logic tracks along the "
        "bottom, GATE and FB to the right edge.\n")
    add("![Figure 7.1: pleat_drive as drawn](img/pleat_drive_layout.png)\n")

    # 8
    add("## 8 The model\n")
    model = [value for value in main.values if value["row"].startswith("model")]
    numbers = [v for v in model if re.match(r"^-?[0-9.]+(e-?[0-9]+)?$", v["value"] or "")]
    if numbers:
        add(f"The Python model in `model/` (`make model`) is fitted at each corner from block "
            f"runs and set against the transistors; the table below gives its rows from "
            f"{main_cmd}.\n")
        add(table(["row", "where", "value", "unit"],
                  [[v["row"], v["where"], number(float(v["value"])), v["unit"]] for v in numbers])
            + "\n")
        add("The model's other figures beside the transistors' at each corner come from the same "
            "run (the `model` bench's log at each corner, tabulated by `model/table.py`); the "
            "transistors' figures are simulated on the whole macro's extraction, and its block runs "
            "on the leaves' own extractions.\n")
        add(model_table(main.folder) + "\n")
        add("The model's wake-up time is the only figure that a row judges. Its slew reads high: "
            "on the rising edge it leaves out node X's own capacitance and MP1's limit, and on the "
            "falling edge it takes MN1's current with Y parked at VDD, an upper bound. Its noise "
            "reads high because it sums the noise of the two bias lines as uncorrelated. The "
            "model's long records, THD against amplitude and frequency, the noise spectrum and the "
            "wake against the power-down time before it, each beside a few transistor runs, are "
            "in `doc/model/` (`make model-thd`, `make model-noise`, `make model-wake-pd`, typ).\n")
    else:
        add(f"The model is pending: the row `model_wake` (figure `model.wake_err_pct`, at most "
            f"15 % at every corner) has no value in the run {main_cmd}; it stands in "
            f"`signoff/pending` until the `model` bench is built.\n")

    DOC.write_text("\n".join(out).rstrip() + "\n")


def model_table(folder):
    """the agreement table of model/table.py for one sign-off run"""
    import contextlib
    import io
    import table as model_agreement
    text = io.StringIO()
    try:
        with contextlib.redirect_stdout(text):
            model_agreement.main(folder)
    except SystemExit as stop:
        fail(f"the model's agreement table: {stop}")
    lines = text.getvalue().splitlines()
    return "\n".join(line for line in lines if line.startswith("|"))


# ---- 6 porting ---------------------------------------------------------------

REFERENCE = ("\"Comparison of conventional and new class AB modifications of the Flipped Voltage "
             "Follower and their implementation in high performance amplifiers\" "
             "(Padilla-Cantoya et al.)")

# device, role, reason for its length (the cells' own notes)
LENGTHS = [
    ("fvf_core", "MP2", "follower", "L = 1 um: gm2 ro2 and the level shift's match; gm2/Cc sets "
     "the crossover"),
    ("fvf_core", "MNX", "X sink, I2 + IF", "L = 2 um for ro: X is the loop's gain node"),
    ("fvf_core", "MPF", "IF source into Y", "L = 2 um for ro, uncascoded for headroom at fast (R4)"),
    ("fvf_core", "MNF", "fold, X to ZDRV", "L = 0.5 um, wide: its pole gm_F/(Cc + C_X) stays ~4 x "
     "above the crossover"),
    ("fvf_core", "MP1", "sourcing device", "L = 0.5 um: 0.6 mA at 0.6 V source-drain (R10)"),
    ("fvf_core", "MN1", "sinking device", "L = 0.5 um: small gate on ZDRV"),
    ("bias_mirror", "MN0", "VBN diode", "L = 2 um: the X sink's mirror matches over corners"),
    ("bias_mirror", "MP0", "IBIAS diode", "L = 2 um: VBP's unit for MPF and the X-sink threshold"),
]


def porting(main, core, port):
    out = []
    add = out.append
    runs = f"{main.folder.relative_to(ROOT)}/spec"
    ops = {(corner, vg): need(port[("follower_op", corner, vg)],
                              ["gm2_us", "ro2_kohm", "gain2", "cc_min_pf", "vin_v", "x_v", "y_v",
                               "zdrv_v", "vcn_v", "vsd1_v", "vsg1_v", "vsg2_v", "level_err_mv"],
                              "follower_op")
           for corner in CORNERS for vg in (1.2, 2.4)}
    for (corner, vg), figures in ops.items():
        if abs(figures["level_err_mv"]) > 5:
            fail(f"bench/port/follower_op.sp at {corner}, vg {vg} V: operating point "
                 f"{figures['level_err_mv']:.3g} mV off the gate level")
    sink = need(port[("sink_driver", "typ", 1.8)],
                ["y_rest_v", "rest_pair_ua", "rest_mirror_ua", "iref_mirror_ua", "peak_pair_ua",
                 "peak_mirror_ua", "zdrv_peak_pair_v", "zdrv_peak_mirror_v"], "sink_driver")
    pre = {vg: need(port[("precharge", "typ", vg)],
                    ["cc_enabled_v", "cc_pd_parked_v", "cc_pd_held_v", "gate_pd_parked_v",
                     "gate_pd_held_v", "wake_parked_us", "wake_held_us"], "precharge")
           for vg in (1.2, 2.4)}
    port_note = ("`tools/datasheet.py` runs `ngspice -b bench/port/{deck}.sp` in "
                 "`build/port/{deck}_CORNER_vgVG/`, on the schematics of all five cells "
                 "(`build/netlist/`), the top netlist and the load fixture")

    add("## 6 Port of the published design\n")
    add(f"pleat-drive ports the class-AB flipped voltage follower of {REFERENCE}, the variant "
        f"whose sourcing device is a PMOS (its Fig. 2a, section II.B), in the folded "
        f"extended-swing form of its Fig. 2b. The published circuit ran on a 0.5 um process from "
        f"a split 2 V supply (section III: VTHN 0.7 V, VTHP -0.9 V, VDSsat about 0.2 V, IB 30 uA) "
        f"and slewed 15 pF at 10.3 and 10 V/us (Table II). This section states what changed and "
        f"why; the figures come from the sign-off runs of section 4 and from the comparison "
        f"decks in `bench/port/`, each run as follows: {port_note.format(deck='DECK')}.\n")

    # 6.1
    head_found, _ = row_worst(main, "headroom")
    slow = ops[("slow", 2.4)]
    add("### 6.1 One rail\n")
    add("The published design had 4 V across it (VDD = -VSS = 2 V); pleat-drive has one rail of "
        "3.0 to 3.6 V with VSS at 0 V, and must keep the gate between 1.2 and 2.4 V. Three things "
        "moved. The follower is a PMOS (MP2, well on its source), so that its input sits one VSG "
        "below the gate, inside the rail, where an NMOS follower would need VIN = 2.4 V + VGS. "
        "The fold node X sits one VDSsat above VSS and the fold (MNF) carries the follower's "
        "current up into ZDRV, so the output devices get the whole rail: MP1 needs only 0.6 V "
        "from VDD to the gate at 2.4 V and 3.0 V (R10). The cascodes of the published current "
        "sources are gone where the rail cannot hold them: the IF source into Y is a single "
        "long device, and the bias has no VCP line.\n")
    add("The node voltages below, in volts, come from `bench/port/follower_op.sp` (operating "
        "point, gate set by the servo) at each corner; the supply is lowest at slow and "
        "slow_hot.\n")
    lines = []
    for (corner, vg), f in ops.items():
        lines.append([corner, vg, number(f["vin_v"]), number(f["vsg2_v"]), number(f["x_v"]),
                      number(f["zdrv_v"]), number(f["y_v"]), number(f["vsg1_v"]),
                      number(f["vsd1_v"]), number(f["vcn_v"])])
    add(table(["corner", "gate", "VIN", "VSG of MP2", "X", "ZDRV", "Y", "VSG of MP1",
               "VSD of MP1", "VCN"], lines) + "\n")
    add(f"At slow, gate 2.4 V, MP1 has {number(slow['vsd1_v'])} V from source to drain and X "
        f"sits at {number(slow['x_v'])} V. The headroom row (`headroom`: VDS - VDSsat of eight "
        f"key devices from kit replicas of the extracted core's nodes, {runs}/headroom) leaves "
        f"at least {number(head_found[0])} mV at worst ({head_found[1]}) against its 50 mV "
        f"limit.\n")

    # 6.2
    cc_lines, gains = [], []
    for (corner, vg), f in ops.items():
        gains.append(f["cc_min_pf"])
        cc_lines.append([corner, vg, number(f["gm2_us"]), number(f["ro2_kohm"] / 1e3),
                         number(f["gain2"]), number(f["cc_min_pf"])])
    fold_found, _ = row_worst(core, "fold_peak")
    add("### 6.2 The compensation capacitor\n")
    add("The published design needs Cc > CL/(gm2 ro2) (section II.B, after its references [1] "
        "and [6]). The table below re-derives the bound with this design's values: gm2 and ro2 "
        "of the follower MP2 (6u/1u) from the operating point of `bench/port/follower_op.sp` at "
        "each corner, and CL = 16.5 pF, the gate's budget (15 pF nominal, 16.5 pF with the "
        "worst-case cap_cmim).\n")
    add(table(["corner", "gate (V)", "gm2 (uS)", "ro2 (MOhm)", "gm2 ro2", "CL/(gm2 ro2) (pF)"],
              cc_lines) + "\n")
    add(f"The bound comes to {number(max(gains))} pF at most. pleat-drive uses Cc = 0.9 pF "
        f"(cap_cmim 23.3 um square), many times more, because here the bound does not set Cc. "
        f"Cc is cascode (Ahuja) compensation: it runs from CB, tied to the gate, into the "
        f"low-impedance fold node X, not across a high-impedance node as in the published cell. "
        f"What sets it is the crossover gm2/Cc (about 9 MHz at slow_hot), which must stay below "
        f"the fold's pole gm_F/(Cc + C_X), and the slew of X: the fold must carry "
        f">= 1.4 x 35 V/us x Cc = 44 uA on a rising edge (row fold_peak: "
        f"{number(fold_found[0])} uA at worst, {fold_found[1]}, {core.config}). A larger Cc "
        f"(1.33 to 2.1 pF) was tried and cost phase or gain margin (Design failures, item 21); "
        f"a Miller Cc from Y ran the gate to the rails after each step (item 1). The phase "
        f"margin row holds at {number(row_worst(main, 'phase_margin')[0][0])} deg at worst.\n")

    # 6.3
    typ = ops[("typ", 1.2)]
    add("### 6.3 The level-shift transistor of the cascode bias\n")
    add("The published V-I converter adds a level-shift transistor M_LS and a current source to "
        "its cascoded current mirrors (section II.C), so that the cascode voltage grows by one "
        "VGS and the mirrors keep their saturation at large class-AB currents. pleat-drive does "
        "not keep it. Its only cascode line, VCN (the fold's gate), comes from a self-cascode "
        "replica in bias_mirror: MNC 1.2u/1u on a triode foot MNT 0.9u/5.5u, fed by 1.5 uA "
        "from VBP, which puts VCN one VGS plus the foot's drop above VSS and tracks the corners. "
        "A level shift would lift VCN and with it X, and X has no room: it sits between the X "
        "sink's VDSsat and ZDRV, which MN1's VGS holds at about 0.65 to 0.8 V; at the fast "
        "corner the fold device MNF had 21 mV of margin until VCN was lowered by ~80 mV "
        "(Design failures, item 23). The large currents flow in the output devices, not through cascoded mirrors, "
        "so the published reason for M_LS does not arise. (bias_mirror's device named MLS is "
        "a switch that joins VBP to the IBIAS diode once the bias is present, not a level "
        "shift.)\n")
    add(f"VCN sits at {number(typ['vcn_v'])} V and X at {number(typ['x_v'])} V at typ, gate "
        f"1.2 V (`bench/port/follower_op.sp`); the headroom row's worst margin is "
        f"{number(head_found[0])} mV ({head_found[1]}).\n")

    # 6.4
    devices = {cell: cell_devices(cell) for cell in {cell for cell, *_ in LENGTHS}}
    lines = []
    for cell, name, role, why in LENGTHS:
        kind, w, l, ng = devices[cell][name]
        lines.append([f"{name} ({cell})", role, f"{w} / {l}, {ng} fingers", why])
    rout_found, _ = row_worst(main, "rout")
    rout_typ = typical_text(main.got("rout"))
    add("### 6.4 Device lengths for output resistance\n")
    add("The published output resistance is 1/(gm3 gm2 ro2 gm4 ro4) (section II.A): the loop "
        "gain around the gate divides the devices' own. Here the loop's DC gain comes from MP2 "
        "into the fold node X, so the lengths go where ro counts: the follower and the two "
        "current sources on the gain path; the output devices stay short for current. The "
        "table gives the lengths as netlisted from the cells (`build/netlist/`).\n")
    add(table(["device", "role", "W / L", "reason"], lines) + "\n")
    add(f"The DC output resistance, the larger of sourcing and sinking 200 uA (row rout, bench "
        f"`rout`), is {rout_typ} Ohm at typ and {number(rout_found[0])} Ohm at worst "
        f"({rout_found[1]}), against 100 Ohm.\n")

    # 6.5
    add("### 6.5 The sink driver\n")
    add("In the published cell the sinking device is driven by a current-mirror inverter: a "
        "copy of the sourcing device's current is compared with a reference, and the "
        "difference feeds the diode that the sinking device mirrors. Its peak sink current is "
        "the mirror ratio times the reference, and raising the ratio starves the diode at rest "
        "and puts its pole below the loop's crossover (Design failures, item 2: 3 V/us on the "
        "falling edge). pleat-drive drives MN1 from cm_inverter's floating class-AB pair "
        "(MPC and MNC between Y and ZDRV, rest currents set by translinear replicas), which "
        "passes the fold's current to ZDRV and, on a falling edge, lifts ZDRV as far as its "
        "clamp MZC allows.\n")
    add(f"The table below compares the two at typ from `bench/port/sink_driver.sp`: Y is forced "
        f"from its rest value ({number(sink['y_rest_v'])} V, the macro at gate 1.8 V) up to VDD, "
        f"and each driver feeds a copy of MN1 (4u/0.5u) with its drain at 2.4 V. The "
        f"current-mirror inverter is a comparison fixture written in the deck (sense MP1/10, "
        f"diode ratio 6), its reference set to {number(sink['iref_mirror_ua'])} uA so that its "
        f"MN1 rests at the pair's current.\n")
    add(table(["driver", "MN1 at rest (uA)", "MN1 peak (uA)", "ZDRV at peak (V)"], [
        ["floating class-AB pair (cm_inverter)", number(sink["rest_pair_ua"]),
         number(sink["peak_pair_ua"]), number(sink["zdrv_peak_pair_v"])],
        ["current-mirror inverter (fixture)", number(sink["rest_mirror_ua"]),
         number(sink["peak_mirror_ua"]), number(sink["zdrv_peak_mirror_v"])],
    ]) + "\n")
    add(f"At the same rest current the pair sinks "
        f"{sink['peak_pair_ua'] / sink['peak_mirror_ua']:.0f} times the mirror inverter's peak. "
        f"35 V/us on 16.5 pF needs about 0.6 mA, which the mirror inverter cannot give.\n")

    # 6.6
    add("### 6.6 The wake precharge\n")
    add("The specification's leaf cell is a precharge that holds the compensation capacitor near "
        "its operating voltage, and the plan first held CB near the expected gate level in "
        "power-down. pleat-drive parks both plates of Cc with the gate instead: wake_precharge "
        "ties CB to VDD (MCU) where pd_clamp parks the gate, and Y to VDD (MYU); X follows the "
        "parked gate through MP2, so Cc ends the power-down near 0 V. At wake the follower's "
        "class-AB current recharges Cc while the gate slews down, and the switch closes with "
        "no step.\n")
    add("`bench/port/precharge.sp` compares the two at typ: macro P as built, and macro H with "
        "a comparison fixture in place of wake_precharge that holds CB at the gate level in "
        "power-down, with a switch at the top level holding X at its operating level. The "
        "table gives Cc's voltage enabled and at the end of a 10 us power-down, the parked "
        "gate's level, and the wake to within 20 mV.\n")
    lines = []
    for vg, f in pre.items():
        lines.append([vg, number(f["cc_enabled_v"]), number(f["cc_pd_parked_v"]),
                      number(f["cc_pd_held_v"]), number(f["gate_pd_parked_v"]),
                      number(f["gate_pd_held_v"]), number(f["wake_parked_us"]),
                      number(f["wake_held_us"])])
    add(table(["gate (V)", "Cc enabled (V)", "Cc in power-down, parked (V)",
               "Cc in power-down, held (V)", "gate parked (V)", "gate, held (V)",
               "wake, parked (us)", "wake, held (us)"], lines) + "\n")
    spread = max(abs(f["wake_held_us"] - f["wake_parked_us"]) for f in pre.values())
    low = min(f["gate_pd_held_v"] for f in pre.values())
    agree = ("agree within 1 ns" if spread < 1e-3 else f"differ by at most {1e3 * spread:.2g} ns")
    add(f"Holding Cc buys no wake time: the two wakes {agree}. The wake is set by the start of the bias lines (about 0.16 us "
        f"before the gate moves) and the settling that follows; the class-AB follower "
        f"recharges Cc within the gate's slew. Holding it costs the park: with the gate at "
        f"VDD, MP2 is on (VIN stays low) and conducts from the gate into the held X, so the "
        f"fixture holds only part of Cc's charge and the parked gate sags to {number(low)} V, "
        f"{number(CORNERS['typ'][4] - low)} V below VDD, so that the pass device is no longer "
        f"held off hard in power-down. Figure 6.1 shows both wakes.\n")
    add("![Figure 6.1: wake with Cc parked and with Cc held](img/precharge.png)\n")

    # 6.7
    slew_found, _ = row_worst(main, "slew")
    add("### 6.7 The rising edge: class-AB drive of the compensation node\n")
    add("In the published cell, and in a plain port of it, the rising edge is class A at the "
        "compensation node: the X sink must absorb Cc's current while the fold still pulls IF, "
        "so the gate rises at (I_X - IF)/Cc, about 14 to 20 V/us here (Design failures, "
        "item 18). pleat-drive adds a class-AB X sink driven by the loop's own error: MP2S "
        "(MP2/6) senses the follower's current into the diode MND; MNM (2.5 x MND) holds the "
        "node W low against the threshold source MPW (3 uA, 0.6 of a VBP unit) while MP2 keeps "
        "more than about 0.6 of its rest current; when a rising input cuts MP2's current below "
        "that, W rises and MNB (9 x the diode MNW) sinks up to ~30 uA from X, off at rest.\n")
    lines = [[f"{number(value)} ({where})"] for value, where in core.got("fold_peak")]
    add(f"The core's row fold_peak ({core.config}, bench `core`) measures the fold current with "
        f"the X sink at its peak, VIN 1.2 V above balance, against >= 1.4 x 35 V/us x Cc = "
        f"44 uA; the drawn and extracted core gives, by corner:\n")
    add(table(["fold current at the X sink's peak (uA)"], lines) + "\n")
    add(f"With it the slower edge slews at {number(slew_found[0])} V/us at worst "
        f"({slew_found[1]}), against 10 V/us in the published design.\n")
    return out


# ---- main --------------------------------------------------------------------

def main(argv):
    missing = missing_runs([MAIN, CORE] + BLOCKS)
    if missing:
        fail("the datasheet is written from sign-off runs that are not there; run "
             + ", ".join(missing) + " first (make signoff runs every configuration)")
    main_run, core_run = Run(*MAIN), Run(*CORE)
    blocks = [Run(*block) for block in BLOCKS]

    # --waves FOLDER COMMAND: the curves from another run of the same netlists
    if "--waves" in argv:
        at = argv.index("--waves")
        if len(argv) < at + 3:
            fail("--waves takes a run's folder and the command that made it")
        main_run.waves = ROOT / argv[at + 1] / "spec"
        main_run.waves_cmd = f"`{argv[at + 2]}`"
        if not main_run.waves.is_dir():
            fail(f"{argv[at + 1]} has no spec folder")
    plot_step(main_run)
    plot_wake(main_run)
    pm_found, _ = row_worst(main_run, "phase_margin")
    plot_loop(main_run, corner_of(pm_found[1]))
    plot_noise(main_run)
    port = port_runs()
    plot_precharge(port)
    write(main_run, core_run, blocks, port)
    print(f"datasheet: wrote {DOC.relative_to(ROOT)} and {IMG.relative_to(ROOT)}/*.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
