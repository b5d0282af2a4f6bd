# ------------------------------------------------------------------------------
# crossings.py   Cell checks at the crossings of the specification's ranges
# ------------------------------------------------------------------------------
import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "bench" / "cells"
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"
PARALLEL = 2
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)$")


# ---- crossings ---------------------------------------------------------------

# name, MOS, resistors, capacitors, temperature (C), vdd (V), what it crosses
CROSSINGS = [
    ("typ",            "tt", "typ", "typ",  27, 3.3, "reference: the typical corner"),
    ("ss_3v6_m40",     "ss", "wcs", "wcs", -40, 3.6, "slow MOS at the high supply, cold"),
    ("ff_3v0_125",     "ff", "bcs", "bcs", 125, 3.0, "fast MOS at the low supply, hot"),
    ("ff_3v6_m40",     "ff", "bcs", "bcs", -40, 3.6, "fast MOS at the high supply, cold"),
    ("ss_bcs_3v0_125", "ss", "bcs", "bcs", 125, 3.0, "slow MOS, best-case passives, low supply, hot"),
    ("ff_wcs_3v6_m40", "ff", "wcs", "wcs", -40, 3.6, "fast MOS, worst-case passives, high supply, cold"),
]
CROSSING = {c[0]: c for c in CROSSINGS}


def corner_text(name):
    _, mos, res, cap, temp, vdd, what = CROSSING[name]
    return (f"* corner {name}: {what}\n"
            f"* written by tools/crossings.py\n"
            f".lib cornerMOShv.lib mos_{mos}\n"
            f".lib cornerRES.lib res_{res}\n"
            f".lib cornerCAP.lib cap_{cap}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


# ---- blocks and budgets ------------------------------------------------------

# figure: (min, max, source); None where the plan sets no bound
BUDGETS = {
    "bias_mirror": {
        "idd_bias_ua":     (None, 10,   "architecture 4: <= 10 uA besides IBIAS"),
        "settle_err_pct":  (None, 0.5,  "failures 14 (R11): within 0.5 % at 0.3 us"),
        "start_vbp_mv":    (None, 10,   "architecture 4: parked at its rail"),
        "start_vbn_mv":    (None, 10,   "architecture 4: parked at its rail"),
        "start_vcn_mv":    (None, 10,   "architecture 4: parked at its rail"),
        "ipd_na":          (None, 25,   "architecture 4: <= 25 nA in power-down"),
    },
    "fvf_core": {
        "vin_lo_v":        (0, None,    "architecture 3: VIN 0 to 1.6 V"),
        "vin_hi_v":        (None, 1.6,  "architecture 3: VIN 0 to 1.6 V"),
        "boost_rest_ua":   (None, 4,    "architecture 4: boost <= 4 uA at rest"),
        "x_sink_peak_ua":  (44, None,   "architecture 4: >= 1.4 x 35 V/us x Cc (0.9 pF)"),
        "margin_min_mv":   (50, None,   "headroom row (R4): >= 50 mV"),
        "ipd_na":          (None, 35,   "architecture 4: <= 35 nA in power-down"),
    },
    "cm_inverter": {
        "idd_q_ua":        (None, 6,    "architecture 4: <= 6 uA quiescent"),
        "mp1_peak_ma":     (0.644, None, "R10: 35 V/us x (16.5 + 0.9 + 1) pF"),
        "mn1_peak_ma":     (0.644, None, "R10: 35 V/us x (16.5 + 0.9 + 1) pF"),
        "zdrv_pullup_ua":  (20, None,   "architecture 4: pull-up >= 20 uA"),
        "ipd_na":          (None, 10,   "architecture 4: <= 10 nA in power-down"),
    },
    "wake_precharge": {
        "cb_park_us":      (None, 1,    "parks with the clamp: <= 1 us (architecture 4)"),
        "y_park_us":       (None, 1,    "parks with the clamp: <= 1 us (architecture 4)"),
        "ipd_na":          (None, 20,   "architecture 4: <= 20 nA in power-down"),
    },
    "pd_clamp": {
        "park_us":         (None, 1,    "architecture 4: within 50 mV of VDD <= 1 us"),
        "toff_ns":         (5, 20,      "failures 17: release 5 to 20 ns (aim)"),
        "ileak_na":        (None, 5,    "architecture 4: off-leakage <= 5 nA"),
        "ipd_na":          (None, 5,    "architecture 5: clamp 5 nA in power-down"),
        "cgate_ff":        (None, 500,  "architecture 4: <= 0.5 pF on GATE"),
    },
}
BLOCKS = list(BUDGETS)

# known misses: listed with their reason, not mended
NOTES = {
    ("bias_mirror", "settle_err_pct"):
        "the plan's budget (R11) has the lines start at the EN edge; since the bias fail-safe "
        "(review F4, G1) they start at the qualified enable, t_enq_ns later, and settle to 0.5 % "
        "t_settle_us after the EN edge. The macro's wake row, which this budget served, is judged "
        "on the whole macro at the sign-off corners (wake bench); listed, not mended.",
}


# ---- one run -----------------------------------------------------------------

def log_faults():
    spec = importlib.util.spec_from_file_location("check_log", ROOT / "bench" / "check_log.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.BAD


def prepare(block, crossing):
    run = RUNS / block / crossing
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "corner.spice").write_text(corner_text(crossing))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    (run / "build").symlink_to(ROOT / "build")
    (run / "bench").symlink_to(ROOT / "bench")
    return run


# Blocks whose check deck cannot run on the extraction, and why; they run on the schematic.
ON_SCHEMATIC = {
    "fvf_core": "its check deck reads device currents and saturation margins by the schematic's "
                "device names (xd2.xmnb and the like), which the extraction renumbers",
}


def extracted(block):
    return ROOT / "build" / "extracted" / f"{block}.spice"


def netlist_of(block):
    if block in ON_SCHEMATIC:
        return f"`build/netlist/{block}.spice` (schematic)"
    return f"`build/extracted/{block}.spice` (extracted)"


def extract(block):
    """The drawn cell's extraction, written by signoff from its own configuration."""
    command = ["signoff", "extract", f"signoff/{block}.toml", block]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode != 0 or not extracted(block).is_file():
        print(f"crossings: `{' '.join(command)}` failed:\n{proc.stdout}{proc.stderr}", file=sys.stderr)
        return False
    return True


def simulate(block, crossing, bad):
    run = prepare(block, crossing)
    deck = f"bench/cells/{block}_check.sp"
    if block in ON_SCHEMATIC:
        return run_deck(block, crossing, bad, run, deck)
    text = (ROOT / deck).read_text()
    schematic = f".include build/netlist/{block}.spice"
    if schematic not in text:
        return block, crossing, {}, [f"{deck} has no line '{schematic}'"]
    deck = "check.sp"
    (run / deck).write_text(text.replace(schematic, f".include {extracted(block)}", 1))
    return run_deck(block, crossing, bad, run, deck)


def run_deck(block, crossing, bad, run, deck):
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    proc = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run / "run.log").write_text(log)
    figures, errors = {}, []
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line.rstrip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                errors.append(f"unparsed line: {line.strip()}")
    if proc.returncode != 0:
        errors.append(f"ngspice exited {proc.returncode}")
    for key, why in bad.items():
        if key in log:
            errors.append(why)
    for line in log.splitlines():
        if line.startswith("Error") and "measure" not in line:
            errors.append(line.strip())
        elif line.startswith("Error") or "out of interval" in line:
            errors.append("a measure failed: " + line.strip())
    if not figures:
        errors.append("no figure printed")
    return block, crossing, figures, sorted(set(errors))


# ---- judging and the table ---------------------------------------------------

def judge(block, name, value):
    bound = BUDGETS[block].get(name)
    if bound is None or value is None:
        return None
    low, high, _ = bound
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(bound):
    low, high, _ = bound
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def cell_text(block, name, value, failed):
    if failed:
        return "run failed"
    if value is None:
        return "missing" if name in BUDGETS[block] else "-"
    text = f"{value + 0.0:.4g}"
    ok = judge(block, name, value)
    return text if ok is not False else f"**{text} MISS**"


def write_doc(results):
    names = [c[0] for c in CROSSINGS]
    lines = [
        "# Cell checks at the crossings",
        "",
        f"Generated by `{COMMAND}` (`python3 tools/crossings.py`): do not edit; rerun it. Each block's",
        "check deck (`bench/cells/BLOCK_check.sp`, the block alone with ideal bias lines) runs once at",
        "each crossing of the specification's ranges, one ngspice run per deck and crossing. These",
        "runs are outside CI and outside sign-off; the sign-off corners are typ, slow, slow_hot, fast.",
        "The passives reach these checks through bias_mirror's kick capacitors and fvf_core's own",
        "capacitors only; the other decks load their cells with ideal capacitors. A deck simulates",
        "its drawn cell's extraction (`build/extracted/BLOCK.spice`, written by `signoff extract",
        "signoff/BLOCK.toml BLOCK` from the cell's layout) unless its section says otherwise; each",
        "section names the netlist it simulated.",
        "",
        "## 1 Crossings",
        "",
        "The crossings pair each process corner with the supply and temperature of the other end, and",
        "the passives with the opposite transistors; typ is the reference.",
        "",
        "| crossing | MOS | resistors | capacitors | VDD (V) | temperature (C) | what it crosses |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, mos, res, cap, temp, vdd, what in CROSSINGS:
        lines.append(f"| {name} | {mos} | {res} | {cap} | {vdd} | {temp} | {what} |")
    misses, failures = [], []
    for number, block in enumerate(BLOCKS, start=2):
        block_runs = {c: results[(block, c)] for c in names}
        figure_names = []
        for c in names:
            for f in block_runs[c][0]:
                if f not in figure_names:
                    figure_names.append(f)
        for f in BUDGETS[block]:
            if f not in figure_names:
                figure_names.append(f)
        lines += [
            "",
            f"## {number} {block}",
            "",
            f"The figures below are printed by `bench/cells/{block}_check.sp` on {netlist_of(block)}; a",
            "budget, where the plan sets one, is given with its source, and a figure outside it is",
            "marked MISS." + (f" It runs on the schematic because {ON_SCHEMATIC[block]}."
                              if block in ON_SCHEMATIC else ""),
            "",
            "| figure | budget | " + " | ".join(names) + " | source of the budget |",
            "|---|---|" + "---|" * len(names) + "---|",
        ]
        for f in figure_names:
            bound = BUDGETS[block].get(f)
            row = [f, limit_text(bound) if bound else ""]
            for c in names:
                figures, errors = block_runs[c]
                value = figures.get(f)
                row.append(cell_text(block, f, value, bool(errors) and not figures))
                if judge(block, f, value) is False:
                    misses.append(f"{block} {f} = {value:.4g} at {c} (budget {limit_text(bound)})")
                if bound and value is None:
                    misses.append(f"{block} {f} missing at {c}")
            row.append(bound[2] if bound else "")
            lines.append("| " + " | ".join(row) + " |")
        for c in names:
            for e in block_runs[c][1]:
                failures.append(f"{block} at {c}: {e}")
    lines += ["", f"## {len(BLOCKS) + 2} Misses and failed runs", ""]
    if misses or failures:
        lines.append("Each figure outside its budget and each run that did not complete cleanly:")
        lines.append("")
        lines += [f"- {m}" for m in misses]
        noted = [key for key in NOTES if any(m.startswith(f"{key[0]} {key[1]} ") for m in misses)]
        if noted:
            lines += ["", "Reasons for the misses that are listed rather than mended:", ""]
            lines += [f"- {block} {name}: {NOTES[(block, name)]}" for block, name in noted]
        lines += [f"- run: {e}" for e in failures]
    else:
        lines.append("Every figure is inside its budget and every run completed cleanly.")
    DOC.write_text("\n".join(lines) + "\n")
    return misses, failures


# ---- main --------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="cell checks at the crossings")
    parser.add_argument("--corner-file", nargs=2, metavar=("CROSSING", "FILE"),
                        help="write one crossing's corner.spice and stop")
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--crossings", default=",".join(c[0] for c in CROSSINGS))
    parser.add_argument("--jobs", type=int, default=PARALLEL, choices=range(1, PARALLEL + 1))
    args = parser.parse_args(argv)
    if args.corner_file:
        name, path = args.corner_file
        if name not in CROSSING:
            print(f"crossings: no crossing {name}", file=sys.stderr)
            return 2
        Path(path).write_text(corner_text(name))
        return 0
    blocks = args.blocks.split(",")
    for block in blocks:
        if block not in BUDGETS:
            print(f"crossings: no block {block}", file=sys.stderr)
            return 2
        if not (ROOT / "build" / "netlist" / f"{block}.spice").exists():
            print(f"crossings: build/netlist/{block}.spice is missing (make netlist)", file=sys.stderr)
            return 2
        if block not in ON_SCHEMATIC and not extract(block):
            return 2
    crossings = args.crossings.split(",")
    for name in crossings:
        if name not in CROSSING:
            print(f"crossings: no crossing {name}", file=sys.stderr)
            return 2
    bad = log_faults()
    jobs = [(b, c) for b in blocks for c in crossings]
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for block, crossing, figures, errors in pool.map(lambda j: simulate(*j, bad), jobs):
            results[(block, crossing)] = (figures, errors)
            state = "ok" if not errors else "FAILED: " + "; ".join(errors)
            print(f"{block} {crossing}: {len(figures)} figures, {state}", flush=True)
    for b in BLOCKS:
        for c in CROSSINGS:
            results.setdefault((b, c[0]), ({}, ["not run (--blocks or --crossings)"]))
    misses, failures = write_doc(results)
    print(f"crossings: wrote {DOC.relative_to(ROOT)}: {len(misses)} misses, {len(failures)} failed runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
