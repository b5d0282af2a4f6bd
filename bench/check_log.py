#!/usr/bin/env python3
"""Post-run check shared by the benches: the run's ngspice log must show a true operating point.

ngspice falls back to a 'transient operating point' when its DC solution fails; that leaves
latches and floating nodes wherever the transient start put them, so a bench that reached its
start that way is void. Reads $SIGNOFF_DIR/run.log; prints op_ok = 1 or exits 1 with the reason.
Usage: check_log.py [LOG]   (default: $SIGNOFF_DIR/run.log)
"""
import os
import sys

BAD = {
    "Transient op started": "the operating point fell back to a transient one",
    "Transient op finished": "the operating point fell back to a transient one",
    "timestep too small": "the transient stopped: timestep too small",
    "simulation(s) aborted": "a simulation was aborted",
}


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("check_log: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, "run.log")
    try:
        with open(path, errors="replace") as f:
            text = f.read()
    except OSError as e:
        print(f"check_log: cannot read {path}: {e}", file=sys.stderr)
        return 2
    if not text.strip():
        print(f"check_log: {path} is empty", file=sys.stderr)
        return 2
    for key, why in BAD.items():
        if key in text:
            print(f"check_log: {why} ({key!r} in {path})", file=sys.stderr)
            return 1
    print("op_ok = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
