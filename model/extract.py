"""Fit the sampler model at one corner and compare its fast-mode SFDR with the transistors'.

Run by signoff as the command bench `model`: three ngspice runs at the corner signoff gives (the fast
fit record, then the slow and mode-change record, beside the sfdr_fast deck), a least-squares
fit of the model's parameters, then the model in Icarus on the sfdr_fast tone.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np
from scipy import linalg, optimize

from measure import spectrum, wake, wrdata
from model import stimulus as st

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOL = 1.76e-3
T_EN = 100.05e-9
DC_LEVEL = 0.81
LEVELS_FAST = [-0.9, -0.675, -0.45, -0.225, 0.0, 0.225, 0.45, 0.675, 0.9]
LEVELS_SLOW = [-0.9, -0.45, 0.0, 0.45, 0.9]
# cubic terms x^i m^j d^k by exponents, and the step terms on s. The two halves are alike, so the
# differential held value is odd in x, m, d, s and v together: only the offset and the odd terms are
# fitted. With the even ones as well, fitting noise came out as a second harmonic of about 6 uV, as large
# as the transistors' whole third harmonic at ss_hot.
TERMS_FAST = [(0, 0, 0)] + [(i, j, k) for i in range(4) for j in range(4) for k in range(4)
                            if i + j + k in (1, 3)]
TERMS_FAST += [(5, 0, 0)]
STEPS_FAST = ["ks1", "ks3", "kv1", "kxxv", "kv3"]
# Samples are weighted by 1 / (1 + (s / S_WEIGHT)^2): the staircase's full-scale steps, whose settling the
# step terms fit least well, then do not set the terms that a tone's small steps use.
S_WEIGHT = 0.1
LAG = 10e-9                             # v: the input's move over the last LAG of track
TERMS_SLOW = [(0, 0, 0), (1, 0, 0), (2, 0, 0), (3, 0, 0), (0, 1, 0), (0, 0, 1)]
STEPS_SLOW = ["ks1"]
TONE = {"cycles": 15, "n": 128, "t0": 0.5095e-6}   # t0: the sfdr_fast post's first sample

# fast record, in clk periods from the first rise at 10 ns
FAST_DC_END = 12
FAST_STAIR_END = FAST_DC_END + 2 * len(LEVELS_FAST)
FAST_RANDOM_END = FAST_STAIR_END + 32
FAST_SLOPES = [4e6, 8e6, 12e6]         # differential V/s: 2, 4 and 6 V/us per side
FAST_TRIANGLE_PERIODS = 6
FAST_END = FAST_RANDOM_END + FAST_TRIANGLE_PERIODS * len(FAST_SLOPES)

# slow record: slow wake, levels, random, then the change to fast and back
SLOW_DC_END = 6
SLOW_STAIR_END = SLOW_DC_END + len(LEVELS_SLOW)
SLOW_RANDOM_END = SLOW_STAIR_END + 6
T_FAST_UP = 8600e-9
T_CLK_FAST = 10e-9 + (SLOW_RANDOM_END + 1) * st.SLOW_PERIOD        # 9010 ns
FAST_RUN_PERIODS = 16
T_CLK_SLOW = T_CLK_FAST + FAST_RUN_PERIODS * st.FAST_PERIOD         # 10010 ns
T_FAST_DOWN = T_CLK_SLOW + 590e-9
SLOW_TAIL_PERIODS = 7
SLOW_STOP = T_CLK_SLOW + SLOW_TAIL_PERIODS * st.SLOW_PERIOD + 2e-9

SOURCES = """{clock}
Ven en_s 0 PWL(0 0 100n 0 100.1n {{vddd}})
Vfast fast_s 0 {fast}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en fast iref vdda vddd 0 sampler
"""

RUN = """.option method=gear reltol=1e-4
.tran 0.25n {stop} 0 {max_step}
.control
save v(vop) v(von)
set wr_singlescale
set wr_vecnames
run
wrdata {out} v(vop) v(von)
.endc
.end
"""


def inline(path):
    """A project file's text with its .include lines replaced by the files they name."""
    lines = []
    for line in open(path):
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            name = os.path.expandvars(m.group(1))
            lines.append(inline(name if os.path.isabs(name) else os.path.join(ROOT, name)))
        else:
            lines.append(line)
    return "".join(lines)


def frame(title, body):
    """Deck around the whole sampler: signoff's header and cells, the top level, the bench harness."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    parts = [title, f".include {header}", f".include {netlist}",
             inline(os.path.join(ROOT, "circuits/sampler.spice")),
             inline(os.path.join(ROOT, "benches/harness.inc")),
             inline(os.path.join(ROOT, "benches/supplies_ramp.inc")), body]
    return "\n".join(parts)


def fast_record(seed):
    rng = np.random.default_rng(seed)
    rise = lambda r: st.CLK_DELAY + r * st.FAST_PERIOD
    rec = st.Record(DC_LEVEL)
    for r, level in zip(range(FAST_DC_END, FAST_STAIR_END, 2), rng.permutation(LEVELS_FAST)):
        rec.step_to(rise(r), level)
    times, values = st.band_limited(rng, (FAST_RANDOM_END - FAST_STAIR_END) * st.FAST_PERIOD - 2e-9,
                                    1e-9, 5e6, 0.85)
    rec.append(rise(FAST_STAIR_END), times, values)
    for n, slope in enumerate(FAST_SLOPES):
        at = rise(FAST_RANDOM_END + n * FAST_TRIANGLE_PERIODS)
        times, values = st.triangle(FAST_TRIANGLE_PERIODS * st.FAST_PERIOD - 2e-9, 1e-9, slope, 0.85)
        rec.append(at, times, values * (1 if n % 2 == 0 else -1))
    rec.hold(rise(FAST_END) + 2e-9)
    return rec


def slow_record(seed):
    rng = np.random.default_rng(seed)
    rise = lambda r: st.CLK_DELAY + r * st.SLOW_PERIOD
    rec = st.Record(DC_LEVEL)
    for r, level in zip(range(SLOW_DC_END, SLOW_STAIR_END), rng.permutation(LEVELS_SLOW)):
        rec.step_to(rise(r), level)
    times, values = st.band_limited(rng, (SLOW_RANDOM_END - SLOW_STAIR_END) * st.SLOW_PERIOD - 8e-9,
                                    4e-9, 0.5e6, 0.85)
    rec.append(rise(SLOW_STAIR_END), times, values)
    rec.step_to(rise(SLOW_RANDOM_END), DC_LEVEL)
    rec.hold(SLOW_STOP)
    return rec


def input_sources(rec):
    """The record on the harness's ideal inputs sp and sn, about the 1.0 V common mode."""
    return rec.source("sp", 1.0, 1) + "\n" + rec.source("sn", 1.0, -1) + "\n"


def fast_deck(rec):
    src = input_sources(rec) + SOURCES.format(
        clock="Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)", fast="{vddd}")
    run = RUN.format(stop=f"{rec.end():.4e}", max_step="1n", out="fit_fast.txt")
    return frame("model fit: fast-mode record", src + run)


def slow_deck(rec):
    ns = lambda t: f"{t * 1e9:.1f}n"
    clocks = (f"Vcs1 cks1 0 PULSE(0 {{vddd}} 10n 100p 100p 249.9n 500n)\n"
              f"Vcf ckf 0 PULSE(0 {{vddd}} {ns(T_CLK_FAST)} 100p 100p 31.15n 62.5n)\n"
              f"Vcs2 cks2 0 PULSE(0 {{vddd}} {ns(T_CLK_SLOW)} 100p 100p 249.9n 500n)\n"
              f"Bclk clk_s 0 V = time < {ns(T_CLK_FAST - 1e-9)} ? v(cks1) : "
              f"(time < {ns(T_CLK_SLOW - 1e-9)} ? v(ckf) : v(cks2))")
    fast = (f"PWL(0 0 {ns(T_FAST_UP)} 0 {ns(T_FAST_UP + 0.1e-9)} {{vddd}} {ns(T_FAST_DOWN)} {{vddd}} "
            f"{ns(T_FAST_DOWN + 0.1e-9)} 0)")
    # the clock multiplexer switches only while both clocks are low, so the pin sees no glitch
    src = input_sources(rec) + SOURCES.format(clock=clocks, fast=fast)
    run = RUN.format(stop=f"{SLOW_STOP:.4e}", max_step="2n", out="fit_slow.txt")
    return frame("model fit: slow-mode record and mode changes", src + run)


def tone_deck(freq):
    """The transistors' sfdr_fast deck as the sign-off runs it, its tone moved to freq."""
    text = open(os.path.join(ROOT, "benches/sfdr_fast.sp")).read().split("\n", 1)[1]
    if text.count("1.875meg") != 2:
        raise ValueError("benches/sfdr_fast.sp: expected the 1.875meg tone on both inputs")
    text = text.replace("1.875meg", f"{freq:.6g}")
    keep = [l for l in text.splitlines(keepends=True)
            if not re.match(r"\s*\.include\s+(circuits/sampler.spice|benches/)", l)]
    return frame("model comparison: the sfdr_fast deck", "".join(keep))


def samples(path, times):
    d = wrdata.load(path)
    return (wrdata.held(d["time"], d["v(vop)"] - d["v(von)"], times),
            wrdata.held(d["time"], (d["v(vop)"] + d["v(von)"]) / 2, times))


STEP_TERMS = {"ks1": lambda x, s, v: s, "kxs": lambda x, s, v: x * s, "ks3": lambda x, s, v: s ** 3,
              "kv1": lambda x, s, v: v, "kxv": lambda x, s, v: x * v, "kxxv": lambda x, s, v: x * x * v,
              "kv3": lambda x, s, v: v ** 3}


def hold_change(rec, t_hold, t_sample, points=65):
    """d, the input's change from the hold instant to the sample, and m, its mean over that time."""
    d = rec.at(t_sample) - rec.at(t_hold)
    m = np.array([np.trapezoid(rec.at(t) - rec.at(a), t) / (b - a)
                  for a, b in zip(t_hold, t_sample) for t in [np.linspace(a, b, points)]])
    return d, m


def features(terms, steps, x, m, d, s, v):
    cubic = [x ** i * m ** j * d ** k for i, j, k in terms]
    return np.column_stack(cubic + [STEP_TERMS[name](x, s, v) for name in steps])


def fit_mode(terms, steps, rec, t_fall, t_sample, y, y_prev, ap_range):
    """Least-squares fit over the aperture delay; returns aperture, coefficients, rms, largest |d|."""

    def solve(ap):
        x = rec.at(t_fall + ap)
        d, m = hold_change(rec, t_fall + ap, t_sample)
        s = x - y_prev
        a = features(terms, steps, x, m, d, s, x - rec.at(t_fall + ap - LAG))
        w = 1 / np.sqrt(1 + (s / S_WEIGHT) ** 2)
        coef, *_ = linalg.lstsq(a * w[:, None], y * w)
        return coef, float(np.sqrt(np.mean((a @ coef - y) ** 2)))

    grid = np.linspace(*ap_range, 301)
    best = grid[np.argmin([solve(ap)[1] for ap in grid])]
    step = grid[1] - grid[0]
    res = optimize.minimize_scalar(lambda ap: solve(ap)[1], bounds=(best - step, best + step),
                                   method="bounded", options={"xatol": 1e-13})
    coef, rms = solve(res.x)
    d_max = float(np.abs(hold_change(rec, t_fall + res.x, t_sample)[0]).max())
    return float(res.x), coef, rms, d_max


def settle_time(ts, ys, t_edge, what, notes):
    """Wake or mode-change time in ns; a record that has not settled by its end gives its own length,
    a lower bound, and a note."""
    try:
        return wake.wake_time(ts, ys, t_edge, TOL) * 1e9
    except ValueError as exc:
        notes[f"{what}_not_settled"] = 1
        print(f"fit note: {what}: {exc}; the model takes the record's length, a lower bound")
        return (ts[-1] - t_edge) * 1e9


def fit_record(prefix, label, rec, path, period, rises, wake_idx, fit_idx, terms, steps, ap_range, params,
               notes):
    """Wake time, coefficients, aperture, d_max and output common mode of one mode from its record."""
    t_sample = st.rise_times(st.CLK_DELAY, period, rises)[1:] - st.SAMPLE_LEAD
    y, cm = samples(path, t_sample)
    params[f"{prefix}.wake_ns"] = settle_time(t_sample[wake_idx], y[wake_idx], T_EN, f"{label}_wake", notes)
    t_fall = st.fall_times(st.CLK_DELAY, period, rises - 1)[fit_idx]
    ap, coef, rms, params[f"{prefix}.d_max"] = fit_mode(terms, steps, rec, t_fall, t_sample[fit_idx],
                                                        y[fit_idx], y[fit_idx - 1], ap_range)
    params[f"{prefix}.aperture_ns"] = ap * 1e9
    params[f"{prefix}.cm"] = float(cm[fit_idx].mean())
    names = [f"{prefix}.c{i}{j}{k}" for i, j, k in terms] + [f"{prefix}.{n}" for n in steps]
    params.update(dict(zip(names, coef)))
    notes[f"{label}_rms_uv"] = rms * 1e6
    notes[f"{label}_samples"] = len(fit_idx)


def fit(dir_):
    """Parameters of both modes from the two fit records; returns {name: value} and fit notes."""
    params, notes = {"f.lag_ns": LAG * 1e9, "s.lag_ns": LAG * 1e9}, {}
    # fast: wake from the samples before rises 2 .. 12, fit on those whose track starts at rise 12
    fit_record("f", "fast", fast_record(SEED_FAST), os.path.join(dir_, "fit_fast.txt"), st.FAST_PERIOD,
               FAST_END + 1, slice(1, FAST_DC_END), np.arange(FAST_DC_END, FAST_END), TERMS_FAST,
               STEPS_FAST, (-10e-9, 10e-9), params, notes)
    fit_record("s", "slow", slow_record(SEED_SLOW), os.path.join(dir_, "fit_slow.txt"), st.SLOW_PERIOD,
               SLOW_RANDOM_END + 2, slice(0, SLOW_DC_END), np.arange(SLOW_DC_END, SLOW_RANDOM_END),
               TERMS_SLOW, STEPS_SLOW, (-40e-9, 20e-9), params, notes)

    # mode changes, timed from the fast pin's edges
    t_up = np.concatenate([[T_CLK_FAST - st.SAMPLE_LEAD + st.EDGE / 2],
                           st.rise_times(T_CLK_FAST, st.FAST_PERIOD, FAST_RUN_PERIODS + 1)[1:]
                           - st.SAMPLE_LEAD])
    y_up, _ = samples(os.path.join(dir_, "fit_slow.txt"), t_up)
    params["f.change_ns"] = settle_time(t_up, y_up, T_FAST_UP + 0.05e-9, "change_to_fast", notes)
    t_down = st.rise_times(T_CLK_SLOW, st.SLOW_PERIOD, SLOW_TAIL_PERIODS + 1)[1:] - st.SAMPLE_LEAD
    y_down, _ = samples(os.path.join(dir_, "fit_slow.txt"), t_down)
    params["s.change_ns"] = settle_time(t_down, y_down, T_FAST_DOWN + 0.05e-9, "change_to_slow", notes)
    return params, notes


SEED_FAST = 20261
SEED_SLOW = 20262


def write_params(path, params, corner, source):
    with open(path, "w") as f:
        f.write(f"# sampler model parameters at {corner}, generated by model/extract.py from {source}\n")
        for name in sorted(params, key=lambda n: (n[0], len(n), n)):
            f.write(f"{name} {params[name]:.9e}\n")


def build_model(dir_):
    """The model and its tone testbench compiled by Icarus into dir_; returns the vvp file."""
    vvp = os.path.join(dir_, "tone.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model/sampler.sv"),
                    os.path.join(ROOT, "model/tone_tb.sv")], check=True)
    return vvp


def run_model(vvp, params_file, freq, n, fast, out, t0=None):
    """The model in Icarus on a coherent full-scale tone, first sample at t0 (s) or else the
    testbench's 16 clk periods; returns the held samples."""
    first = [] if t0 is None else [f"+first_ns={t0 * 1e9:.4f}"]
    subprocess.run(["vvp", "-n", vvp, f"+model_params={params_file}", f"+freq={freq}", f"+n={n}",
                    f"+fast={fast}", f"+out={out}"] + first, check=True, stdout=subprocess.DEVNULL)
    d = np.loadtxt(out, ndmin=2)
    if d.shape != (n, 3) or not np.all(d[:, 2] == 1):
        raise ValueError(f"{out}: expected {n} valid model samples")
    return d[:, 1]


def simulate(dir_, chains):
    """Run each chain of decks in turn, the chains side by side, one ngspice thread each; raises if any
    deck fails. Two chains keep the bench at two threads, so that beside signoff's other runs it does
    not ask for more cores than it has."""
    names = [name for chain in chains for name in chain]

    def run_chain(chain):
        codes = {}
        for name, text in chain.items():
            # each deck is written as it starts, so that its file's time and its log's time bound its run
            with open(os.path.join(dir_, f"{name}.sp"), "w") as f:
                f.write(text)
            with open(os.path.join(dir_, f"{name}.log"), "w") as log:
                codes[name] = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=dir_, stdout=log,
                                             stderr=subprocess.STDOUT).returncode
        return codes

    with concurrent.futures.ThreadPoolExecutor(len(chains)) as pool:
        codes = {}
        for done in pool.map(run_chain, chains):
            codes.update(done)
    failed = [name for name in names if codes[name] != 0]
    for name in names:
        text = open(os.path.join(dir_, f"{name}.log")).read()
        if re.search(r"^\s*(Error|doAnalyses: TRAN:  Timestep too small)", text, re.M | re.I):
            failed.append(name)
    if failed:
        raise RuntimeError(f"ngspice failed: {', '.join(sorted(set(failed)))}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--no-sim", action="store_true", help="reuse the records already in --dir")
    ap.add_argument("--cycles", type=int, default=TONE["cycles"],
                    help="tone cycles in the 128 samples (15: the specification's 1.875 MHz)")
    a = ap.parse_args(argv)
    dir_ = os.path.abspath(a.dir)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    freq = a.cycles / TONE["n"] * 16e6

    if not a.no_sim:
        # the fit records one after the other (464 and 261 s at tt), beside the tone (666 s; signoff sim
        # model --corner tt on eb662c6, beside four other runs)
        simulate(dir_, [{"fit_fast": fast_deck(fast_record(SEED_FAST)),
                         "fit_slow": slow_deck(slow_record(SEED_SLOW))},
                        {"sfdr_fast": tone_deck(freq)}])
    params, notes = fit(dir_)
    params_file = os.path.join(dir_, "params.txt")
    write_params(params_file, params, corner, "the fit_fast and fit_slow runs")
    for name in sorted(params):
        print(f"parameter {name} {params[name]:.6g}")
    for name, value in notes.items():
        print(f"fit {name} {value:.4g}")

    t_tone = wrdata.sample_times(TONE["t0"], st.FAST_PERIOD, TONE["n"])
    y_tr, _ = samples(os.path.join(dir_, "out.txt"), t_tone)
    y_model = run_model(build_model(dir_), params_file, freq, TONE["n"], 1, os.path.join(dir_, "model_held.txt"),
                        TONE["t0"])
    np.savetxt(os.path.join(dir_, "held.txt"), np.column_stack([t_tone, y_tr, y_model]),
               header="time s, transistors V, model V")
    sfdr_tr = spectrum.sfdr_db(y_tr, a.cycles)
    sfdr_model = spectrum.sfdr_db(y_model, a.cycles)
    print(f"transistor_sfdr_db = {sfdr_tr:.3f}")
    print(f"sfdr_db = {sfdr_model:.3f}")
    print(f"sfdr_delta_db = {abs(sfdr_model - sfdr_tr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
