#!/usr/bin/env python3
"""Write the README's table of results from a signoff run's spec tables.

Reads the [[spec]] rows of signoff/pleat_drive.toml (and the locked limits file it includes), the
run's spec/values.csv (every value at every corner and condition) and spec/table.md (each row's
status), and replaces the part of README.md between the markers
    <!-- results:begin -->  and  <!-- results:end -->
with one table: row, limit, value at typ, worst value and where, status.

Usage: python3 tools/results_table.py [RUN_SPEC_DIR] [--check]
  RUN_SPEC_DIR  default build/signoff/pleat_drive/spec (what `signoff run signoff/pleat_drive.toml` leaves)
  --check       exit 1 if README.md differs from what would be written (nothing is written)
Exits 2 with a message on a missing or unreadable input.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "pleat_drive.toml"
README = ROOT / "README.md"
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def fail(msg):
    print(f"results_table: {msg}", file=sys.stderr)
    sys.exit(2)


def spec_rows():
    rows = []
    try:
        top = tomllib.loads(CONFIG.read_text())
        inc = tomllib.loads((ROOT / top["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        fail(f"cannot read the configuration: {e}")
    for doc in (inc, top):
        rows.extend(doc.get("spec", []))
    return rows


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
    """The worse of two values against the row's limit (the larger for a max, the smaller for a min)."""
    if "max" in row:
        return a if a[0] >= b[0] else b
    if "min" in row:
        return a if a[0] <= b[0] else b
    return a if abs(a[0]) >= abs(b[0]) else b


def main(argv):
    check = "--check" in argv
    args = [a for a in argv[1:] if a != "--check"]
    spec_dir = Path(args[0]) if args else ROOT / "build" / "signoff" / "pleat_drive" / "spec"
    values_csv, table_md = spec_dir / "values.csv", spec_dir / "table.md"
    try:
        with open(values_csv, newline="") as f:
            values = list(csv.DictReader(f))
        table = table_md.read_text().splitlines()
    except OSError as e:
        fail(f"cannot read the run's tables: {e}")
    if not values or not {"row", "where", "value"} <= set(values[0]):
        fail(f"{values_csv} has no rows or lacks the columns row, where, value")

    status = {}
    for line in table[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]

    out = ["| Row | Limit | Value at typ | Worst (where) | Status |", "|---|---|---|---|---|"]
    for row in spec_rows():
        name, unit = row["name"], row.get("unit", "")
        got = []
        for v in values:
            if v["row"] != name:
                continue
            try:
                got.append((float(v["value"]), v["where"]))
            except ValueError:
                fail(f"{values_csv}: row {name} at {v['where']} has no number: {v['value']!r}")
        typ = [f"{val:.4g}" + (f" ({w.split(' ', 1)[1]})" if " " in w else "")
               for val, w in got if w.split(" ")[0].rstrip(",") == "typ"]
        if got:
            wv, ww = got[0]
            for g in got[1:]:
                wv, ww = worse(row, (wv, ww), g)
            worst = f"{wv:.4g} {unit} ({ww})".replace("  ", " ")
        else:
            worst = "not measured"
        st = status.get(row.get("about", ""), "not in the run's table")
        out.append(f"| {name}: {row.get('about', '')} | {limit_text(row)} | {', '.join(typ) or '-'} | {worst} | {st} |")
    block = "\n".join(out)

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
