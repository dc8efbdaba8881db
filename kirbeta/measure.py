from dataclasses import dataclass
from pathlib import Path

import numpy as np


def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def settle_time(t, y, t_start, band):
    """Time from t_start until y stays within band of its final value (the last sample).

    The crossing into the band is interpolated between samples.
    """
    t = _series(t, "t")
    y = _series(y, "y")
    if t.size != y.size:
        raise ValueError(f"t has {t.size} samples and y {y.size}")
    if t.size < 3:
        raise ValueError(f"{t.size} samples, need at least 3")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band!r}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start} outside {t[0]} to {t[-1]}")

    window = t >= t_start
    times, values = t[window], y[window]
    if times.size < 3:
        raise ValueError("fewer than 3 samples after t_start")
    deviation = np.abs(values - values[-1])
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= times.size - 2:
        raise ValueError("signal never settles: it leaves the band at the end of the record")

    # crossing of the band edge between the last sample outside and the next one
    fraction = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def incremental_gain(x, y):
    """dy/dx at every point of a sweep; central differences, also on a non-uniform grid."""
    x = _series(x, "x")
    y = _series(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points and y {y.size}")
    if x.size < 3:
        raise ValueError(f"{x.size} points, need at least 3")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("x is not strictly monotonic")
    return np.gradient(y, x, edge_order=2)


def min_incremental_gain(x, y):
    """Least dy/dx over a sweep."""
    return float(np.min(incremental_gain(x, y)))


def offset_from_staircase(vin_steps, decisions):
    """Input at which a comparator's decision flips from 0 to 1 over a rising staircase.

    Returns the midpoint between the last step decided 0 and the first decided 1. A staircase
    that never flips, starts at 1 or flips more than once raises ValueError.
    """
    vin = _series(vin_steps, "vin_steps")
    decided = _series(decisions, "decisions")
    if vin.size != decided.size:
        raise ValueError(f"{vin.size} steps and {decided.size} decisions")
    if vin.size < 2:
        raise ValueError("fewer than 2 steps")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("vin_steps is not strictly increasing")
    if not np.all((decided == 0) | (decided == 1)):
        raise ValueError("decisions must be 0 or 1")

    changes = np.flatnonzero(np.diff(decided) != 0)
    if changes.size == 0:
        raise ValueError(f"decision never flips (always {int(decided[0])})")
    if changes.size > 1:
        raise ValueError(f"decision flips {changes.size} times")
    flip = changes[0]
    if decided[flip] != 0:
        raise ValueError("decision flips from 1 to 0 on a rising input")
    return float(0.5 * (vin[flip] + vin[flip + 1]))


@dataclass
class WrData:
    scale: np.ndarray
    vectors: list  # one array a vector
    names: list  # from the wr_vecnames header, else None


def read_wrdata(path, single_scale=False):
    """Read an ngspice wrdata file: x y pairs a vector, or one x column with wr_singlescale.

    Every pair must share the same x column. A wr_vecnames header line is accepted.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = None
    header = lines[0].split()
    try:
        [float(item) for item in header]
    except ValueError:
        names = header
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} has no data rows")

    rows = []
    for line_number, line in enumerate(lines, start=2 if names else 1):
        fields = line.split()
        try:
            row = [float(item) for item in fields]
        except ValueError:
            raise ValueError(f"{path} line {line_number}: not numeric: {line!r}") from None
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path} line {line_number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")
    if names is not None and len(names) != table.shape[1]:
        raise ValueError(f"{path}: {len(names)} names for {table.shape[1]} columns")

    if single_scale:
        if table.shape[1] < 2:
            raise ValueError(f"{path}: {table.shape[1]} columns, need a scale and a vector")
        vectors = [table[:, k] for k in range(1, table.shape[1])]
        vector_names = names[1:] if names else None
    else:
        if table.shape[1] < 2 or table.shape[1] % 2:
            raise ValueError(f"{path}: {table.shape[1]} columns, expected x y pairs")
        scales = table[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError(f"{path}: the x columns differ between vectors")
        vectors = [table[:, k] for k in range(1, table.shape[1], 2)]
        vector_names = names[1::2] if names else None
    return WrData(scale=table[:, 0], vectors=vectors, names=vector_names)
