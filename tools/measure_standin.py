# ------------------------------------------------------------------------------
# measure_standin.py   wrdata reader until model/measure.py lands
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    heading = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line does not read as numbers") from None
    if table.ndim != 2 or table.shape[1] != len(heading) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: garbled or cut short")
    vectors = {"scale": table[:, 0], heading[0]: table[:, 0]}
    for name in names:
        name = name.lower()
        if name not in heading[1::2]:
            raise MeasureError(f"{path}: no vector '{name}'")
        vectors[name] = table[:, heading.index(name, 1)]
    return vectors
