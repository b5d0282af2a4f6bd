#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_check.py   A cell's check deck on the netlist signoff gives
# ------------------------------------------------------------------------------
# python3 bench/cells/run_check.py CELL, as a command bench of signoff/CELL.toml:
# the deck's corner file and schematic netlist give way to $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST (the drawn cell's extraction).
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)\s*$")
FATAL = re.compile(r"^(Error|.*[Ff]atal|.*Simulation interrupted|.*doAnalyses|"
                   r".*timestep too small|.*singular matrix|.*Transient op started)", re.M)


def fail(message):
    print(f"run_check: {message}", file=sys.stderr)
    sys.exit(1)


def deck_text(cell, header, netlist):
    deck = ROOT / "bench" / "cells" / f"{cell}_check.sp"
    if not deck.is_file():
        fail(f"no check deck {deck.relative_to(ROOT)}")
    text = deck.read_text()
    for old, new in ((".include corner.spice", f".include {header}"),
                     (f".include build/netlist/{cell}.spice", f".include {netlist}")):
        if old not in text:
            fail(f"{deck.relative_to(ROOT)} has no line '{old}'")
        text = text.replace(old, new, 1)
    return text


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        fail("usage: run_check.py CELL")
    cell = argv[1]
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set: run it as a command bench of signoff")

    # vdd for the deck's {vdd}, if the header does not set it
    text = deck_text(cell, header, netlist)
    if not re.search(r"^\.param\s+vdd\s*=", Path(header).read_text(), re.M | re.I):
        text = text.replace(f".include {header}",
                            f".include {header}\n.param vdd={os.environ['SIGNOFF_VDD']}", 1)
    (folder / "check.sp").write_text(text)
    if not (folder / ".spiceinit").is_file():
        spiceinit(folder)

    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "check.log").write_text(log)
    fatal = FATAL.search(log)
    if result.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {result.returncode}"
        fail(f"ngspice failed ({line.strip()}); see {folder}/check.log")

    printed = 0
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                fail(f"unparsed figure line: {line.strip()}")
            print(f"{match.group(1)} = {match.group(2)}")
            printed += 1
    if not printed:
        fail(f"the deck printed no figure; see {folder}/check.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
