# ------------------------------------------------------------------------------
# make_cases.py   Writes the measurement tests' input files
# ------------------------------------------------------------------------------
import math
import struct
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STAMP = "written by tests/cases/make_cases.py"


# ---- raw file writers --------------------------------------------------------

def raw_header(plotname, names, count, is_complex, kind, title=STAMP):
    """Header of one plot, as ngspice writes it."""
    lines = [f"Title: {title}",
             "Date: Thu Jan  1 00:00:00  2026",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}",
             f"No. Points: {count}",
             "Variables:"]
    for index, name in enumerate(names):
        unit = ("time" if name == "time" else "frequency" if name == "frequency"
                else "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{unit}")
    lines.append(kind)
    return "\n".join(lines) + "\n"


def ascii_plot(plotname, vectors, title=STAMP):
    """One plot of an ascii raw file; the first vector is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(c) for c in columns)
    count = len(columns[0])
    text = [raw_header(plotname, names, count, is_complex, "Values:", title)]
    for point in range(count):
        for column, values in enumerate(columns):
            value = values[point]
            field = (f"{value.real:.15e},{value.imag:.15e}" if is_complex
                     else f"{value:.15e}")
            text.append(f" {point}\t{field}\n" if column == 0 else f"\t{field}\n")
        text.append("\n")
    return "".join(text)


def binary_plot(plotname, vectors, title=STAMP):
    """One plot of a binary raw file; the first vector is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(c) for c in columns)
    count = len(columns[0])
    header = raw_header(plotname, names, count, is_complex, "Binary:", title).encode()
    if is_complex:
        table = np.empty((count, 2 * len(names)))
        for column, values in enumerate(columns):
            table[:, 2 * column] = np.real(values)
            table[:, 2 * column + 1] = np.imag(values)
    else:
        table = np.column_stack(columns).astype(float)
    return header + table.astype("<f8").tobytes()


# ---- waveforms ---------------------------------------------------------------

def uneven_time(stop, count, seed):
    """Time points of uneven spacing, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def exponential(tau, v0, v_inf, delay, seed):
    """v(t) = v_inf + (v0 - v_inf) exp(-(t - delay)/tau) after delay, v0 before."""
    t = uneven_time(delay + 8 * tau, 300, seed)
    v = np.where(t < delay, v0, v_inf + (v0 - v_inf) * np.exp(-(t - delay) / tau))
    return t, v


def ramps(levels, slews, start, hold):
    """Piecewise-linear steps between the levels at the given slews (V/s)."""
    t_points = [0.0, start]
    v_points = [levels[0], levels[0]]
    for level, rate in zip(levels[1:], slews):
        t_points.append(t_points[-1] + abs(level - v_points[-1]) / rate)
        v_points.append(level)
        t_points.append(t_points[-1] + hold)
        v_points.append(level)
    t = np.unique(np.concatenate((np.linspace(0, t_points[-1], 1001), t_points)))
    return t, np.interp(t, t_points, v_points)


def settling_overshoot():
    """Enters 1.2 V +- 20 mV near 1 us, leaves at 1.667 us, back at 2.75 us for good."""
    t_points = [0, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 6.0e-6]
    v_points = [3.3, 3.3, 1.21, 1.19, 1.16, 1.17, 1.19, 1.2]
    t = np.unique(np.concatenate((np.linspace(0, 6e-6, 301), t_points)))
    return t, np.interp(t, t_points, v_points)


def three_pole_loop(gain, poles, frequency):
    """T(jw) = A0 / prod(1 + jw/p) at the given frequencies (Hz)."""
    s = 2j * np.pi * frequency
    value = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        value /= 1 + s / (2 * np.pi * pole)
    return value


# ---- cases -------------------------------------------------------------------

EXPONENTIALS = {
    # plotname           tau    v0     v_inf  delay
    "rise 1n":          (1e-9,  0.0,   1.0,   0.0),
    "fall 100n delay":  (1e-7,  3.3,   1.2,   2e-7),
    "rise 10u delay":   (1e-5,  1.2,   2.4,   5e-6),
    "fall 1m":          (1e-3,  2.4,   0.3,   0.0),
    "rise 100m delay":  (1e-1, -0.5,   0.5,   0.3),
}

SLEWS = {
    # plotname                 levels                       slews (V/us)
    "rise first":             ((1.2, 2.4, 1.2),            (40, 25)),
    "fall first":             ((2.4, 1.2, 2.4),            (25, 40)),
    "rise slower":            ((1.2, 2.4, 1.2),            (25, 40)),
    "rise slower fall first": ((2.4, 1.2, 2.4),            (40, 25)),
    "four edges":             ((1.2, 2.4, 1.2, 2.4, 1.2),  (40, 25, 30, 35)),
}

RUNTS = {
    # plotname                 levels             slews (V/us)  end (s)
    "rise to 60 % and back":  ((1.2, 1.92, 1.2),  (40, 40),     None),
    "fall to 40 % and back":  ((2.4, 1.68, 2.4),  (40, 40),     None),
    "record ends mid-rise":   ((1.2, 2.4),        (25,),        0.2e-6 + 36e-9),
}


DECK = f"""* {STAMP}
* an RC of 1 us, and a loop of three buffered 1 us poles with gain 4

* RC step at 1 us
vin  in   0    dc 0 pwl(0 0 1u 0 1.001u 1)
r1   in   out  1k
c1   out  0    1n

* loop gain T = 4 / (1 + s tau)^3
vac  a0   0    dc 0 ac 1
e1   b1   0    a0 0 4
r2   b1   c2   1k
c2   c2   0    1n
e2   b2   0    c2 0 1
r3   b2   c3   1k
c3   c3   0    1n
e3   b3   0    c3 0 1
r4   b3   loop 1k
c4   loop 0    1n

.control
set num_threads=1

* transient: raw files and wrdata tables
tran 5n 10u
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
wrdata rc_pairs.txt v(out) v(in)
set wr_singlescale
set wr_vecnames
wrdata rc_single.txt v(out) v(in)

* loop gain
ac dec 50 1k 100meg
write loop_ascii.raw v(loop)
set filetype=binary
write loop_binary.raw v(loop)
wrdata loop_table.txt v(loop)
unset wr_singlescale
unset wr_vecnames
wrdata loop_pairs.txt v(loop)
.endc
.end
"""


def write_cases(folder=HERE):
    """Every case file of tests/cases."""
    plots = []
    for index, (name, (tau, v0, v_inf, delay)) in enumerate(EXPONENTIALS.items()):
        t, v = exponential(tau, v0, v_inf, delay, seed=index)
        plots.append(ascii_plot(name, {"time": t, "v(out)": v}))
    t, v = exponential(2e-6, 0.0, 1.0, 1e-6, seed=7)
    v = v + np.random.default_rng(7).normal(0, 2e-3, len(v))
    plots.append(ascii_plot("rise 2u noisy", {"time": t, "v(out)": v}))
    (folder / "exponentials.raw").write_text("".join(plots))

    plots = []
    for name, (levels, rates) in SLEWS.items():
        t, v = ramps(levels, [rate * 1e6 for rate in rates], start=0.2e-6, hold=0.5e-6)
        plots.append(binary_plot(name, {"time": t, "v(gate)": v}))
    (folder / "slews.raw").write_bytes(b"".join(plots))

    plots = []
    for name, (levels, rates, end) in RUNTS.items():
        t, v = ramps(levels, [rate * 1e6 for rate in rates], start=0.2e-6, hold=0.5e-6)
        keep = t <= (end or t[-1])
        plots.append(ascii_plot(name, {"time": t[keep], "v(gate)": v[keep]}))
    (folder / "runts.raw").write_text("".join(plots))

    t, v = settling_overshoot()
    (folder / "settling.raw").write_text(ascii_plot("Transient Analysis",
                                                  {"time": t, "v(gate)": v}))

    frequency = np.logspace(2, 9, 561)
    loop = three_pole_loop(4.0, (1e5, 1e5, 1e5), frequency)
    (folder / "loop_three_pole.raw").write_bytes(
        binary_plot("AC Analysis", {"frequency": frequency + 0j, "v(loop)": loop}))

    (folder / "rc_deck.sp").write_text(DECK)

    # damaged files
    t = np.linspace(0, 1e-6, 11)
    good = {"time": t, "v(out)": 1 - np.exp(-t / 2e-7), "v(in)": np.ones(11)}
    text = ascii_plot("Transient Analysis", good)
    data = binary_plot("Transient Analysis", good)
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    (folder / "cut_binary.raw").write_bytes(data[:header_end + 8 * (3 * 6 + 1)])
    cut = text.index(" 6\t")
    (folder / "cut_ascii.raw").write_text(text[:text.index("\n", cut) + 1])
    (folder / "empty.raw").write_text("")
    (folder / "text_in_values.raw").write_text(text.replace("\t1.000000000000000e+00\n",
                                                          "\toverflow\n", 1))
    (folder / "count_over.raw").write_text(text.replace("No. Points: 11", "No. Points: 12"))
    (folder / "count_under.raw").write_text(text.replace("No. Points: 11", "No. Points: 10"))
    (folder / "binary_count_over.raw").write_bytes(data.replace(b"No. Points: 11",
                                                              b"No. Points: 12"))
    (folder / "unknown_flag.raw").write_text(text.replace("Flags: real", "Flags: real forward"))
    (folder / "header_only.raw").write_text(text[:text.index("Values:")])
    (folder / "variable_missing.raw").write_text(text.replace("\t2\tv(in)\tvoltage\n", ""))

    # wrdata tables (no room for a stamp: the first line is data or names)
    rows = [f" {x:.8e}  {y:.8e}  {x:.8e}  {z:.8e} " for x, y, z in
            zip(good["time"], good["v(out)"], good["v(in)"])]
    (folder / "wrdata_cut.txt").write_text("\n".join(rows[:6]) + "\n" + rows[6][:30] + "\n")
    (folder / "wrdata_text.txt").write_text("\n".join(rows[:4] + [rows[4].replace(
        rows[4].split()[1], "1.0e-3V")] + rows[5:]) + "\n")
    (folder / "wrdata_empty.txt").write_text("")


if __name__ == "__main__":
    write_cases()
