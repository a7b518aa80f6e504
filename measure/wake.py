"""Wake time: from the enable pin's rise to the first held sample within tol of the settled value,
every later sample staying within. The settled value is the mean of the last `tail` samples."""
import argparse
import sys

import numpy as np

from measure import wrdata


def wake_time(ts, ys, t_en, tol, tail=4):
    """Return the wake time in s; raises when the record never settles or has no sample after t_en."""
    ts = np.asarray(ts, dtype=float)
    ys = np.asarray(ys, dtype=float)
    keep = ts > t_en
    ts, ys = ts[keep], ys[keep]
    if len(ts) < tail + 2:
        raise ValueError("too few samples after the enable edge")
    settled = ys[-tail:].mean()
    if np.ptp(ys[-tail:]) > tol:
        raise ValueError("the last samples are not settled: lengthen the record")
    bad = np.nonzero(np.abs(ys - settled) > tol)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    return float(ts[first] - t_en)


def hold_edges(t0s, periods, ns, lead=0.55e-9):
    """Hold edge of each read sample: the clk fall half a period before the rise it is read ahead of."""
    return np.concatenate([t0 + p * np.arange(n) + lead - p / 2 for t0, p, n in zip(t0s, periods, ns)])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    ap.add_argument("--t0", type=float, action="append", required=True, help="first sample instant, s (once for each clock period)")
    ap.add_argument("--period", type=float, action="append", required=True)
    ap.add_argument("--n", type=int, action="append", required=True)
    ap.add_argument("--ten", type=float, required=True, help="enable pin rise (50%), s")
    ap.add_argument("--tol", type=float, default=1.76e-3)
    ap.add_argument("--held-after", action="store_true",
                    help="count only samples whose hold edge (half a period before the read) follows --ten")
    a = ap.parse_args(argv)
    d = wrdata.load(a.file)
    ts = wrdata.sample_grid(a.t0, a.period, a.n)
    y = wrdata.held(d["time"], d["v(vop)"] - d["v(von)"], ts)
    if a.held_after:
        holds = hold_edges(a.t0, a.period, a.n)
        ts, y = ts[holds > a.ten], y[holds > a.ten]
    print(f"wake_ns = {wake_time(ts, y, a.ten, a.tol) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
