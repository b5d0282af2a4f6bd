# ------------------------------------------------------------------------------
# test_measure.py   model/measure.py on known waveforms and damaged files
# ------------------------------------------------------------------------------
import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


# ---- case files --------------------------------------------------------------

@pytest.fixture(scope="module", autouse=True)
def case_files():
    """The cases, written afresh into tests/cases/ (git ignores them)."""
    make_cases.write_cases(CASES)


# ---- time constants ----------------------------------------------------------

@pytest.mark.parametrize("plot", list(make_cases.EXPONENTIALS))
def test_time_constant_recovered(plot):
    tau = make_cases.EXPONENTIALS[plot][0]
    v = measure.read_raw(CASES / "exponentials.raw", plot=plot)
    fitted = measure.time_constant(v["time"], v["v(out)"])
    assert fitted == pytest.approx(tau, rel=0.02)
    assert fitted != pytest.approx(2 * tau, rel=0.02)
    assert fitted != pytest.approx(tau / 2, rel=0.02)


@pytest.mark.parametrize("plot", list(make_cases.EXPONENTIALS))
def test_time_constant_with_final_given(plot):
    tau, v0, v_inf, delay = make_cases.EXPONENTIALS[plot]
    v = measure.read_raw(CASES / "exponentials.raw", plot=plot)
    assert measure.time_constant(v["time"], v["v(out)"], final=v_inf) == pytest.approx(tau, rel=0.02)


def test_time_constant_through_noise():
    v = measure.read_raw(CASES / "exponentials.raw", plot="rise 2u noisy")
    assert measure.time_constant(v["time"], v["v(out)"]) == pytest.approx(2e-6, rel=0.03)


def test_time_constant_from_t_start():
    v = measure.read_raw(CASES / "exponentials.raw", plot="rise 10u delay")
    fitted = measure.time_constant(v["time"], v["v(out)"], t_start=20e-6)
    assert fitted == pytest.approx(1e-5, rel=0.02)


def test_time_constant_refuses_a_ramp():
    t = np.linspace(0, 1e-6, 200)
    with pytest.raises(MeasureError, match="not an exponential"):
        measure.time_constant(t, t * 1e6)


def test_time_constant_refuses_a_flat_line():
    t = np.linspace(0, 1e-6, 200)
    with pytest.raises(MeasureError, match="no approach"):
        measure.time_constant(t, np.full_like(t, 1.2))


def test_time_constant_refuses_a_short_record():
    t = np.linspace(0, 0.5e-6, 200)
    v = 1 - np.exp(-t / 1e-6)
    with pytest.raises(MeasureError, match="tau"):
        measure.time_constant(t, v)


# ---- slews -------------------------------------------------------------------

def expected_slews(levels, rates):
    """Slowest rising and falling rate of a ramps case, V/s."""
    rises = [r * 1e6 for a, b, r in zip(levels, levels[1:], rates) if b > a]
    falls = [r * 1e6 for a, b, r in zip(levels, levels[1:], rates) if b < a]
    return min(rises), min(falls)


@pytest.mark.parametrize("plot", list(make_cases.SLEWS))
def test_slower_edge_found(plot):
    levels, rates = make_cases.SLEWS[plot]
    v = measure.read_raw(CASES / "slews.raw", plot=plot)
    rise, fall, slower = measure.slew(v["time"], v["v(gate)"], 1.2, 2.4)
    expected_rise, expected_fall = expected_slews(levels, rates)
    assert rise == pytest.approx(expected_rise, rel=1e-6)
    assert fall == pytest.approx(expected_fall, rel=1e-6)
    assert slower == pytest.approx(min(expected_rise, expected_fall), rel=1e-6)


@pytest.mark.parametrize("plot", list(make_cases.SLEWS))
def test_edges_in_order(plot):
    levels, rates = make_cases.SLEWS[plot]
    v = measure.read_raw(CASES / "slews.raw", plot=plot)
    found = measure.edges(v["time"], v["v(gate)"], 1.2, 2.4)
    kinds = ["rise" if b > a else "fall" for a, b in zip(levels, levels[1:])]
    assert [edge[0] for edge in found] == kinds
    for (kind, rate, t20, t80), expected in zip(found, rates):
        assert rate == pytest.approx(expected * 1e6, rel=1e-6)
        assert (t80 > t20) == (kind == "rise")


@pytest.mark.parametrize("plot", list(make_cases.RUNTS))
def test_edge_short_of_80_percent_fails(plot):
    v = measure.read_raw(CASES / "runts.raw", plot=plot)
    with pytest.raises(MeasureError, match="80 %"):
        measure.slew(v["time"], v["v(gate)"], 1.2, 2.4)


def test_edge_between_two_samples_fails():
    t = np.array([0, 1e-6, 1.001e-6, 2e-6])
    v = np.array([1.2, 1.2, 2.4, 2.4])
    with pytest.raises(MeasureError, match="too coarse"):
        measure.edges(t, v, 1.2, 2.4)


def test_slew_needs_both_edges():
    v = measure.read_raw(CASES / "slews.raw", plot="rise first")
    keep = v["time"] < 0.5e-6
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.slew(v["time"][keep], v["v(gate)"][keep], 1.2, 2.4)


# ---- settling ----------------------------------------------------------------

def test_settling_counts_the_late_exit():
    v = measure.read_raw(CASES / "settling.raw")
    settled = measure.settle_time(v["time"], v["v(gate)"], 1.2, 0.02, 0.5e-6)
    assert settled == pytest.approx(2.25e-6, rel=1e-6)


def test_settling_in_a_window():
    v = measure.read_raw(CASES / "settling.raw")
    entry = 0.5e-6 + (3.3 - 1.22) / (3.3 - 1.21) * 0.5e-6
    settled = measure.settle_time(v["time"], v["v(gate)"], 1.2, 0.02, 0.5e-6, t_stop=1.6e-6)
    assert settled == pytest.approx(entry - 0.5e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(v["time"], v["v(gate)"], 1.2, 0.02, 0.5e-6, t_stop=2.0e-6)


def test_never_settled_fails():
    v = measure.read_raw(CASES / "settling.raw")
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(v["time"], v["v(gate)"], 1.3, 0.005, 0.5e-6)


def test_settling_with_nothing_to_settle_fails():
    v = measure.read_raw(CASES / "settling.raw")
    with pytest.raises(MeasureError, match="nothing settles"):
        measure.settle_time(v["time"], v["v(gate)"], 1.2, 0.02, 5e-6)


# ---- damaged ngspice output --------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("cut_binary.raw",        "binary data cut short inside point 6 of 11"),
    ("cut_ascii.raw",         "ascii data cut short inside point 6 of 11"),
    ("empty.raw",             "empty file"),
    ("text_in_values.raw",    "not a number at point 0: 'overflow'"),
    ("count_over.raw",        "the data holds 11 points, No. Points says 12"),
    ("count_under.raw",       "the data holds 11 points, No. Points says 10"),
    ("binary_count_over.raw", "ends after 11 of 12 points"),
    ("unknown_flag.raw",      "unknown flag\\(s\\) forward"),
    ("header_only.raw",       "header cut short"),
    ("variable_missing.raw",  "header lists 2 variables, No. Variables says 3"),
])
def test_damaged_raw_file_fails(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_raw(CASES / name)
    assert name in str(error.value)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector 'v\\(gate\\)'"):
        measure.read_raw(CASES / "exponentials.raw", names=["v(gate)"])
    v = measure.read_raw(CASES / "exponentials.raw")
    with pytest.raises(MeasureError, match="no vector 'i\\(vdd\\)'"):
        v["i(vdd)"]
    assert v["V(OUT)"] is v["v(out)"]


def test_missing_plot_fails():
    with pytest.raises(MeasureError, match="no plot named 'AC Analysis'"):
        measure.read_raw(CASES / "exponentials.raw", plot="AC Analysis")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_raw(tmp_path / "no_such.raw")


@pytest.mark.parametrize("name, message", [
    ("wrdata_cut.txt",   "line 7 cut short"),
    ("wrdata_text.txt",  "line 5: not a number: '1.0e-3V'"),
    ("wrdata_empty.txt", "empty file"),
])
def test_damaged_wrdata_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["v(out)", "v(in)"])


# ---- real ngspice output -----------------------------------------------------

@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    """rc_deck.sp run by ngspice; the folder of its output."""
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "rc_deck.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rc_deck.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_ngspice_raw_rc_tau(ngspice_run, name):
    v = measure.read_raw(ngspice_run / name, names=["time", "v(out)", "v(in)"])
    assert measure.time_constant(v["time"], v["v(out)"]) == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("name", ["rc_pairs.txt", "rc_single.txt"])
def test_ngspice_wrdata_rc_tau(ngspice_run, name):
    table = measure.read_wrdata(ngspice_run / name, ["v(out)", "v(in)"])
    raw = measure.read_raw(ngspice_run / "rc_binary.raw")
    assert np.allclose(table["scale"], raw["time"], rtol=1e-7)
    assert np.allclose(table["v(out)"], raw["v(out)"], rtol=1e-7, atol=1e-9)
    assert measure.time_constant(table["scale"], table["v(out)"]) == pytest.approx(1e-6, rel=0.01)


def test_ngspice_wrdata_asked_wrongly_fails(ngspice_run):
    with pytest.raises(MeasureError, match="x y pairs of 2 vectors"):
        measure.read_wrdata(ngspice_run / "rc_pairs.txt", ["v(out)", "v(in)", "v(x)"])
    with pytest.raises(MeasureError, match="do not hold"):
        measure.read_wrdata(ngspice_run / "rc_pairs.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="header has 'v\\(out\\)' where 'v\\(in\\)'"):
        measure.read_wrdata(ngspice_run / "rc_single.txt", ["v(in)", "v(out)"])


def test_ngspice_raw_cut_mid_point_fails(ngspice_run, tmp_path):
    binary = (ngspice_run / "rc_binary.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(binary[:len(binary) - 100])
    with pytest.raises(MeasureError, match="cut short inside point"):
        measure.read_raw(tmp_path / "cut.raw")
    text = (ngspice_run / "rc_ascii.raw").read_text()
    (tmp_path / "cut_ascii.raw").write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError, match="cut short"):
        measure.read_raw(tmp_path / "cut_ascii.raw")


def three_equal_poles(gain, pole_hz):
    """ugf, phase margin, f180 and gain margin of A0 / (1 + s/p)^3."""
    x = math.sqrt(gain ** (2 / 3) - 1)
    return (x * pole_hz, 180 - 3 * math.degrees(math.atan(x)),
            math.sqrt(3) * pole_hz, 20 * math.log10(8 / gain))


@pytest.mark.parametrize("name", ["loop_binary.raw", "loop_ascii.raw", "loop_table.txt",
                                  "loop_pairs.txt"])
def test_ngspice_loop_margins(ngspice_run, name):
    if name.endswith(".txt"):
        table = measure.read_wrdata(ngspice_run / name, ["v(loop)"])
        f, h = table["scale"], table["v(loop)"]
    else:
        raw = measure.read_raw(ngspice_run / name)
        f, h = raw["frequency"], raw["v(loop)"]
    ugf, pm, f180, gm = three_equal_poles(4.0, 1 / (2 * math.pi * 1e-6))
    margins = measure.loop_margins(f, h)
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=2e-3)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert margins["f180_hz"] == pytest.approx(f180, rel=2e-3)
    assert margins["gm_db"] == pytest.approx(gm, abs=0.02)


def test_ngspice_multi_plot_raw(tmp_path):
    deck = ("* two analyses\nv1 in 0 dc 1 ac 1\nr1 in out 1k\nc1 out 0 1n\n"
            ".tran 10n 1u\n.ac dec 10 1k 10meg\n.end\n")
    (tmp_path / "two.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "-r", "two.raw", "two.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    last = measure.read_raw(tmp_path / "two.raw")
    ac = measure.read_raw(tmp_path / "two.raw", plot="AC Analysis")
    assert "time" in last or "frequency" in last
    pole = 1 / (2 * math.pi * 1e-6)
    h = ac["v(out)"]
    assert np.allclose(h, 1 / (1 + 1j * ac["frequency"] / pole), rtol=1e-6)
    assert ac["frequency"].dtype == float


# ---- loop margins, analytic --------------------------------------------------

def loop_gain(gain, poles, f):
    """A0 / prod(1 + s/p) at f (Hz)."""
    return make_cases.three_pole_loop(gain, poles, f)


def analytic_margins(gain, poles):
    """ugf, pm, f180, gm of A0 / prod(1 + s/p), solved on the closed forms."""
    magnitude = lambda f: gain / math.prod(math.hypot(1, f / p) for p in poles)
    phase = lambda f: -sum(math.degrees(math.atan(f / p)) for p in poles)
    ugf = brentq(lambda f: magnitude(f) - 1, 1e-3, 1e12, xtol=1e-9, rtol=1e-13)
    pm = 180 + phase(ugf)
    if len(poles) < 3:
        return ugf, pm, None, math.inf
    f180 = brentq(lambda f: phase(f) + 180, 1e-3, 1e12, xtol=1e-9, rtol=1e-13)
    return ugf, pm, f180, -20 * math.log10(magnitude(f180))


def test_two_pole_margins():
    f = np.logspace(1, 9, 8 * 100 + 1)
    margins = measure.loop_margins(f, loop_gain(1000, (1e3, 1e6), f))
    ugf, pm, _, _ = analytic_margins(1000, (1e3, 1e6))
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert margins["gm_db"] == math.inf
    assert margins["f180_hz"] is None
    assert "never reaches -180" in margins["note"]


@pytest.mark.parametrize("gain, poles", [
    (100, (1e4, 1e6, 1e7)),
    (10, (1e3, 3e5, 2e6)),
    (20, (1e5, 1e5, 1e5)),
])
def test_three_pole_margins(gain, poles):
    f = np.logspace(1, 9, 8 * 200 + 1)
    margins = measure.loop_margins(f, loop_gain(gain, poles, f))
    ugf, pm, f180, gm = analytic_margins(gain, poles)
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert margins["f180_hz"] == pytest.approx(f180, rel=1e-3)
    assert margins["gm_db"] == pytest.approx(gm, abs=0.01)


def test_unstable_three_pole_margins_are_negative():
    f = np.logspace(2, 8, 6 * 100 + 1)
    margins = measure.loop_margins(f, loop_gain(20, (1e5, 1e5, 1e5), f))
    assert margins["pm_deg"] < 0
    assert margins["gm_db"] == pytest.approx(20 * math.log10(8 / 20), abs=0.01)


def test_three_pole_file_margins():
    v = measure.read_raw(CASES / "loop_three_pole.raw")
    ugf, pm, f180, gm = three_equal_poles(4.0, 1e5)
    margins = measure.loop_margins(v["frequency"], v["v(loop)"])
    assert margins["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert margins["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert margins["f180_hz"] == pytest.approx(f180, rel=1e-3)
    assert margins["gm_db"] == pytest.approx(gm, abs=0.01)


def resonant_loop(f):
    """One pole at 1 kHz, gain 1000, and a Q = 50 pole pair at 2 MHz."""
    s, w0 = 2j * np.pi * f, 2 * np.pi * 2e6
    return 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (50 * w0) + (s / w0) ** 2))


def test_coarse_sweep_through_a_resonance_refused():
    f = np.logspace(2, 9, 7 * 10 + 1)
    with pytest.raises(MeasureError, match="resonance"):
        measure.loop_margins(f, resonant_loop(f))


def test_fine_sweep_through_a_resonance_measured():
    f = np.logspace(2, 9, 7 * 4000 + 1)
    magnitude = lambda x: abs(resonant_loop(np.array([x]))[0])
    phase = lambda x: (-math.degrees(math.atan(x / 1e3))
                       - math.degrees(math.atan2(x / (50 * 2e6), 1 - (x / 2e6) ** 2)))
    late_ugf = brentq(lambda x: magnitude(x) - 1, 2.01e6, 2e7, xtol=1e-6, rtol=1e-13)
    f180 = brentq(lambda x: phase(x) + 180, 1.9e6, 2.1e6, xtol=1e-6, rtol=1e-13)
    margins = measure.loop_margins(f, resonant_loop(f))
    assert margins["ugf_hz"] == pytest.approx(late_ugf, rel=1e-3)
    assert margins["pm_deg"] == pytest.approx(180 + phase(late_ugf), abs=0.1)
    assert margins["f180_hz"] == pytest.approx(f180, rel=1e-4)
    assert margins["gm_db"] == pytest.approx(-20 * math.log10(magnitude(f180)), abs=0.05)


def test_loop_without_crossover_fails():
    f = np.logspace(2, 6, 101)
    with pytest.raises(MeasureError, match="below 1 at the first frequency"):
        measure.loop_margins(f, loop_gain(0.5, (1e3, 1e6), f))
    with pytest.raises(MeasureError, match="still above 1 at the last frequency"):
        measure.loop_margins(f, loop_gain(1e6, (1e3, 1e7), f))
