#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py   README's results table from the sign-off runs
# ------------------------------------------------------------------------------
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"

# every configuration, the main one first, and its run's spec folder
MAIN = "signoff/pleat_drive.toml"


def fail(message):
    print(f"results_table: {message}", file=sys.stderr)
    sys.exit(2)


# ---- inputs ------------------------------------------------------------------

def configurations():
    found = sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    names = [str(p.relative_to(ROOT)) for p in found]
    if MAIN not in names:
        fail(f"{MAIN} is missing")
    names.remove(MAIN)
    return [MAIN] + names


def read_config(config):
    try:
        top = tomllib.loads((ROOT / config).read_text())
        locked = tomllib.loads((ROOT / top["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {config}: {error}")
    return top, locked


def spec_rows(top, locked):
    return locked.get("spec", []) + top.get("spec", [])


def netlists(top):
    """Which netlists the configuration's benches simulate, from its layout keys."""
    cells = top.get("library", {}).get("cells", [])
    if "layout" in top.get("library", {}):
        drawn = list(cells)
    else:
        drawn = [c["name"] for c in top.get("cell", []) if "layout" in c]
    if "pleat_drive" in drawn:
        return "whole macro extracted"
    if drawn and set(drawn) >= set(cells):
        return " and ".join(drawn) + " drawn and extracted"
    if drawn:
        return ", ".join(drawn) + " extracted, other cells schematic"
    return "schematic"


def spec_dir(config, top):
    return ROOT / "build" / "signoff" / top.get("name", Path(config).stem) / "spec"


def run_tables(spec_dir):
    values_csv, table_md = spec_dir / "values.csv", spec_dir / "table.md"
    try:
        with open(values_csv, newline="") as handle:
            values = list(csv.DictReader(handle))
        table = table_md.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read the run's tables: {error}")
    if not values or not {"row", "where", "value"} <= set(values[0]):
        fail(f"{values_csv} has no rows or lacks the columns row, where, value")
    status = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return values, status


# ---- one table line a row ----------------------------------------------------

def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"<= {row['max']:g} {unit}".strip())
    text = " and ".join(parts) if parts else "none (report)"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def worse(row, a, b):
    if "max" in row:
        return a if a[0] >= b[0] else b
    if "min" in row:
        return a if a[0] <= b[0] else b
    return a if abs(a[0]) >= abs(b[0]) else b


def table_line(row, values, status, basis, where_from):
    name, unit = row["name"], row.get("unit", "")
    got = []
    for value in values:
        if value["row"] != name:
            continue
        try:
            got.append((float(value["value"]), value["where"]))
        except ValueError:
            fail(f"{where_from}: row {name} at {value['where']} has no number: {value['value']!r}")
    at_typ = [(v, w) for v, w in got if w.split(" ")[0].rstrip(",") == "typ"]
    if row.get("samples") and not row.get("statistic") and at_typ:
        least, greatest = min(v for v, _ in at_typ), max(v for v, _ in at_typ)
        typical = [f"least {least:.4g}, greatest {greatest:.4g} ({len(at_typ)} samples)"]
    else:
        typical = [f"{v:.4g}" + (f" ({w.split(' ', 1)[1]})" if " " in w else "") for v, w in at_typ]
    if got:
        worst_value, worst_where = got[0]
        for other in got[1:]:
            worst_value, worst_where = worse(row, (worst_value, worst_where), other)
        worst = f"{worst_value:.4g} {unit} ({worst_where})".replace("  ", " ")
    else:
        worst = "not measured"
    state = status.get(row.get("about", ""), "not in the run's table")
    state = state.replace(" on the schematic", "")
    return (f"| {name}: {row.get('about', '')} | {limit_text(row)} | {', '.join(typical) or '-'} "
            f"| {worst} | {state} | {basis} |")


# ---- README ------------------------------------------------------------------

def main(argv):
    check = "--check" in argv
    lines = ["| Row | Limit | Value at typ | Worst (where) | Status | Netlists |",
             "|---|---|---|---|---|---|"]
    for config in configurations():
        top, locked = read_config(config)
        folder = spec_dir(config, top)
        values, status = run_tables(folder)
        for row in spec_rows(top, locked):
            lines.append(table_line(row, values, status, netlists(top), folder))
    block = "\n".join(lines)

    text = README.read_text() if README.exists() else ""
    if BEGIN not in text or END not in text:
        fail(f"README.md lacks the markers {BEGIN} and {END}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    new = f"{head}{BEGIN}\n{block}\n{END}{tail}"
    if check:
        return 0 if new == text else 1
    README.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
