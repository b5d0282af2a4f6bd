# ------------------------------------------------------------------------------
# measure.py   Edge, settling and loop figures from ngspice output
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class MeasureError(ValueError):
    """Input that cannot be measured; the message says why."""


class Vectors(dict):
    """Vectors by name; a missing name raises MeasureError."""

    def __init__(self, source, vectors):
        super().__init__(vectors)
        self.source = source

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise MeasureError(f"{self.source}: no vector '{name}' (it has {', '.join(self)})")


# ---- ngspice raw files -------------------------------------------------------

HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "offset")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
BLANK = re.compile(rb"\s*")
NEXT_PLOT = re.compile(rb"^Title:", re.MULTILINE)


def read_raw(path, names=None, plot=None):
    """Vectors of the last plot (or the plot named) of an ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise MeasureError(f"{path}: empty file")

    plots = []
    position = 0
    while True:
        position = BLANK.match(data, position).end()
        if position == len(data):
            break
        if plots and not data.startswith(b"Title:", position):
            raise MeasureError(f"{path}: {len(data) - position} bytes after plot {len(plots)} "
                               f"are not a plot (a wrong No. Points?)")
        header, position = _raw_header(path, data, position, len(plots) + 1)
        vectors, position = _raw_values(path, data, position, header)
        plots.append((header["plotname"], vectors))

    if plot is None:
        chosen = plots[-1]
    else:
        named = [p for p in plots if p[0].lower() == plot.lower()]
        if not named:
            found = ", ".join(f"'{p[0]}'" for p in plots)
            raise MeasureError(f"{path}: no plot named '{plot}' (it has {found})")
        chosen = named[-1]

    vectors = Vectors(path, chosen[1])
    for name in names or ():
        vectors[name.lower()]
    return vectors


def _raw_header(path, data, position, number):
    """Header of one plot: its keys, flags and variables."""
    header = {}
    variables = []
    where = f"{path}: plot {number}"
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{where}: header cut short (no Binary: or Values: line)")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            header["format"] = key
            break
        if key == "variables":
            header["variables"] = variables
            continue
        if "variables" in header and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(variables):
                raise MeasureError(f"{where}: garbled variable line '{line.strip()}'")
            variables.append(fields[1].lower())
            continue
        if key not in HEADER_KEYS or not colon:
            raise MeasureError(f"{where}: unexpected header line '{line.strip()[:60]}'")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{where}: header has no '{key}' line")
    flags = set(header["flags"].lower().split())
    unknown = flags - KNOWN_FLAGS
    if unknown:
        raise MeasureError(f"{where}: unknown flag(s) {', '.join(sorted(unknown))}")
    header["complex"] = "complex" in flags
    for key in ("no. variables", "no. points"):
        try:
            header[key] = int(header[key])
        except ValueError:
            raise MeasureError(f"{where}: '{key}' is not a count: '{header[key]}'") from None
    if header["no. variables"] < 1:
        raise MeasureError(f"{where}: no variables")
    if header["no. points"] < 1:
        raise MeasureError(f"{where}: no points (No. Points: {header['no. points']})")
    if len(variables) != header["no. variables"]:
        raise MeasureError(f"{where}: header lists {len(variables)} variables, "
                           f"No. Variables says {header['no. variables']}")
    header["where"] = where
    return header, position


def _raw_values(path, data, position, header):
    """Values of one plot, checked against its header."""
    variables = header["variables"]
    count = header["no. points"]
    width = len(variables)
    where = header["where"]

    if header["format"] == "binary":
        doubles = 2 if header["complex"] else 1
        size = 8 * doubles * width * count
        block = data[position:position + size]
        if len(block) < size:
            points, rest = divmod(len(block), 8 * doubles * width)
            if rest:
                raise MeasureError(f"{where}: binary data cut short inside point {points} "
                                   f"of {count}")
            raise MeasureError(f"{where}: binary data ends after {points} of {count} points "
                               f"(cut short, or a wrong No. Points)")
        table = np.frombuffer(block, dtype="<f8").reshape(count, width * doubles)
        if header["complex"]:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        position += size
    else:
        table, position = _ascii_values(data, position, header)

    # ngspice -r leaves the imaginary part of a complex scale unset (seen: 4.7e-310)
    vectors = {}
    for column, name in enumerate(variables):
        vector = np.array(table[:, column])
        if column == 0 and header["complex"]:
            vector = vector.real.copy()
        if not np.all(np.isfinite(vector)):
            first = int(np.flatnonzero(~np.isfinite(vector))[0])
            raise MeasureError(f"{where}: {name} is not finite at point {first}")
        vectors[name] = vector
    return vectors, position


def _ascii_values(data, position, header):
    """Values: section of an ascii raw file, up to the next plot."""
    where = header["where"]
    width = len(header["variables"])
    count = header["no. points"]
    following = NEXT_PLOT.search(data, position)
    end = following.start() if following else len(data)
    tokens = data[position:end].decode("latin-1").split()

    per_point = width + 1
    points, rest = divmod(len(tokens), per_point)
    if rest:
        raise MeasureError(f"{where}: ascii data cut short inside point {points} of {count}")
    if points != count:
        raise MeasureError(f"{where}: the data holds {points} points, No. Points says {count}")

    # point numbers, then values (a value that does not read is found one by one)
    grid = np.array(tokens, dtype=object).reshape(count, per_point)
    numbered = grid[:, 0] == np.arange(count).astype(str)
    if not np.all(numbered):
        point = int(np.flatnonzero(~numbered)[0])
        raise MeasureError(f"{where}: point {point} is numbered '{grid[point, 0]}'")
    try:
        if header["complex"]:
            pairs = np.array([token.split(",") for token in grid[:, 1:].ravel()], dtype=float)
            table = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(count, width)
        else:
            table = grid[:, 1:].astype(float)
    except ValueError:
        for point in range(count):
            for token in grid[point, 1:]:
                _number(token, header["complex"], where, point)
        raise MeasureError(f"{where}: a value does not read as a number") from None
    return table, end


def _number(token, is_complex, where, point):
    """One value of an ascii raw file: 'x' or 're,im'."""
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise MeasureError(f"{where}: not a number at point {point}: '{token[:40]}'") from None


# ---- wrdata tables -----------------------------------------------------------

def read_wrdata(path, names):
    """Vectors of an ngspice wrdata table; the x column as 'scale'."""
    path = Path(path)
    names = [name.lower() for name in names]
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header (set wr_vecnames)
    heading = None
    if not _is_number(rows[0][1][0]):
        heading = [field.lower() for field in rows[0][1]]
        rows = rows[1:]
        if not rows:
            raise MeasureError(f"{path}: a header and no data")

    # table (a field that does not read is found one by one)
    columns = len(rows[0][1])
    for row, (number, fields) in enumerate(rows):
        if len(fields) != columns:
            state = "cut short" if row == len(rows) - 1 else "garbled"
            raise MeasureError(f"{path}: line {number} {state}: {len(fields)} of {columns} columns")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{path}: line {number}: not a number: "
                                       f"'{field[:40]}'") from None
        raise MeasureError(f"{path}: a value does not read as a number") from None
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise MeasureError(f"{path}: line {rows[row][0]}: a value is not finite")

    layout = _wrdata_layout(path, names, columns, heading)
    paired = columns >= 4 and columns % 2 == 0 and all(
        np.array_equal(table[:, column], table[:, 0]) for column in range(2, columns, 2))
    if heading is None and paired and layout[0][0] is None:
        raise MeasureError(f"{path}: the table reads as x y pairs of {columns // 2} vectors, "
                           f"not {len(names)} vectors on one x column")
    scale = table[:, 0]
    vectors = {"scale": scale}
    if heading:
        vectors[heading[0]] = scale
    for name, (x_column, real_column, is_complex) in zip(names, layout):
        if x_column is not None and not np.array_equal(table[:, x_column], scale):
            raise MeasureError(f"{path}: {name} has an x column unlike the first vector's")
        vector = table[:, real_column]
        if is_complex:
            vector = vector + 1j * table[:, real_column + 1]
        vectors[name] = vector
    return Vectors(path, vectors)


def _wrdata_layout(path, names, columns, heading):
    """Columns of each vector: (its x column or None, first y column, complex)."""
    count = len(names)
    if heading:
        if len(heading) != columns:
            raise MeasureError(f"{path}: header has {len(heading)} names for {columns} columns")
        return _layout_from_heading(path, names, heading)

    # without a header, all vectors real or all complex
    if columns == 2 * count:
        return [(2 * k, 2 * k + 1, False) for k in range(count)]
    if columns == count + 1:
        return [(None, 1 + k, False) for k in range(count)]
    if columns == 3 * count:
        return [(3 * k, 3 * k + 1, True) for k in range(count)]
    if columns == 2 * count + 1:
        return [(None, 1 + 2 * k, True) for k in range(count)]
    raise MeasureError(f"{path}: {columns} columns do not hold the {count} vector(s) asked for")


def _layout_from_heading(path, names, heading):
    """Layout read from the wr_vecnames header line."""
    scale = heading[0]
    layout = []
    column = 1
    for name in names:
        x_column = None
        if column < len(heading) and heading[column] == scale and name != scale:
            x_column = column
            column += 1
        if column >= len(heading) or heading[column] != name:
            found = heading[column] if column < len(heading) else "nothing"
            raise MeasureError(f"{path}: header has '{found}' where '{name}' was asked for")
        is_complex = column + 1 < len(heading) and heading[column + 1] == name
        layout.append((x_column, column, is_complex))
        column += 2 if is_complex else 1
    if column != len(heading):
        raise MeasureError(f"{path}: header has more vectors than asked for: "
                           f"{' '.join(heading[column:])}")
    return layout


def _is_number(text):
    """True if text reads as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---- waveform checks ---------------------------------------------------------

def _waveform(t, v):
    """t and v as float arrays, checked."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise MeasureError("waveform is complex: take its real part or magnitude first")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and values differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError(f"waveform has {len(t)} point(s)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the waveform")
    return t, v


def _window(t, v, t_start, t_stop):
    """The record from t_start to t_stop, its ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, v)
    return (np.concatenate(([t_start], t[inside], [t_stop])),
            np.concatenate(([ends[0]], v[inside], [ends[1]])))


def _crossing(t, v, i, level):
    """Time where v crosses level between samples i and i + 1."""
    if v[i + 1] == v[i]:
        return t[i]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---- edges -------------------------------------------------------------------

def edges(t, v, low, high):
    """Edges between low and high: kind, 20-80 % slew (V/s), t20, t80."""
    t, v = _waveform(t, v)
    if not high > low:
        raise MeasureError(f"edge levels: high {high} is not above low {low}")
    level20 = low + 0.2 * (high - low)
    level80 = low + 0.8 * (high - low)

    # bands: -1 below 20 %, +1 above 80 %, 0 between
    band = np.where(v < level20, -1, np.where(v > level80, 1, 0))
    settled = np.flatnonzero(band != 0)
    if len(settled) == 0:
        raise MeasureError("waveform never leaves the 20 to 80 % band")

    # an edge leaves one band and enters the other; a return to the same band is a runt
    before, after = settled[:-1], settled[1:]
    moves = (band[before] != band[after]) | (after > before + 1)
    found = []
    for i, j in zip(before[moves], after[moves]):
        if band[i] == band[j]:
            kind = "rising" if band[i] < 0 else "falling"
            raise MeasureError(f"a {kind} edge at {t[i + 1]:.4g} s turns back "
                               f"before reaching 80 % of the step")
        if band[i] < 0:
            t20 = _crossing(t, v, i, level20)
            t80 = _crossing(t, v, j - 1, level80)
            kind = "rise"
        else:
            t80 = _crossing(t, v, i, level80)
            t20 = _crossing(t, v, j - 1, level20)
            kind = "fall"
        if j == i + 1:
            raise MeasureError(f"{kind} edge at {t[i]:.4g} s has no sample between its 20 and "
                               f"80 % crossings: the record is too coarse to time it")
        found.append((kind, 0.6 * (high - low) / abs(t80 - t20), t20, t80))

    last = settled[-1]
    if last < len(v) - 1:
        kind = "rising" if band[last] < 0 else "falling"
        raise MeasureError(f"the record ends inside a {kind} edge that started at "
                           f"{t[last + 1]:.4g} s and never reaches 80 % of the step")
    return found


def slew(t, v, low, high):
    """Slowest rising and falling 20-80 % slew, and the slower of the two."""
    found = edges(t, v, low, high)
    rises = [rate for kind, rate, _, _ in found if kind == "rise"]
    falls = [rate for kind, rate, _, _ in found if kind == "fall"]
    if not rises:
        raise MeasureError(f"no rising edge from {low} to {high}")
    if not falls:
        raise MeasureError(f"no falling edge from {high} to {low}")
    rise, fall = min(rises), min(falls)
    return rise, fall, min(rise, fall)


# ---- settling ----------------------------------------------------------------

def settle_time(t, v, final, band, t_start, t_stop=None):
    """Time after t_start of the last exit from final +- band (before t_stop)."""
    t, v = _waveform(t, v)
    if not band > 0:
        raise MeasureError(f"settling band {band} is not positive")
    if t_stop is not None:
        if not t_start < t_stop <= t[-1]:
            raise MeasureError(f"t_stop {t_stop:.4g} s is not between t_start {t_start:.4g} s "
                               f"and the end of the record ({t[-1]:.4g} s)")
        t, v = _window(t, v, t[0], t_stop)
    if t_start < t[0] or t_start >= t[-1]:
        raise MeasureError(f"t_start {t_start:.4g} s is outside the record "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")

    after = np.flatnonzero(t >= t_start)
    error = v[after] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        raise MeasureError(f"waveform is inside {final} +- {band} from t_start on: "
                           f"nothing settles (t_start late or final wrong)")
    last = after[outside[-1]]
    if last == len(v) - 1:
        raise MeasureError(f"waveform never settles within {final} +- {band}: "
                           f"{v[-1]:.6g} at the end of the record")
    limit = final + band if v[last] > final else final - band
    return _crossing(t, v, last, limit) - t_start


# ---- time constants ----------------------------------------------------------

def time_constant(t, v, final=None, t_start=None):
    """tau of an exponential approach, v_inf + (v0 - v_inf) exp(-(t - t0)/tau)."""
    t, v = _waveform(t, v)
    if t_start is not None:
        keep = t >= t_start
        t, v = t[keep], v[keep]
        if len(t) < 8:
            raise MeasureError(f"{len(t)} points after t_start {t_start:.4g} s")

    # the approach starts where v has left its first value by 5 % of the swing
    v_end = v[-1] if final is None else final
    swing = v_end - v[0]
    scale = max(np.max(np.abs(v)), abs(v_end))
    if abs(swing) <= 1e-9 * scale or swing == 0:
        raise MeasureError("no approach: the waveform ends where it starts")
    moved = np.flatnonzero((v - v[0]) / swing > 0.05)
    if len(moved) == 0:
        raise MeasureError("no approach: the waveform never leaves its first value")
    t, v = t[moved[0]:], v[moved[0]:]
    if len(t) < 8:
        raise MeasureError(f"only {len(t)} points on the approach")
    t0 = t[0]

    # first guess from the 63 % point
    progress = (v - v[0]) / (v_end - v[0])
    reached = np.flatnonzero(progress >= 1 - math.exp(-1))
    tau_guess = t[reached[0]] - t0 if len(reached) and reached[0] > 0 else (t[-1] - t0) / 3

    # least squares in (v_inf, v0, log tau)
    def model(p):
        v_inf = p[0] if final is None else final
        return v_inf + (p[1] - v_inf) * np.exp(-(t - t0) / math.exp(p[2]))

    def residual(p):
        return (model(p) - v) / swing

    guess = [v_end, v[0], math.log(max(tau_guess, 1e-30))]
    if final is not None:
        guess[0] = final
    fit = least_squares(residual, guess, x_scale=[abs(swing), abs(swing), 1.0],
                        max_nfev=2000)
    if not fit.success:
        raise MeasureError(f"not an exponential approach: the fit does not converge "
                           f"({fit.message})")
    tau = math.exp(fit.x[2])
    misfit = float(np.sqrt(np.mean(fit.fun ** 2)))

    # the fit stands only on an exponential record long enough to show it
    if misfit > 0.02:
        raise MeasureError(f"not an exponential approach: rms misfit {100 * misfit:.2g} % "
                           f"of the swing")
    span = t[-1] - t0
    needed = 3.0 if final is None else 1.0
    if span < needed * tau:
        raise MeasureError(f"record spans {span / tau:.2g} tau after the approach starts; "
                           f"{needed:g} tau needed" + ("" if final is not None
                                                       else " to fit the final value"))
    if np.count_nonzero(t < t0 + tau) < 5:
        raise MeasureError(f"tau {tau:.3g} s holds fewer than 5 points of the record")
    return tau


# ---- loop margins ------------------------------------------------------------

def loop_margins(f, h):
    """Crossover, phase margin and gain margin of a loop gain T(jw)."""
    f = np.asarray(f)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise MeasureError("frequency is not real")
        f = f.real
    f = f.astype(float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape:
        raise MeasureError(f"frequency and loop gain differ in shape: {f.shape} and {h.shape}")
    if len(f) < 3:
        raise MeasureError(f"loop gain has {len(f)} point(s)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("loop gain has a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not positive and rising")
    if np.any(h == 0):
        raise MeasureError("loop gain is zero at some frequency")

    # magnitude in dB, phase unwrapped from the first point
    # (T as the Tian probe gives it: phase 0 at DC in a negative feedback loop)
    gain_db = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    log_f = np.log10(f)

    # unity-gain crossings (falling), worst phase margin
    falling = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if len(falling) == 0:
        if gain_db[0] <= 0:
            raise MeasureError(f"loop gain is below 1 at the first frequency "
                               f"({f[0]:.4g} Hz): no crossover")
        raise MeasureError(f"loop gain is still above 1 at the last frequency "
                           f"({f[-1]:.4g} Hz): no crossover in the sweep")
    crossings = []
    for i in falling:
        _resolved(phase, i, f)
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        ugf = 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))
        crossings.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), ugf))
    pm_deg, ugf_hz = min(crossings)

    # -180 deg crossings, smallest gain margin
    turn = phase + 180
    through = np.flatnonzero(np.sign(turn[:-1]) * np.sign(turn[1:]) < 0)
    through = np.union1d(through, np.flatnonzero(turn[:-1] == 0))
    margins = []
    for i in through:
        _resolved(phase, i, f)
        share = turn[i] / (turn[i] - turn[i + 1])
        margins.append((-(gain_db[i] + share * (gain_db[i + 1] - gain_db[i])),
                        10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))))

    result = {"ugf_hz": float(ugf_hz), "pm_deg": float(pm_deg)}
    if margins:
        gm_db, f180 = min(margins)
        result.update(gm_db=float(gm_db), f180_hz=float(f180), note="")
    else:
        result.update(gm_db=math.inf, f180_hz=None,
                      note=f"phase never reaches -180 deg up to {f[-1]:.4g} Hz: "
                           f"gain margin unbounded in the sweep")
    return result


def _resolved(phase, i, f):
    """Refuse a sweep too coarse to follow the phase near point i."""
    near = slice(max(i - 2, 0), min(i + 4, len(phase)))
    steps = np.abs(np.diff(phase[near]))
    if np.any(steps > 30):
        raise MeasureError(f"phase turns {np.max(steps):.0f} deg between two points near "
                           f"{f[i]:.4g} Hz: a resonance the sweep cannot resolve")
