"""SFDR of a coherently sampled tone.

sfdr_db = 10 log10(P_signal / P_largest_spur) over bins 1 .. N/2, DC excluded. With coherent sampling
(an integer number of cycles in the record, no window) the tone occupies one bin.
"""
import argparse
import sys

import numpy as np

from measure import wrdata


def spectrum_db(x):
    """Power of bins 0 .. N/2 in dB relative to the largest non-DC bin."""
    x = np.asarray(x, dtype=float)
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    return 10 * np.log10(np.maximum(p, 1e-300) / p[1:].max())


def sfdr_db(x, cycles):
    """SFDR of record x holding exactly `cycles` periods of the tone (bin index of the signal)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 8 or not 0 < cycles < n // 2:
        raise ValueError("record too short or signal bin outside 1 .. N/2-1")
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    sig = p[cycles]
    spurs = np.delete(p[1:], cycles - 1)
    if sig <= 0 or sig < spurs.max():
        raise ValueError("the tone is not the largest bin: no coherent signal in the record")
    return 10 * np.log10(sig / max(spurs.max(), 1e-300))


def whole_cycles(text):
    """--cycles as a whole number; signoff passes a deck parameter as "29.0"."""
    value = float(text)
    if value != round(value):
        raise argparse.ArgumentTypeError(f"{text}: not a whole number of cycles")
    return int(round(value))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--file", default=wrdata.run_file("out.txt"))
    ap.add_argument("--t0", type=float, required=True, help="first sample instant, s")
    ap.add_argument("--period", type=float, required=True, help="sample period, s")
    ap.add_argument("--n", type=int, default=128)
    ap.add_argument("--cycles", type=whole_cycles, required=True)
    ap.add_argument("--pos", default="v(vop)")
    ap.add_argument("--neg", default="v(von)")
    ap.add_argument("--save", default=wrdata.run_file("held.txt"),
                    help="where the held samples go (two columns: time, differential V)")
    a = ap.parse_args(argv)
    d = wrdata.load(a.file)
    t = d["time"]
    ts = wrdata.sample_times(a.t0, a.period, a.n)
    y = wrdata.held(t, d[a.pos] - d[a.neg], ts)
    np.savetxt(a.save, np.column_stack([ts, y]))
    print(f"sfdr_db = {sfdr_db(y, a.cycles):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
