# ------------------------------------------------------------------------------
# measure_standin.py   Private stand-in for measure.py until it lands
# ------------------------------------------------------------------------------
import numpy as np


class MeasureError(Exception):
    pass


# ---- ngspice output ----------------------------------------------------------

def read_raw(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    names, points, count, complex_data, body, binary = [], 0, 0, False, None, True
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags":
            complex_data = "complex" in line.lower()
        elif key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[position:]
            break
    if not names or points <= 0:
        raise MeasureError(f"{path}: no vectors")
    width = 2 if complex_data else 1
    if binary:
        values = np.frombuffer(body, dtype="<f8")
        if values.size < points * count * width:
            raise MeasureError(f"{path}: truncated")
        values = values[:points * count * width].reshape(points, count * width)
    else:
        numbers = []
        for token in body.decode("latin-1").split():
            for part in token.split(","):
                try:
                    numbers.append(float(part))
                except ValueError:
                    pass
        values = np.array(numbers)
        step = count * width + 1
        if values.size < points * step:
            raise MeasureError(f"{path}: truncated")
        values = values[:points * step].reshape(points, step)[:, 1:]
    result = {}
    for index, name in enumerate(names):
        if complex_data:
            result[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            result[name] = values[:, index].copy()
    return result


# ---- edges and settling ------------------------------------------------------

def settle_time(t, v, final, band, t_start):
    late = t >= t_start
    outside = late & (np.abs(v - final) > band)
    if not np.any(late):
        raise MeasureError("no samples after t_start")
    if outside[-1]:
        raise MeasureError("never settles within the band")
    if not np.any(outside):
        return 0.0
    index = np.nonzero(outside)[0][-1]
    return float(t[index + 1] - t_start)


def loop_margins(f, h):
    magnitude = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise MeasureError("no unity-gain crossing")
    i = below[0]
    k = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    ugf = 10 ** (np.log10(f[i]) + k * (np.log10(f[i + 1]) - np.log10(f[i])))
    pm = 180 + phase[i] + k * (phase[i + 1] - phase[i])
    return {"ugf_hz": float(ugf), "pm_deg": float(pm), "gm_db": float("inf")}


def edges(t, v, low, high):
    v20, v80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    found = []

    def crossings(level):
        above = v > level
        index = np.nonzero(above[1:] != above[:-1])[0]
        return [(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]),
                 bool(above[i + 1])) for i in index]

    c20, c80 = crossings(v20), crossings(v80)
    for time20, up in c20:
        if up:
            later = [c for c in c80 if c[1] and c[0] > time20]
            if later:
                found.append(("rise", 0.6 * (high - low) / (later[0][0] - time20), time20, later[0][0]))
    for time80, up in c80:
        if not up:
            later = [c for c in c20 if not c[1] and c[0] > time80]
            if later:
                found.append(("fall", 0.6 * (high - low) / (later[0][0] - time80), later[0][0], time80))
    return found


def slew(t, v, low, high):
    found = edges(t, v, low, high)
    rise = [e[1] for e in found if e[0] == "rise"]
    fall = [e[1] for e in found if e[0] == "fall"]
    if not rise or not fall:
        raise MeasureError("no complete rising and falling edge")
    return min(rise), min(fall), min(min(rise), min(fall))
