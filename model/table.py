# ------------------------------------------------------------------------------
# table.py   The model against the transistors at each corner
# ------------------------------------------------------------------------------
import csv
import re
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "slow_hot", "fast")
PAIRS = (
    ("wake, vg 1.2 V", "wake_model_us_vg1p2", "wake_tran_us_vg1p2", "us"),
    ("wake, vg 2.4 V", "wake_model_us_vg2p4", "wake_tran_us_vg2p4", "us"),
    ("slew, slower edge", "slew_model_vus", "slew_tran_vus", "V/us"),
    ("slew, rising", "slew_rise_model_vus", "slew_rise_tran_vus", "V/us"),
    ("slew, falling", "slew_fall_model_vus", "slew_fall_tran_vus", "V/us"),
    ("level shift, vg 1.2 V", "shift_model_mv_vg1p2", "shift_tran_mv_vg1p2", "mV"),
    ("level shift, vg 2.4 V", "shift_model_mv_vg2p4", "shift_tran_mv_vg2p4", "mV"),
    ("noise 10 kHz to 10 MHz", "vn_model_uvrms", "vn_tran_uvrms", "uVrms"),
)


def figures(log):
    found = {}
    for name, value in re.findall(r"^([a-z_0-9.]+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M):
        found[name] = float(value)
    return found


def main(run):
    run = Path(run)
    values = run / "spec/values.csv"
    if not values.exists():
        sys.exit(f"table: no {values}")
    row = {}
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == "model_wake":
                row[entry["where"].split()[0]] = entry["value"]
    missing = [corner for corner in CORNERS if corner not in row]
    print("The model against the transistors (model/fit.py through signoff sim ... model,")
    print(f"{run}); the row model_wake allows 15 %.")
    print()
    print("| figure | unit | " + " | ".join(f"{c} model | {c} transistors" for c in CORNERS) + " |")
    print("|---|---|" + "---|---|" * len(CORNERS))
    logs = {}
    for corner in CORNERS:
        log = run / "spec/model" / corner / "command.log"
        logs[corner] = figures(log) if log.exists() else {}
    cells = []
    for corner in CORNERS:
        cells.append(row.get(corner, "not measured"))
        cells.append("")
    print("| model_wake (row) | % | " + " | ".join(cells) + " |")
    for label, modelled, measured, unit in PAIRS:
        cells = []
        for corner in CORNERS:
            for name in (modelled, measured):
                value = logs[corner].get(name)
                cells.append("-" if value is None else f"{value:.4g}")
        print(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    if missing:
        print(f"\ntable: no model_wake value at {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pleat_drive.sim.model")
