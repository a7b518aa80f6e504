"""vok_tr post: trip points, delay after a fast fall of vdda, on and power-down current of vok."""
import argparse
import sys

import numpy as np

from measure import wrdata

# Windows of benches/vok_tr.sp (s): where each edge of ok is expected, in order, and its kind.
EDGES = [
    ("rise", "late", 1.0e-6, 4.0e-6),
    ("fall", "dip", 4.0e-6, 5.1e-6),
    ("rise", "late", 5.1e-6, 8.0e-6),
    ("fall", "slow", 8.0e-6, 45.0e-6),
    ("rise", "slow", 45.0e-6, 83.0e-6),
    ("fall", "enable", 83.0e-6, 87.0e-6),
    ("rise", "enable", 87.0e-6, 90.0e-6),
    ("fall", "collapse", 90.0e-6, 91.0e-6),
]
FALL_STARTS = {4.0e-6, 90.0e-6}
RAMP_STARTS = {1.0e-6, 5.1e-6}
EN_FALL = 83.0e-6
EN_RISE = 87.0e-6
ON_WINDOW = (82.0e-6, 83.0e-6)
PD_WINDOW = (85.0e-6, 87.0e-6)


def crossings(t, v, level):
    """Times and directions (+1 up, -1 down) where v crosses level, interpolated between points."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times, np.where(above[idx + 1], 1, -1)


def match_edges(times, kinds, expected=EDGES):
    """Pair each expected edge with the ok crossing in its window; return (matched times, extra count).

    A window without its edge, or an edge of the wrong direction in it, raises ValueError. Crossings
    outside every window, or more than one in a window, are counted as extra.
    """
    matched = []
    used = np.zeros(len(times), dtype=bool)
    for direction, _, start, stop in expected:
        sign = 1 if direction == "rise" else -1
        inside = np.nonzero((times >= start) & (times < stop))[0]
        hits = [i for i in inside if kinds[i] == sign]
        if not hits:
            raise ValueError(f"ok has no {direction} between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
        matched.append(times[hits[0]])
        used[hits[0]] = True
    return matched, int((~used).sum())


def figures(d):
    for name in ("v(vdda)", "v(ok)", "v(vddd)", "i(vma)", "i(vmd)", "v(xdut.okb)"):
        if name not in d:
            raise ValueError(f"no column {name}")
    t = d["time"]
    vddd = float(d["v(vddd)"][-1])
    if not vddd > 0.5:
        raise ValueError("vddd is not up at the end of the record")
    times, kinds = crossings(t, d["v(ok)"], vddd / 2)
    edge_times, extra = match_edges(times, kinds)
    vdda_at = np.interp(edge_times, t, d["v(vdda)"])
    # every rise of ok, a stray one included, and the fall on the slow ramp
    stray_rises = times[kinds == 1]
    rises_vdda = np.interp(stray_rises, t, d["v(vdda)"])
    out = {}
    slow = {(e[0], e[1]): v for e, v in zip(EDGES, vdda_at) if e[1] == "slow"}
    out["trip_rise_v"] = slow[("rise", "slow")]
    out["trip_fall_v"] = slow[("fall", "slow")]
    out["trip_high_v"] = out["trip_rise_v"]
    out["trip_low_v"] = min(out["trip_fall_v"], float(rises_vdda.min()))
    out["late_rise_v"] = min(v for e, v in zip(EDGES, vdda_at) if e[:2] == ("rise", "late"))
    delays = [tt - e[2] for e, tt in zip(EDGES, edge_times) if e[2] in FALL_STARTS]
    out["collapse_delay_ns"] = max(delays) * 1e9
    waits = [tt - e[2] for e, tt in zip(EDGES, edge_times) if e[0] == "rise" and e[2] in RAMP_STARTS]
    out["late_rise_us"] = max(waits) * 1e6
    en_fall = next(tt for e, tt in zip(EDGES, edge_times) if e[:2] == ("fall", "enable"))
    out["en_off_ns"] = (en_fall - EN_FALL) * 1e9
    en_rise = next(tt for e, tt in zip(EDGES, edge_times) if e[:2] == ("rise", "enable"))
    out["en_on_ns"] = (en_rise - EN_RISE) * 1e9
    out["ok_glitches"] = extra

    # the lv output inverter's nets, okb and ok, against its rails
    lv = np.concatenate([d["v(xdut.okb)"], d["v(ok)"]])
    out["lv_over_rail_v"] = max(0.0, float(lv.max()) - vddd, -float(lv.min()))

    def current(window):
        sel = (t >= window[0]) & (t <= window[1])
        if sel.sum() < 2:
            raise ValueError("too few points in a current window")
        return abs(np.trapezoid(d["i(vma)"][sel] + d["i(vmd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    out["ion_ua"] = current(ON_WINDOW) * 1e6
    out["ipd_na"] = current(PD_WINDOW) * 1e9
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    a = ap.parse_args(argv)
    d = {k.lower(): v for k, v in wrdata.load(a.file).items()}
    for name, value in figures(d).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
