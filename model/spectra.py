"""The model alone: 4096-sample coherent spectra in both modes and fast-mode SFDR against frequency."""
import argparse
import os
import sys

import numpy as np

from measure import spectrum
from model import extract

LONG = 4096
LONG_CYCLES = 479                         # odd, so coherent in 4096, near the 1.875 MHz tone
SWEEP = 512
SWEEP_CYCLES = [27, 45, 63, 81, 99, 117, 135, 153, 171, 189, 207, 225, 243, 255]


def read_param(path, name):
    for line in open(path):
        if line.split()[:1] == [name]:
            return float(line.split()[1])
    raise ValueError(f"{path}: no {name}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", default="model/params/tt.txt")
    ap.add_argument("--out", default="build/model")
    ap.add_argument("--no-sweep", action="store_true")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    params = os.path.abspath(a.params)
    vvp = extract.build_model(a.out)

    for fast, rate in ((1, 16e6), (0, 2e6)):
        name = "fast" if fast else "slow"
        freq = LONG_CYCLES / LONG * rate
        y = extract.run_model(vvp, params, freq, LONG, fast, os.path.join(a.out, f"long_{name}.txt"))
        print(f"model_{name}_{LONG}_sfdr_db = {spectrum.sfdr_db(y, LONG_CYCLES):.2f}"
              f"  ({freq / 1e6:.5f} MHz)")

    if a.no_sweep:
        return 0
    d_max = read_param(params, "f.d_max")
    rows = []
    for cycles in SWEEP_CYCLES:
        freq = cycles / SWEEP * 16e6
        y = extract.run_model(vvp, params, freq, SWEEP, 1, os.path.join(a.out, "sweep_held.txt"))
        # largest change of the full-scale tone over a hold phase, against the fitted range
        inside = 2 * 0.9 * np.sin(np.pi * freq * 31.25e-9) <= d_max
        rows.append((freq, spectrum.sfdr_db(y, cycles), inside))
        print(f"sweep {freq / 1e6:.4f} MHz {rows[-1][1]:.2f} dBc" + ("" if inside else "  (outside the fit)"))
    np.savetxt(os.path.join(a.out, "sweep.txt"), rows,
               header="input Hz, model SFDR dBc (512 samples), 1 if the tone stays within the fitted d_max")
    return 0


if __name__ == "__main__":
    sys.exit(main())
