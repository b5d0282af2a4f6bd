# ------------------------------------------------------------------------------
# test_check_log.py   bench/check_log.py on good, failed and missing logs
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "check_log.py"
CASES = ROOT / "tests" / "cases"


def run(args, env_extra=None, drop_dir=False):
    env = dict(os.environ)
    if drop_dir:
        env.pop("SIGNOFF_DIR", None)
    if env_extra:
        env.update(env_extra)
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def test_true_operating_point_passes():
    r = run([str(CASES / "log_ok.log")])
    assert r.returncode == 0
    assert "op_ok = 1" in r.stdout


def test_transient_fallback_fails():
    r = run([str(CASES / "log_fallback.log")])
    assert r.returncode == 1
    assert "transient one" in r.stderr
    assert "op_ok" not in r.stdout


def test_stopped_transient_fails():
    r = run([str(CASES / "log_timestep.log")])
    assert r.returncode == 1
    assert "timestep too small" in r.stderr


def test_operating_point_off_the_level_fails():
    r = run([str(CASES / "log_off_level.log")])
    assert r.returncode == 1
    assert "off the gate's level" in r.stderr
    assert "op_ok" not in r.stdout


def test_empty_log_fails():
    r = run([str(CASES / "log_empty.log")])
    assert r.returncode == 2
    assert "empty" in r.stderr


def test_missing_log_fails(tmp_path):
    r = run([str(tmp_path / "no_such.log")])
    assert r.returncode == 2
    assert "cannot read" in r.stderr


def test_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "log_fallback.log").read_text())
    r = run([], env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 1


def test_no_log_and_no_signoff_dir_fails():
    r = run([], drop_dir=True)
    assert r.returncode == 2
    assert "SIGNOFF_DIR" in r.stderr
