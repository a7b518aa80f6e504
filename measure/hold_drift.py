"""Hold-node drift of the hold_probe bench: the differential hold node just after each hold edge against
its value at the sample instant, and the spectrum of the difference."""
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


def drift(t, diff, phase, ts, after, cycles):
    """{edge, sample, drift} records and their figures: SFDR just after the hold edge and at the sample
    instant, the drift's amplitude at the tone and its largest other bin."""
    falls = falling_edges(t, phase, 0.5 * phase.max())
    edges = []
    for s in ts:
        before = falls[falls < s]
        if not len(before):
            raise ValueError(f"no hold edge before the sample at {s:.4g} s")
        edges.append(before[-1])
    edges = np.array(edges)
    if np.any(edges + after >= ts):
        raise ValueError("the edge reading falls after the sample instant")
    at_edge = np.interp(edges + after, t, diff)
    at_sample = np.interp(ts, t, diff)
    moved = at_sample - at_edge
    amps = [bin_amplitude(moved - moved.mean(), k) for k in range(1, len(ts) // 2 + 1)]
    others = [a for k, a in enumerate(amps, start=1) if k != cycles]
    return {
        "sfdr_edge_db": spectrum.sfdr_db(at_edge, cycles),
        "sfdr_sample_db": spectrum.sfdr_db(at_sample, cycles),
        "drift_tone_mv": amps[cycles - 1] * 1e3,
        "drift_spur_mv": max(others) * 1e3,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    ap.add_argument("--t0", type=float, required=True, help="first sample instant, s")
    ap.add_argument("--period", type=float, required=True)
    ap.add_argument("--n", type=int, default=64)
    ap.add_argument("--cycles", type=spectrum.whole_cycles, required=True)
    ap.add_argument("--after", type=float, default=3e-9, help="edge reading, this long after the hold edge")
    a = ap.parse_args(argv)
    d = wrdata.load(a.file)
    out = drift(d["time"], d["v(xdut.hp)"] - d["v(xdut.hn)"], d["v(xdut.xol.phc)"],
                wrdata.sample_times(a.t0, a.period, a.n), a.after, a.cycles)
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
