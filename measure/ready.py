"""Ready check: the worst |held - settled| over the samples taken while the logic's ready is high. Samples
and the settled value are taken as in measure/wake.py, and ready is read at each sample instant."""
import argparse
import sys

import numpy as np

from measure import wrdata


def ready_at(t, v, times, vddd):
    """ready at the sample instants, True where high; raises where it reads between its levels."""
    if not vddd > 0:
        raise ValueError("vddd must be positive")
    v = wrdata.held(t, v, times)
    between = (v > 0.25 * vddd) & (v < 0.75 * vddd)
    if between.any():
        first = np.nonzero(between)[0][0]
        raise ValueError(f"ready reads {v[first]:.3f} V at {times[first] * 1e9:.2f} ns, between its levels")
    return v >= 0.75 * vddd


def ready_error(ys, ready, tail=4):
    """Largest |y - settled| over the samples with ready high, settled being the mean of the last tail."""
    ys = np.asarray(ys, dtype=float)
    ready = np.asarray(ready, dtype=bool)
    if ys.shape != ready.shape:
        raise ValueError("one ready reading is needed for each sample")
    if len(ys) < tail:
        raise ValueError("too few samples for the settled value")
    if not ready.any():
        raise ValueError("ready is never high at a sample instant")
    settled = ys[-tail:].mean()
    return float(np.max(np.abs(ys[ready] - settled)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    ap.add_argument("--t0", type=float, action="append", required=True, help="first sample instant, s (once for each clock period)")
    ap.add_argument("--period", type=float, action="append", required=True)
    ap.add_argument("--n", type=int, action="append", required=True)
    ap.add_argument("--vddd", type=float, required=True)
    a = ap.parse_args(argv)
    d = wrdata.load(a.file)
    for name in ("v(vop)", "v(von)", "v(ready)"):
        if name not in d:
            raise ValueError(f"{a.file}: no column {name}")
    ts = wrdata.sample_grid(a.t0, a.period, a.n)
    y = wrdata.held(d["time"], d["v(vop)"] - d["v(von)"], ts)
    ready = ready_at(d["time"], d["v(ready)"], ts, a.vddd)
    print(f"ready_error_mv = {ready_error(y, ready) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
