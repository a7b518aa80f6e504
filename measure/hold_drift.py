"""Hold-node errors of the hold_probe bench: the differential hold node just before each hold edge (still
tracking), just after it and at the sample instant, and the spectra of the steps between them."""
import argparse
import sys

import numpy as np

from measure import spectrum, wrdata


def falling_edges(t, v, level):
    """Times where v falls through level, interpolated between points."""
    above = v > level
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[k] + (v[k] - level) / (v[k] - v[k + 1]) * (t[k + 1] - t[k])


def bin_amplitude(x, k):
    """Amplitude of bin k of record x (a whole number of cycles in the record)."""
    return 2 * np.abs(np.fft.rfft(np.asarray(x, dtype=float))[k]) / len(x)


def spur_mv(x, cycles):
    """Largest bin of x other than DC and the tone's, in mV."""
    amps = [bin_amplitude(x - np.mean(x), k) for k in range(1, len(x) // 2 + 1)]
    return max(a for k, a in enumerate(amps, start=1) if k != cycles) * 1e3


def drift(t, diff, phase, ts, after, cycles, before=0.3e-9):
    """SFDR of the differential hold node `before` the hold edge (tracking), `after` it and at the sample
    instant; the largest spur of the step from the first reading to the second, and the drift's amplitude
    at the tone and its largest spur from the second reading to the sample."""
    falls = falling_edges(t, phase, 0.5 * phase.max())
    edges = []
    for s in ts:
        before_sample = falls[falls < s]
        if not len(before_sample):
            raise ValueError(f"no hold edge before the sample at {s:.4g} s")
        edges.append(before_sample[-1])
    edges = np.array(edges)
    if np.any(edges + after >= ts):
        raise ValueError("the edge reading falls after the sample instant")
    if np.any(edges - before <= t[0]):
        raise ValueError("the track reading falls before the record")
    tracking = np.interp(edges - before, t, diff)
    at_edge = np.interp(edges + after, t, diff)
    at_sample = np.interp(ts, t, diff)
    moved = at_sample - at_edge
    return {
        "sfdr_track_db": spectrum.sfdr_db(tracking, cycles),
        "sfdr_edge_db": spectrum.sfdr_db(at_edge, cycles),
        "sfdr_sample_db": spectrum.sfdr_db(at_sample, cycles),
        "step_spur_mv": spur_mv(at_edge - tracking, cycles),
        "drift_tone_mv": bin_amplitude(moved - moved.mean(), cycles) * 1e3,
        "drift_spur_mv": spur_mv(moved, cycles),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    ap.add_argument("--t0", type=float, required=True, help="first sample instant, s")
    ap.add_argument("--period", type=float, required=True)
    ap.add_argument("--n", type=int, default=64)
    ap.add_argument("--cycles", type=spectrum.whole_cycles, required=True)
    ap.add_argument("--after", type=float, default=3e-9, help="edge reading, this long after the hold edge")
    ap.add_argument("--before", type=float, default=0.3e-9, help="track reading, this long before it")
    a = ap.parse_args(argv)
    d = wrdata.load(a.file)
    out = drift(d["time"], d["v(xdut.hp)"] - d["v(xdut.hn)"], d["v(xdut.xol.phc)"],
                wrdata.sample_times(a.t0, a.period, a.n), a.after, a.cycles, a.before)
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
