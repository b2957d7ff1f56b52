"""Reading ngspice wrdata files, sampling and edge crossings."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays with the scale ('time', or 'v-sweep' for a DC sweep) and each requested
    name, matched without regard to case.
    """
    path = Path(path)
    with open(path) as handle:
        header = handle.readline().split()
        rows = handle.read().splitlines()
    if not any(row.strip() for row in rows):
        raise WaveformError(f"{path}: no data rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    columns = [name.lower() for name in header]
    if not columns or columns[0] != scale:
        raise WaveformError(f"{path}: first column is not {scale} (needs wr_vecnames)")
    if len(set(columns)) != len(columns):
        raise WaveformError(f"{path}: repeated column names (needs wr_singlescale)")
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values for {len(columns)} names")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    found = {scale: data[:, 0]}
    for name in names:
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column {name!r}")
        found[name] = data[:, columns.index(name.lower())]
    return found


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError(f"time and value arrays differ or are too short: {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def sample(t, v, instants):
    """v at each instant by linear interpolation; every instant must lie inside the record."""
    t, v = _record(t, v)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise WaveformError("sampling instant is not finite")
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise WaveformError(f"sampling instant outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, v)


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v passes level, rising or falling."""
    t, v = _record(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge {edge!r} is neither 'rise' nor 'fall'")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
