#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# check_log.py   A bench's ngspice log holds a true operating point
# ------------------------------------------------------------------------------
# A transient fallback of the operating point leaves nodes where the
# transient start put them: such a run is void.
import os
import sys

BAD = {
    "Transient op started": "the operating point fell back to a transient one",
    "Transient op finished": "the operating point fell back to a transient one",
    "timestep too small": "the transient stopped: timestep too small",
    "simulation(s) aborted": "a simulation was aborted",
    "operating point off the level": "the operating point is off the gate's level",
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
