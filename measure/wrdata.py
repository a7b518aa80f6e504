"""Read the column files that ngspice's wrdata writes (set wr_singlescale, set wr_vecnames)."""
import os

import numpy as np


def load(path):
    """Return {vector name: numpy array}; the first column is the scale (time or frequency).

    Raises ValueError on an empty, ragged or non-numeric file, so a bench that wrote nothing fails.
    """
    with open(path) as f:
        header = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(r) != len(header) for r in rows):
        raise ValueError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise ValueError(f"{path}: non-numeric entry") from exc
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf in data")
    return {name: data[:, i] for i, name in enumerate(header)}


def held(t, y, times):
    """Values of y at the given sample times (linear interpolation); every time must lie in the record."""
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the simulated record")
    return np.interp(times, t, y)


def sample_times(t0, period, n):
    """n sample instants, one a period, the first at t0."""
    return t0 + period * np.arange(n)


def sample_grid(t0s, periods, ns):
    """Sample instants of a clock that changes its period: one run of sample_times for each t0, in order."""
    if not len(t0s) == len(periods) == len(ns) > 0:
        raise ValueError("give each run of samples its t0, period and n")
    times = np.concatenate([sample_times(t0, period, n) for t0, period, n in zip(t0s, periods, ns)])
    if np.any(np.diff(times) <= 0):
        raise ValueError("the runs of samples overlap or are out of order")
    return times


def run_file(name):
    """A file of the present run: signoff runs the post in the project root with SIGNOFF_DIR set."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
