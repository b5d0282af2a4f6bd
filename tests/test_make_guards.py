# ------------------------------------------------------------------------------
# test_make_guards.py   Makefile refusals: missing kit, wake outside range
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(args, cwd, env_extra=None):
    env = dict(os.environ)
    env.update(env_extra or {})
    return subprocess.run(["make", "--no-print-directory", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


# ---- netlist with a kit that is not there (review N1) ------------------------

def test_missing_kit_leaves_no_netlist(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    target = tmp_path / "build" / "netlist" / "pd_clamp.spice"
    target.parent.mkdir(parents=True)
    target.write_text("* an earlier, broken netlist\n")
    os.utime(target, (0, 0))
    r = make(["build/netlist/pd_clamp.spice", "PDK_ROOT=/tmp/nokit"], tmp_path,
             {"HOME": str(tmp_path), "PDK_ROOT": "/tmp/nokit"})
    assert r.returncode != 0
    assert not target.exists()
    assert "PDK_ROOT (/tmp/nokit)" in r.stderr


# ---- wake outside the specification's ranges (review N4) ---------------------

def test_wake_refuses_hot():
    r = make(["wake-range", "TEMP=400"], ROOT)
    assert r.returncode != 0
    assert "-40 to 125 C" in r.stderr


def test_wake_refuses_low_supply():
    r = make(["wake-range", "VDD=2.5"], ROOT)
    assert r.returncode != 0
    assert "3.0 to 3.6 V" in r.stderr


def test_wake_refuses_text():
    r = make(["wake-range", "TEMP=hot"], ROOT)
    assert r.returncode != 0


def test_wake_takes_range_ends():
    r = make(["wake-range", "TEMP=-40", "VDD=3.6"], ROOT)
    assert r.returncode == 0, r.stderr
