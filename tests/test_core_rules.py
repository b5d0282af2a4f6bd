# ------------------------------------------------------------------------------
# test_core_rules.py   tools/core_rules.py on small GDS cases built here
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "core_rules.py"

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# ---- cases ------------------------------------------------------------------------

def write_gds(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um; one top cell 'case'."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result


def figure(result, name):
    match = re.search(rf"^{re.escape(name)} = ([0-9.]+|none)", result.stdout, re.M)
    assert match, result.stdout
    return match.group(1)


# ---- LU.b -------------------------------------------------------------------------

def test_tie_within_reach_passes_and_is_measured(tmp_path):
    gds = write_gds(tmp_path / "lu_ok.gds", tie(0, 0) + [(ACTIV, 10, 0, 12, 1)])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert float(figure(result, "lu_b_um")) == pytest.approx(11.0, abs=0.01)


def test_far_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "lu_far.gds", tie(0, 0) + [(ACTIV, 20, 0, 22, 1)])
    result = run(gds)
    assert result.returncode == 1
    assert float(figure(result, "lu_b_um")) == pytest.approx(21.0, abs=0.01)
    assert "LU.b" in result.stderr


def test_diagonal_distance_is_euclidean(tmp_path):
    gds = write_gds(tmp_path / "lu_diag.gds", tie(0, 0) + [(ACTIV, 15, 15, 16, 16)])
    result = run(gds)
    assert result.returncode == 1
    assert float(figure(result, "lu_b_um")) == pytest.approx(15 * 2 ** 0.5, abs=0.05)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [s for s in tie(0, 0) if s[0] != CONT] + tie(30, 0) + [(ACTIV, 5, 0, 6, 1)]
    result = run(write_gds(tmp_path / "lu_nocont.gds", shapes))
    assert result.returncode == 1
    assert float(figure(result, "lu_b_um")) == pytest.approx(25.0, abs=0.01)


def test_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 42, 1), (NWELL, 39, -1, 43, 2), (ACTIV, 3, 0, 4, 1)]
    result = run(write_gds(tmp_path / "lu_nwell.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert float(figure(result, "lu_b_um")) == pytest.approx(3.0, abs=0.01)


# ---- wide-line spacing -------------------------------------------------------------

def pair(layer, width, space, run, other_width=0.2):
    """a line of the given width, and a neighbour above it over a parallel run"""
    return [(layer, 0, 0, run + 4, width),
            (layer, 2, width + space, 2 + run, width + space + other_width)]


@pytest.mark.parametrize("layer, name, width, ok, bad", [
    (METAL1, "metal1_space_w0.3_um", 0.5, 0.22, 0.20),
    (METAL3, "metal3_space_w0.39_um", 0.5, 0.24, 0.22),
])
def test_space_beside_wide_line(tmp_path, layer, name, width, ok, bad):
    good = run(write_gds(tmp_path / "ok.gds", pair(layer, width, ok, 2.0)))
    assert good.returncode == 0, good.stderr
    assert float(figure(good, name)) == pytest.approx(ok, abs=0.001)
    poor = run(write_gds(tmp_path / "bad.gds", pair(layer, width, bad, 2.0)))
    assert poor.returncode == 1
    assert float(figure(poor, name)) == pytest.approx(bad, abs=0.001)


def test_narrow_lines_may_sit_closer(tmp_path):
    result = run(write_gds(tmp_path / "narrow.gds", pair(METAL2, 0.3, 0.21, 5.0)))
    assert result.returncode == 0, result.stderr
    assert figure(result, "metal2_space_w0.39_um") == "none"


def test_short_parallel_run_is_not_judged(tmp_path):
    result = run(write_gds(tmp_path / "short.gds", pair(METAL1, 0.5, 0.19, 0.8)))
    assert result.returncode == 0, result.stderr


def test_very_wide_line(tmp_path):
    good = run(write_gds(tmp_path / "w10_ok.gds", pair(METAL2, 12.0, 0.6, 15.0, 12.0)))
    assert good.returncode == 0, good.stderr
    assert float(figure(good, "metal2_space_w10_um")) == pytest.approx(0.6, abs=0.001)
    poor = run(write_gds(tmp_path / "w10_bad.gds", pair(METAL2, 12.0, 0.5, 15.0, 12.0)))
    assert poor.returncode == 1
    assert "metal2" in poor.stderr


def test_topmetal2(tmp_path):
    good = run(write_gds(tmp_path / "tm2_ok.gds", pair(TOPMETAL2, 6.0, 5.0, 60.0, 6.0)))
    assert good.returncode == 0, good.stderr
    poor = run(write_gds(tmp_path / "tm2_bad.gds", pair(TOPMETAL2, 6.0, 4.0, 60.0, 6.0)))
    assert poor.returncode == 1
    assert float(figure(poor, "topmetal2_space_w5_um")) == pytest.approx(4.0, abs=0.001)


# ---- what cannot be read fails -------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + [(ACTIV, 3, 0, 4, 1)]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
