"""The datasheet's curves as small PNGs in doc/plots/, from a whole `signoff run` of the sampler (its run
folders), the model_check run and the model-only runs of `make model-spectrum`."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import loopgain, spectrum, wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS = [-0.9, -0.675, -0.45, -0.225, 0.0, 0.225, 0.45, 0.675, 0.9]


def figure(title, source):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.set_title(f"{title}\n{source}", fontsize=7)
    ax.grid(alpha=0.3)
    return fig, ax


def save(fig, out, name):
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def values(run):
    """{(row, corner): value} from the run's spec/values.csv."""
    with open(os.path.join(run, "spec", "values.csv")) as f:
        return {(r["row"], r["where"]): float(r["value"]) for r in csv.DictReader(f)}


def spectrum_plot(held_file, out, name, title, source):
    data = np.loadtxt(held_file, ndmin=2)
    t, y = data[:, 0], data[:, 1]
    fs = 1 / np.median(np.diff(t))
    db = spectrum.spectrum_db(y)
    f = np.arange(len(db)) * fs / len(y)
    fig, ax = figure(title, source)
    ax.plot(f[1:] / 1e6, db[1:], marker="o", ms=1.5, lw=0.6)
    ax.set_xlabel("frequency, MHz")
    ax.set_ylabel("dB relative to the tone")
    ax.set_ylim(-170, 5)
    save(fig, out, name)


def corners_plot(run, out, label):
    v = values(run)
    fig, ax = figure("SFDR and pedestal at each corner", label)
    x = np.arange(len(CORNERS))
    for k, (row, mark) in enumerate((("sfdr_fast", "o"), ("sfdr_slow", "s"))):
        ax.plot(x, [v[(row, c)] for c in CORNERS], mark + "-", label=f"{row}, dBc")
    ax.axhline(60, color="gray", lw=0.8, ls="--")
    ax.set_ylabel("SFDR, dBc")
    ax.set_xticks(x, CORNERS)
    ax2 = ax.twinx()
    ax2.bar(x, [v[("pedestal", c)] for c in CORNERS], width=0.3, alpha=0.3, color="C3", label="pedestal, mV")
    ax2.set_ylabel("pedestal, mV (limit 0.5)")
    ax2.set_ylim(0, 0.5)
    ax.legend(fontsize=7, loc="lower left")
    save(fig, out, "corners.png")


def held_error_plot(run, out, label):
    fig, ax = figure("Held error against input level (best-fit line removed)", label)
    for c in CORNERS:
        d = wrdata.load(os.path.join(run, "spec", "pedestal", c, "out.txt"))
        ts = 0.572e-6 + 62.5e-9 * (4 * np.arange(len(LEVELS)) + 3)
        y = wrdata.held(d["time"], d["v(vop)"] - d["v(von)"], ts)
        x = wrdata.held(d["time"], d["v(vip)"] - d["v(vin)"], ts)
        e = y - x
        e = e - np.polyval(np.polyfit(x, e, 1), x)
        ax.plot(x, e * 1e3, "o-", ms=3, label=c)
    ax.set_xlabel("differential input, V")
    ax.set_ylabel("held error, mV")
    ax.legend(fontsize=7)
    save(fig, out, "held_error.png")


def loop_plot(run, out, label):
    fig, ax = figure("Loop gain of each sampling OTA, tt", label)
    ax2 = ax.twinx()
    for fast, style in ((1, "-"), (0, "--")):
        folder = os.path.join(run, "spec", "pm", f"tt_fast_{fast}")
        dv = wrdata.load(os.path.join(folder, "lg_v_p.txt"))
        di = wrdata.load(os.path.join(folder, "lg_i_p.txt"))
        tv = -(dv["re_vx"] + 1j * dv["im_vx"]) / (dv["re_vy"] + 1j * dv["im_vy"])
        ti = (di["re_ix"] + 1j * di["im_ix"]) / (di["re_iy"] + 1j * di["im_iy"])
        t = loopgain.middlebrook(tv, ti)
        f = dv["frequency"]
        name = "fast" if fast else "slow"
        ax.semilogx(f, 20 * np.log10(np.abs(t)), "C0" + style, label=f"gain, {name}")
        ph = np.degrees(np.unwrap(np.angle(t)))
        ax2.semilogx(f, ph - 360 * np.round(ph[0] / 360), "C1" + style, label=f"phase, {name}")
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("|T|, dB")
    ax2.set_ylabel("arg T, deg")
    ax.legend(fontsize=7, loc="lower left")
    ax2.legend(fontsize=7, loc="upper right")
    save(fig, out, "loop_gain.png")


def wake_plot(run, out, label):
    d = wrdata.load(os.path.join(run, "spec", "wake", "tt", "out.txt"))
    t = d["time"]
    keep = (t > 0.4e-6) & (t < 1.4e-6)
    fig, ax = figure("Wake, fast mode, tt: en rises at 500 ns", label)
    ax.plot(t[keep] * 1e9, (d["v(vop)"] - d["v(von)"])[keep], lw=0.7, label="vop - von")
    ax.set_xlabel("time, ns")
    ax.set_ylabel("V")
    ax2 = ax.twinx()
    ax2.plot(t[keep] * 1e9, d["v(ready)"][keep], "C2", lw=0.8, label="ready")
    ax2.set_ylabel("ready, V")
    ax.legend(fontsize=7, loc="upper left")
    ax2.legend(fontsize=7, loc="lower right")
    save(fig, out, "wake_ready.png")


def sweep_points(sweep_dir, corner):
    """(cycles, SFDR) of make sweep's 64-sample tones at one corner, from their held samples."""
    bench = os.path.join(sweep_dir, corner, "spec", "sfdr_tone")
    found = []
    for run in sorted(os.listdir(bench)) if os.path.isdir(bench) else []:
        parts = run.split("_")
        cycles = int(float(parts[parts.index("cycles") + 1]))
        held = np.loadtxt(os.path.join(bench, run, "held.txt"), ndmin=2)
        found.append((cycles, spectrum.sfdr_db(held[:, 1], cycles)))
    return sorted(found)


def sweep_plot(model_dir, points, out, label, sweep_dir=None, sweep_label=""):
    f, s, inside = np.loadtxt(os.path.join(model_dir, "sweep.txt"), unpack=True)
    fig, ax = figure("SFDR against input frequency, fast mode, 16 MS/s", label)
    ax.plot(f / 16e6, s, "-", color="C0", lw=0.6)
    ax.plot(f[inside > 0] / 16e6, s[inside > 0], "o", color="C0", ms=4, label="model, fitted at tt (512 samples)")
    ax.plot(f[inside == 0] / 16e6, s[inside == 0], "o", mfc="none", color="C0", ms=4,
            label="model, tone moves beyond the fitted range during hold")
    for k, (name, held, cycles) in enumerate(points):
        if not os.path.exists(held):
            print(f"no transistor point {name}: {held} is missing")
            continue
        data = np.loadtxt(held, ndmin=2)
        sfdr = spectrum.sfdr_db(data[:, 1], cycles)
        ax.plot(cycles / 128, sfdr, "rs", ms=5, label="transistors at tt, 128 samples" if k == 0 else None)
        # labels below and above in turn, so that neighbouring points stay legible
        ax.annotate(name, (cycles / 128, sfdr), xytext=(4, -10 if k % 2 == 0 else 6),
                    textcoords="offset points", fontsize=6)
    for corner, style in (("tt", "^-"), ("ss_hot", "v-")):
        found = sweep_points(sweep_dir, corner) if sweep_dir else []
        if not found:
            print(f"no sweep at {corner} under {sweep_dir}")
            continue
        cycles, sfdr = zip(*found)
        ax.plot(np.array(cycles) / 64, sfdr, style, color="C2" if corner == "tt" else "C3", ms=4, lw=0.6,
                label=f"transistors at {corner}, 64 samples ({sweep_label})")
    ax.axhline(60, color="gray", lw=0.8, ls="--")
    ax.set_xlabel("input frequency / sample rate")
    ax.set_ylabel("SFDR, dBc")
    ax.legend(fontsize=6)
    save(fig, out, "sfdr_vs_frequency.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default="build/signoff/sampler", help="folder of a whole signoff run")
    ap.add_argument("--label", required=True, help="which run, for the captions")
    ap.add_argument("--check", default="build/signoff/model-check", help="folder of make model-check's run")
    ap.add_argument("--model", default="build/model")
    ap.add_argument("--sweep", default="build/sweep", help="folder of make sweep's runs")
    ap.add_argument("--sweep-label", default="make sweep", help="which sweep run, for the caption")
    ap.add_argument("--out", default="doc/plots")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    src = f"{a.label}, extracted core, other blocks schematic"
    spectrum_plot(os.path.join(a.run, "spec", "sfdr_fast", "tt", "held.txt"), a.out, "spectrum_fast.png",
                  "Fast mode, 1.875 MHz full scale, 128 samples, tt", src)
    corners_plot(a.run, a.out, src)
    held_error_plot(a.run, a.out, src)
    loop_plot(a.run, a.out, src)
    wake_plot(a.run, a.out, src)
    spectrum_plot(os.path.join(a.model, "long_fast.txt"), a.out, "model_spectrum.png",
                  "Model, fast mode, 4096 samples, 1.8711 MHz full scale", "model fitted at tt (make model-spectrum)")
    check = lambda cycles: os.path.join(a.check, "spec", "model_check", "tt", f"held_{cycles}.txt")
    sweep_plot(a.model, [("1.125 MHz", check(9), 9),
                         ("1.875 MHz", os.path.join(a.run, "spec", "model", "tt", "held.txt"), 15),
                         ("3.875 MHz", check(31), 31),
                         ("7.125 MHz", check(57), 57)],
               a.out, f"squares: transistors at tt "
               f"(1.875 MHz: {a.label}; others: make model-check)", a.sweep, a.sweep_label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
