"""Fit the sampler model at one corner and compare its fast-mode SFDR with the transistors'.

Run by signoff as the command benches `model`, `model_check` and `model_check_seeds`: ngspice runs of
the fit records at the corner that signoff gives (and of the sfdr_fast deck at one or more tones), a
least-squares fit of each mode's named terms, then the model in Icarus on the same tones.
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
LAG = 10e-9                             # v: the input's move over the last LAG of track
TONE = {"cycles": 15, "n": 128, "t0": 0.5095e-6}   # t0: the sfdr_fast post's first sample

# The held value is y = x + the sum of these terms, each a column of the fit. x is the input at the
# hold instant, d its change from there to the sample, s = x - p the step from the previous held value
# and v = x(t_hold) - x(t_hold - LAG) its move over the end of track. The halves are alike, so apart
# from the offset every term is odd in x, d, s and v together.
COLUMNS = {
    "offset": lambda x, d, s, v: np.ones_like(x),
    "gain_error": lambda x, d, s, v: x,
    "gain_vv": lambda x, d, s, v: x * v * v,
    "gain_dd": lambda x, d, s, v: x * d * d,
    "pedestal3": lambda x, d, s, v: x ** 3,
    "pedestal5": lambda x, d, s, v: x ** 5,
    "feedthrough1": lambda x, d, s, v: d,
    "feedthrough_xxd": lambda x, d, s, v: x * x * d,
    "feedthrough3": lambda x, d, s, v: d ** 3,
    "settling1": lambda x, d, s, v: s,
    "settling3": lambda x, d, s, v: s ** 3,
    "lag_xxv": lambda x, d, s, v: x * x * v,
    "lag3": lambda x, d, s, v: v ** 3,
}
# Two stages per mode. The static terms come from the staircase's settled samples alone, where d, s and
# v are zero; the dynamic terms and the aperture then fit what is left on the moving samples. In one
# stage the moving samples' residual (tens of uV near Nyquist) set the pedestal polynomial as well and
# moved the model's HD3 at 1.125 MHz by up to 13 dB. The aperture carries the linear lag: a term in v
# beside it, or one in the mean change over the hold beside d, raised the condition number tenfold and
# spread the low tones' SFDR by 5 dB between fits.
STATIC = {
    "f": ["offset", "gain_error", "pedestal3", "pedestal5"],
    "s": ["offset", "gain_error", "pedestal3"],
}
# The fast fit's gain terms in x v^2 and x d^2 carry the part of a low tone's HD3 near the phase of the
# static x^3's, which the transistors show and the staircase cannot. Terms in x^2 d, x^2 v and s^3
# fitted the records' residual near Nyquist instead: with them the model's SFDR at 1.875 MHz spread
# over 13.2 dB between three seeds at tt (refits of make model-seeds at tt).
DYNAMIC = {
    "f": ["gain_vv", "gain_dd", "feedthrough1", "feedthrough3", "settling1", "lag3"],
    "s": ["feedthrough1", "settling1"],
}

# The dynamic stage weighs each sample by 1 / sqrt(1 + (d / D_WEIGHT)^2), so that the residual near
# Nyquist does not swamp the few uV that set a low tone's HD3. 0.1 V in place of 0.3 V moved the four
# tones at tt by 0.2 to 0.6 dB.
D_WEIGHT = 0.3

# fast record, in clk periods from the first rise at 10 ns
FAST_DC_END = 10
FAST_STAIR_END = FAST_DC_END + 2 * len(LEVELS_FAST)
FAST_RANDOM = [(20, 5e6), (12, 9e6)]   # periods, cutoff
FAST_RANDOM_END = FAST_STAIR_END + sum(n for n, _ in FAST_RANDOM)
# A chirp to 8 MHz at 0.9 V reaches 45 V/us, beyond a full-scale 7.25 MHz tone's 41 V/us, without
# the kinks of a triangle, which no tone has and which the terms fit worst.
FAST_CHIRP = (20, 6.5e6, 8e6, 0.9)     # periods, start and stop frequency, peak
FAST_CHIRP_PHASES = 16
FAST_END = FAST_RANDOM_END + FAST_CHIRP[0]

# slow record: slow wake, levels, random, then the change to fast and back
SLOW_DC_END = 6
SLOW_STAIR_END = SLOW_DC_END + len(LEVELS_SLOW)
SLOW_RANDOM_END = SLOW_STAIR_END + 6
# The macro's mode pin moves as seq moves it: at a clk rise, after the clock has changed rate (seq takes
# the fast pin's edge through its synchroniser to the third rise). Each record switches it just after
# the second rise at the new rate, and the change times count from that edge.
T_CLK_FAST = 10e-9 + (SLOW_RANDOM_END + 1) * st.SLOW_PERIOD        # 9010 ns
T_FAST_UP = T_CLK_FAST + st.FAST_PERIOD + 1e-9                      # 9073.5 ns
FAST_RUN_PERIODS = 16
T_CLK_SLOW = T_CLK_FAST + FAST_RUN_PERIODS * st.FAST_PERIOD         # 10010 ns
T_FAST_DOWN = T_CLK_SLOW + st.SLOW_PERIOD + 1e-9                    # 10511 ns
SLOW_TAIL_PERIODS = 7
SLOW_STOP = T_CLK_SLOW + SLOW_TAIL_PERIODS * st.SLOW_PERIOD + 2e-9

# fit record seeds: one pair a fit, the first the model bench's
SEEDS = [(20261, 20262), (20263, 20264), (20265, 20266)]

SOURCES = """{clock}
Ven en_s 0 PWL(0 0 100n 0 100.1n {{vddd}})
Vmode mode_s 0 {fast}
Iref 0 iref PWL(0 0 100n 0 100.2n 10u)
Xdut vip vin vop von clk en mode iref ok vdda vddd 0 sampler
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
    r = FAST_STAIR_END
    for periods, cutoff in FAST_RANDOM:
        times, values = st.band_limited(rng, periods * st.FAST_PERIOD - 2e-9, 1e-9, cutoff, 0.85)
        rec.append(rise(r), times, values)
        r += periods
    # the chirp's start phase is the one that gives the largest change over a hold
    periods, f_start, f_stop, peak = FAST_CHIRP
    holds = st.fall_times(0.0, st.FAST_PERIOD, periods) - st.EDGE / 2 - 1e-9
    best = []
    for k in range(FAST_CHIRP_PHASES):
        times, values = st.chirp(periods * st.FAST_PERIOD - 2e-9, 1e-9, f_start, f_stop, peak,
                                 2 * np.pi * k / FAST_CHIRP_PHASES)
        reach = np.abs(np.interp(holds + st.FAST_PERIOD / 2 - st.SAMPLE_LEAD, times, values)
                       - np.interp(holds, times, values)).max()
        best.append((reach, k, times, values))
    _, _, times, values = max(best, key=lambda b: (b[0], -b[1]))
    rec.append(rise(r), times, values)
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


def fast_deck(rec, out="fit_fast.txt"):
    src = input_sources(rec) + SOURCES.format(
        clock="Vclk clk_s 0 PULSE(0 {vddd} 10n 100p 100p 31.15n 62.5n)", fast="{vddd}")
    run = RUN.format(stop=f"{rec.end():.4e}", max_step="1n", out=out)
    return frame("model fit: fast-mode record", src + run)


def slow_deck(rec, out="fit_slow.txt"):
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
    run = RUN.format(stop=f"{SLOW_STOP:.4e}", max_step="2n", out=out)
    return frame("model fit: slow-mode record and mode changes", src + run)


def tone_deck(freq, out):
    """The transistors' sfdr_fast deck as the sign-off runs it, its tone moved to freq, its record
    written to out."""
    text = open(os.path.join(ROOT, "benches/sfdr_fast.sp")).read().split("\n", 1)[1]
    if text.count("1.875meg") != 2 or text.count("wrdata out.txt") != 1:
        raise ValueError("benches/sfdr_fast.sp: expected the 1.875meg tone on both inputs and one wrdata out.txt")
    text = text.replace("1.875meg", f"{freq:.6g}").replace("wrdata out.txt", f"wrdata {out}")
    keep = [l for l in text.splitlines(keepends=True)
            if not re.match(r"\s*\.include\s+(circuits/sampler.spice|benches/)", l)]
    return frame("model comparison: the sfdr_fast deck", "".join(keep))


def samples(path, times):
    d = wrdata.load(path)
    return (wrdata.held(d["time"], d["v(vop)"] - d["v(von)"], times),
            wrdata.held(d["time"], (d["v(vop)"] + d["v(von)"]) / 2, times))


def changes(rec, t_hold, t_sample, lag=None):
    """x at the hold instant, its change d to the sample and its move v over the last `lag` (LAG) of
    track."""
    lag = LAG if lag is None else lag
    x = rec.at(t_hold)
    return x, rec.at(t_sample) - x, x - rec.at(t_hold - lag)


def clip_together(changes, reaches):
    """The change terms scaled by one factor, so that none passes its fitted reach and their ratio holds."""
    scale = np.ones_like(np.asarray(changes[0], dtype=float))
    for c, reach in zip(changes, reaches):
        scale = np.minimum(scale, reach / np.maximum(np.abs(c), 1e-30))
    return [c * scale for c in changes]


def weights(d):
    return 1 / np.sqrt(1 + (d / D_WEIGHT) ** 2)


def features(terms, x, d, s, v):
    return np.column_stack([COLUMNS[name](x, d, s, v) for name in terms])


def condition(a):
    """Condition number of a design matrix with each column scaled to unit length."""
    norms = np.linalg.norm(a, axis=0)
    if np.any(norms == 0):
        raise ValueError("a fit column is zero on this record")
    return float(np.linalg.cond(a / norms))


def fit_mode(static, dynamic, rec, t_fall, t_sample, y, y_prev, settled, ap_range):
    """Static terms by least squares of y - x on the settled samples, then the dynamic terms, weighted,
    on the others at the aperture delay that minimises their unweighted residual. Returns aperture, {term: coefficient},
    rms over every sample, the largest |d| and |v| (d_max, v_max) and the worse condition number."""
    x0 = rec.at(t_fall[settled])
    a0 = features(static, x0, 0 * x0, 0 * x0, 0 * x0)
    c0, *_ = linalg.lstsq(a0, y[settled] - x0)
    moving = ~settled

    def design(ap):
        x, d, v = changes(rec, t_fall[moving] + ap, t_sample[moving])
        target = y[moving] - x - features(static, x, 0 * x, 0 * x, 0 * x) @ c0
        return x, d, v, features(dynamic, x, d, x - y_prev[moving], v), target

    def solve(ap):
        _, d, _, a, target = design(ap)
        w = weights(d)
        coef, *_ = linalg.lstsq(a * w[:, None], target * w)
        return coef, float(np.sqrt(np.mean((a @ coef - target) ** 2)))

    grid = np.linspace(*ap_range, 301)
    best = grid[np.argmin([solve(ap)[1] for ap in grid])]
    step = grid[1] - grid[0]
    res = optimize.minimize_scalar(lambda ap: solve(ap)[1], bounds=(best - step, best + step),
                                   method="bounded", options={"xatol": 1e-13})
    coef, _ = solve(res.x)
    _, d, v, a, target = design(res.x)
    w = weights(d)
    residual = np.concatenate([a0 @ c0 + x0 - y[settled], a @ coef - target])
    terms = dict(zip(static, c0)) | dict(zip(dynamic, coef))
    reach = {"d_max": float(np.abs(d).max()), "v_max": float(np.abs(v).max())}
    return (float(res.x), terms, float(np.sqrt(np.mean(residual ** 2))), reach,
            max(condition(a0), condition(a * w[:, None])))


def settle_time(ts, ys, t_edge, what, notes):
    """Wake or mode-change time in ns; a record that has not settled by its end gives its own length,
    a lower bound, and a note."""
    try:
        return wake.wake_time(ts, ys, t_edge, TOL) * 1e9
    except ValueError as exc:
        notes[f"{what}_not_settled"] = 1
        print(f"fit note: {what}: {exc}; the model takes the record's length, a lower bound")
        return (ts[-1] - t_edge) * 1e9


def fit_record(prefix, label, rec, path, period, rises, wake_idx, fit_idx, settled_idx, ap_range, params,
               notes):
    """Wake time, terms, aperture, reach and output common mode of one mode from its record."""
    t_sample = st.rise_times(st.CLK_DELAY, period, rises)[1:] - st.SAMPLE_LEAD
    y, cm = samples(path, t_sample)
    params[f"{prefix}.wake_ns"] = settle_time(t_sample[wake_idx], y[wake_idx], T_EN, f"{label}_wake", notes)
    t_fall = st.fall_times(st.CLK_DELAY, period, rises - 1)[fit_idx]
    ap, terms, rms, reach, cond = fit_mode(STATIC[prefix], DYNAMIC[prefix], rec, t_fall, t_sample[fit_idx],
                                           y[fit_idx], y[fit_idx - 1], np.isin(fit_idx, settled_idx), ap_range)
    params[f"{prefix}.aperture_ns"] = ap * 1e9
    params.update({f"{prefix}.{k}": r for k, r in reach.items()})
    params[f"{prefix}.cm"] = float(cm[fit_idx].mean())
    params.update({f"{prefix}.{name}": value for name, value in terms.items()})
    notes[f"{label}_rms_uv"] = rms * 1e6
    notes[f"{label}_samples"] = len(fit_idx)
    notes[f"{label}_condition"] = cond


def fit(dir_, seeds=SEEDS[0], suffix=""):
    """Parameters of both modes from one pair of fit records; returns {name: value} and fit notes."""
    params, notes = {"f.lag_ns": LAG * 1e9, "s.lag_ns": LAG * 1e9}, {}
    fast_file = os.path.join(dir_, f"fit_fast{suffix}.txt")
    slow_file = os.path.join(dir_, f"fit_slow{suffix}.txt")
    # fast: wake from the samples before the staircase, fit on those whose track starts at its first rise
    # static terms from the second sample at each fast level and from every slow level
    fit_record("f", "fast", fast_record(seeds[0]), fast_file, st.FAST_PERIOD, FAST_END + 1,
               slice(1, FAST_DC_END), np.arange(FAST_DC_END, FAST_END),
               np.arange(FAST_DC_END + 1, FAST_STAIR_END, 2), (-2e-9, 2e-9), params, notes)
    fit_record("s", "slow", slow_record(seeds[1]), slow_file, st.SLOW_PERIOD, SLOW_RANDOM_END + 2,
               slice(0, SLOW_DC_END), np.arange(SLOW_DC_END, SLOW_RANDOM_END),
               np.arange(SLOW_DC_END, SLOW_STAIR_END), (-40e-9, 20e-9), params, notes)

    # mode changes, timed from the mode pin's edges
    t_up = np.concatenate([[T_CLK_FAST - st.SAMPLE_LEAD + st.EDGE / 2],
                           st.rise_times(T_CLK_FAST, st.FAST_PERIOD, FAST_RUN_PERIODS + 1)[1:]
                           - st.SAMPLE_LEAD])
    y_up, _ = samples(slow_file, t_up)
    params["f.change_ns"] = settle_time(t_up, y_up, T_FAST_UP + 0.05e-9, "change_to_fast", notes)
    t_down = st.rise_times(T_CLK_SLOW, st.SLOW_PERIOD, SLOW_TAIL_PERIODS + 1)[1:] - st.SAMPLE_LEAD
    y_down, _ = samples(slow_file, t_down)
    params["s.change_ns"] = settle_time(t_down, y_down, T_FAST_DOWN + 0.05e-9, "change_to_slow", notes)
    return params, notes


GROUPS = [("gain error", ["gain_error", "gain_vv", "gain_dd"]),
          ("pedestal polynomial", ["offset", "pedestal3", "pedestal5"]),
          ("hold feedthrough", ["feedthrough1", "feedthrough_xxd", "feedthrough3", "d_max"]),
          ("settling", ["settling1", "settling3"]),
          ("tracking lag", ["lag_xxv", "lag3", "lag_ns", "v_max"]),
          ("aperture delay", ["aperture_ns"]), ("output common mode", ["cm"]),
          ("wake and mode change", ["wake_ns", "change_ns"])]


def write_params(path, params, notes, corner, source):
    """The parameter file, grouped by term, each mode's group naming the record it was fitted from."""
    records = {"f": "fit_fast (mode changes: fit_slow)", "s": "fit_slow"}
    with open(path, "w") as f:
        f.write(f"# sampler model parameters at {corner}, generated by model/extract.py from {source}\n")
        for prefix, mode in (("f", "fast"), ("s", "slow")):
            f.write(f"# {mode} mode, from {records[prefix]}: {notes[f'{mode}_samples']} samples, residual "
                    f"{notes[f'{mode}_rms_uv']:.2f} uV rms, condition number {notes[f'{mode}_condition']:.1f}\n")
            for group, names in GROUPS:
                present = [n for n in names if f"{prefix}.{n}" in params]
                if present:
                    f.write(f"# {group}\n")
                for name in present:
                    f.write(f"{prefix}.{name} {params[f'{prefix}.{name}']:.9e}\n")
        extra = set(params) - {f"{p}.{n}" for p in "fs" for _, names in GROUPS for n in names}
        if extra:
            raise ValueError(f"parameters in no group: {sorted(extra)}")


def build_model(dir_):
    """The model and its tone testbench compiled by Icarus into dir_; returns the vvp file."""
    vvp = os.path.join(dir_, "tone.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model/sampler.sv"),
                    os.path.join(ROOT, "model/tone_tb.sv")], check=True)
    return vvp


def run_model(vvp, params_file, freq, n, fast, out, t0=None, step=None):
    """The model in Icarus on a coherent full-scale tone, first sample at t0 (s) or else the
    testbench's 16 clk periods, the input updated every step (s) or T/625; returns the held samples."""
    first = [] if t0 is None else [f"+first_ns={t0 * 1e9:.4f}"]
    first += [] if step is None else [f"+step_ns={step * 1e9:.6g}"]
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


def fit_and_report(dir_, corner, seeds, suffix, source):
    """Fit one pair of records, write its parameter file and print its figures; returns the file."""
    params, notes = fit(dir_, seeds, suffix)
    params_file = os.path.join(dir_, f"params{suffix}.txt")
    write_params(params_file, params, notes, corner, source)
    for name in sorted(params):
        print(f"parameter{suffix} {name} {params[name]:.6g}")
    for name, value in notes.items():
        print(f"fit{suffix} {name} {value:.4g}")
    for mode in ("fast", "slow"):
        # one figure for both modes, which signoff judges at its worst
        print(f"condition = {notes[f'{mode}_condition']:.2f}")
        print(f"fit_rms_{mode}_uv = {notes[f'{mode}_rms_uv']:.3f}")
    return params_file


def tone_name(cycles):
    return "" if cycles == TONE["cycles"] else f"_{cycles}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--no-sim", action="store_true", help="reuse the records already in --dir")
    ap.add_argument("--cycles", default=str(TONE["cycles"]),
                    help="tone cycles in the 128 samples, comma-separated (15: the specification's 1.875 MHz)")
    ap.add_argument("--seeds", type=int, default=1,
                    help="fit from this many pairs of records and print the spread of the model's SFDR "
                         "at 1.875 MHz; the transistors' tone is not run")
    a = ap.parse_args(argv)
    dir_ = os.path.abspath(a.dir)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    cycles = [int(c) for c in a.cycles.split(",")]
    if not 1 <= a.seeds <= len(SEEDS):
        ap.error(f"--seeds takes 1 to {len(SEEDS)}")
    pairs = SEEDS[:a.seeds]
    suffixes = [""] + [f"_seed{k}" for k in range(1, a.seeds)]
    tones = [] if a.seeds > 1 else cycles

    if not a.no_sim:
        # at most three ngspice runs at once: each pair of records one after the other, or with three
        # tones the two records in two chains, each followed by a tone, and the third tone alone
        records = [{f"fit_fast{sfx}": fast_deck(fast_record(fs), f"fit_fast{sfx}.txt"),
                    f"fit_slow{sfx}": slow_deck(slow_record(ss), f"fit_slow{sfx}.txt")}
                   for (fs, ss), sfx in zip(pairs, suffixes)]
        decks = {f"sfdr_fast{tone_name(c)}": tone_deck(c / TONE["n"] * 16e6, f"tone{tone_name(c)}.txt")
                 for c in tones}
        if len(decks) > 1:
            chains = [dict(list(records[0].items())[:1]), dict(list(records[0].items())[1:]), {}]
            for k, (name, text) in enumerate(decks.items()):
                chains[k % 3][name] = text
        else:
            chains = records + ([decks] if decks else [])
        simulate(dir_, [c for c in chains if c])

    vvp = build_model(dir_)
    t_tone = wrdata.sample_times(TONE["t0"], st.FAST_PERIOD, TONE["n"])
    results = []
    for seeds, sfx in zip(pairs, suffixes):
        params_file = fit_and_report(dir_, corner, seeds, sfx,
                                     f"the fit_fast{sfx} and fit_slow{sfx} runs (seeds {seeds[0]}, {seeds[1]})")
        if a.seeds > 1:
            y = run_model(vvp, params_file, TONE["cycles"] / TONE["n"] * 16e6, TONE["n"], 1,
                          os.path.join(dir_, f"model_held{sfx}.txt"), TONE["t0"])
            results.append(spectrum.sfdr_db(y, TONE["cycles"]))
            print(f"seed_pair_{len(results)}_sfdr_db = {results[-1]:.3f}")
    if a.seeds > 1:
        print(f"seed_sfdr_spread_db = {max(results) - min(results):.3f}")
        return 0

    params_file = os.path.join(dir_, "params.txt")
    for c in cycles:
        name = tone_name(c)
        freq = c / TONE["n"] * 16e6
        y_tr, _ = samples(os.path.join(dir_, f"tone{name}.txt"), t_tone)
        y_model = run_model(vvp, params_file, freq, TONE["n"], 1, os.path.join(dir_, f"model_held{name}.txt"),
                            TONE["t0"])
        np.savetxt(os.path.join(dir_, f"held{name}.txt"), np.column_stack([t_tone, y_tr, y_model]),
                   header=f"{freq / 1e6:.4f} MHz: time s, transistors V, model V")
        sfdr_tr = spectrum.sfdr_db(y_tr, c)
        sfdr_model = spectrum.sfdr_db(y_model, c)
        tag = name.replace("_", "_tone") if name else ""
        print(f"transistor_sfdr_db{tag} = {sfdr_tr:.3f}")
        print(f"sfdr_db{tag} = {sfdr_model:.3f}")
        print(f"sfdr_delta_db{tag} = {abs(sfdr_model - sfdr_tr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
