"""Model fit: the hold-phase changes, the named terms and the least-squares fit on known answers."""
import numpy as np
import pytest

from model import extract, stimulus


def ramp_record(slope):
    rec = stimulus.Record(0.0)
    rec.t.append(1e-6)
    rec.v.append(slope * 1e-6)
    return rec


def random_record(seed, duration):
    times, values = stimulus.band_limited(np.random.default_rng(seed), duration, 1e-9, 6e6, 0.8)
    rec = stimulus.Record(0.0)
    rec.append(0.0, times, values)
    return rec


def synthetic(rec, coef, ap, n=80, settled=10):
    """Held samples of a model with known terms on rec, each step taken from the previous sample; the
    first `settled` samples hold DC levels, as the staircase's second samples do."""
    t_fall = 200e-9 + 62.5e-9 * np.arange(n)
    t_sample = t_fall + 30.7e-9
    x, d, v = extract.changes(rec, t_fall + ap, t_sample)
    x[:settled] = np.linspace(-0.9, 0.9, settled)
    d[:settled] = 0
    v[:settled] = 0
    y = np.zeros(n)
    prev = 0.0
    for k in range(n):
        step = x[k:k + 1] - prev if k >= settled else np.zeros(1)
        cols = extract.features(list(coef), x[k:k + 1], d[k:k + 1], step, v[k:k + 1])
        y[k] = x[k] + cols[0] @ np.array(list(coef.values()))
        prev = y[k]
    still = np.arange(n) < settled
    y_prev = np.r_[0.0, y[:-1]]
    y_prev[:settled] = x[:settled]
    return t_fall, t_sample, y, y_prev, still, x


class Levels:
    """rec, but holding the synthetic DC levels around the first hold edges."""

    def __init__(self, rec, t_fall, levels):
        self.rec, self.t_fall, self.levels = rec, t_fall, levels

    def at(self, t):
        t = np.asarray(t, dtype=float)
        out = self.rec.at(t)
        for tf, level in zip(self.t_fall, self.levels):
            out = np.where(np.abs(t - tf) < 3e-9, level, out)
        return out


def test_changes_of_a_ramp():
    x, d, v = extract.changes(ramp_record(2e6), np.array([100e-9]), np.array([130e-9]))
    assert x[0] == pytest.approx(0.2, rel=1e-9)
    assert d[0] == pytest.approx(0.06, rel=1e-9)
    assert v[0] == pytest.approx(0.02, rel=1e-9)


def test_clip_together_keeps_the_ratio():
    d, v = extract.clip_together([np.array([1.0, -0.2, 0.1]), np.array([0.5, -0.1, 0.3])], [0.5, 0.2])
    assert d == pytest.approx([0.4, -0.2, 1 / 15])
    assert v == pytest.approx([0.2, -0.1, 0.2])


def test_condition_of_known_columns():
    x = np.linspace(-1, 1, 41)
    assert extract.condition(np.column_stack([np.ones_like(x), x])) == pytest.approx(1.0)
    assert extract.condition(np.column_stack([x, x + 1e-6 * x ** 3])) > 1e5
    with pytest.raises(ValueError):
        extract.condition(np.column_stack([x, 0 * x]))


def known_fit(rec, coef, static, ap, n=80):
    t_fall, t_sample, y, y_prev, still, x = synthetic(rec, coef, ap, n)
    levels = Levels(rec, t_fall[still] + ap, x[still])
    dynamic = [t for t in coef if t not in static]
    return extract.fit_mode(static, dynamic, levels, t_fall, t_sample, y, y_prev, still, (-2e-9, 2e-9)), levels, t_fall, t_sample


def test_fit_recovers_every_fast_term_and_the_aperture():
    rec = random_record(3, 6e-6)
    coef = {"offset": 1e-4, "gain_error": -8e-4, "pedestal3": -2e-4, "pedestal5": 3e-5, "gain_vv": 2e-3,
            "gain_dd": 4e-4, "feedthrough1": 0.012, "feedthrough3": 5e-4, "settling1": 1e-5, "lag3": -6e-3}
    assert list(coef) == extract.STATIC["f"] + extract.DYNAMIC["f"]
    (ap, got, rms, reach, cond), levels, t_fall, t_sample = known_fit(rec, coef, extract.STATIC["f"], 0.4e-9)
    assert ap == pytest.approx(0.4e-9, abs=2e-12)
    for name, value in coef.items():
        assert got[name] == pytest.approx(value, rel=1e-3, abs=1e-8), name
    assert rms < 1e-9
    _, d, v = extract.changes(levels, t_fall[10:] + ap, t_sample[10:])
    assert reach["d_max"] == pytest.approx(np.abs(d).max())
    assert reach["v_max"] == pytest.approx(np.abs(v).max())
    assert 1 < cond < 1e3


def test_a_swapped_sign_is_not_hidden():
    rec = random_record(4, 4e-6)
    for sign in (1, -1):
        coef = {"offset": 0.0, "gain_error": 1e-3, "feedthrough1": sign * 0.01}
        (_, got, _, _, _), *_ = known_fit(rec, coef, ["offset", "gain_error"], 0.0, n=50)
        assert got["feedthrough1"] == pytest.approx(sign * 0.01, rel=1e-3)
        assert got["gain_error"] == pytest.approx(1e-3, rel=1e-3)


def fast_changes(seed):
    rec = extract.fast_record(seed)
    rises = extract.FAST_END + 1
    t_sample = stimulus.rise_times(stimulus.CLK_DELAY, stimulus.FAST_PERIOD, rises)[1:] - stimulus.SAMPLE_LEAD
    t_fall = stimulus.fall_times(stimulus.CLK_DELAY, stimulus.FAST_PERIOD, rises - 1)
    idx = np.arange(extract.FAST_DC_END, extract.FAST_END)
    x, d, v = extract.changes(rec, t_fall[idx], t_sample[idx])
    return rec, x, d, v, x - rec.at(t_fall[idx - 1])


@pytest.mark.parametrize("seeds", extract.SEEDS)
def test_fast_record_reaches_a_nyquist_tone(seeds):
    rec, x, d, v, s = fast_changes(seeds[0])
    slope = np.abs(np.diff(rec.v) / np.diff(rec.t)).max()
    # 1.8 Vpp differential at 7.25 MHz: 41 V/us at the zero crossing, 1.18 V over a 31 ns hold
    tone_slope = 2 * np.pi * 7.25e6 * 0.9
    tone_d = 1.8 * np.sin(np.pi * 7.25e6 * 30.7e-9)
    assert slope >= tone_slope
    assert np.abs(d).max() >= tone_d
    assert np.abs(v).max() >= tone_slope * 10e-9 * 0.95
    a = extract.features(extract.DYNAMIC["f"], x, d, s, v)
    assert extract.condition(a * extract.weights(d)[:, None]) < 1e2


def test_records_increase_in_time():
    for fast, slow in extract.SEEDS:
        for rec in (extract.fast_record(fast), extract.slow_record(slow)):
            assert np.all(np.diff(rec.t) > 0)
            assert np.abs(rec.v).max() <= 0.9 + 1e-12


def test_parameter_file_groups_every_term(tmp_path):
    params = {f"{p}.{n}": 1.0 for p in "fs" for n in extract.STATIC[p] + extract.DYNAMIC[p]}
    params.update({f"{p}.{n}": 2.0 for p in "fs" for n in
                   ("aperture_ns", "cm", "wake_ns", "change_ns", "d_max", "v_max", "lag_ns")})
    notes = {f"{m}_{k}": 1.0 for m in ("fast", "slow") for k in ("samples", "rms_uv", "condition")}
    path = tmp_path / "p.txt"
    extract.write_params(str(path), params, notes, "tt", "a test")
    lines = path.read_text().splitlines()
    assert "a test" in lines[0]
    assert sorted(l.split()[0] for l in lines if not l.startswith("#")) == sorted(params)
    params["f.stray"] = 0.0
    with pytest.raises(ValueError):
        extract.write_params(str(path), params, notes, "tt", "a test")


def test_unsettled_record_gives_its_length_and_a_note(capsys):
    ts = 100e-9 + 62.5e-9 * np.arange(8)
    ys = np.linspace(0, 0.1, 8)
    notes = {}
    got = extract.settle_time(ts, ys, 50e-9, "fast_wake", notes)
    assert got == pytest.approx((ts[-1] - 50e-9) * 1e9)
    assert notes == {"fast_wake_not_settled": 1}
    assert "lower bound" in capsys.readouterr().out


def test_sfdr_deck_needs_the_tone_on_both_inputs(monkeypatch, tmp_path):
    bad = tmp_path / "benches"
    bad.mkdir()
    (bad / "sfdr_fast.sp").write_text("title\nVsp sp 0 SIN(1.0 0.45 1.875meg)\nwrdata out.txt v(vop)\n")
    monkeypatch.setattr(extract, "ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        extract.tone_deck(1.125e6, "tone_9.txt")


def test_each_seed_writes_its_own_records(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    fast = extract.fast_deck(extract.fast_record(extract.SEEDS[1][0]), "fit_fast_seed1.txt")
    slow = extract.slow_deck(extract.slow_record(extract.SEEDS[1][1]), "fit_slow_seed1.txt")
    assert "wrdata fit_fast_seed1.txt" in fast and "fit_fast.txt" not in fast
    assert "wrdata fit_slow_seed1.txt" in slow and "fit_slow.txt" not in slow


def test_tone_deck_writes_its_own_record(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = extract.tone_deck(3.875e6, "tone_31.txt")
    assert "wrdata tone_31.txt" in text and "out.txt" not in text
    assert text.count("3.875e+06") == 2 and "1.875meg" not in text


DECK = """{title}
B1 a 0 V = pwl(time, 0, 0, 1e-9, 1)
R1 a b 1k
C1 b 0 1p
.tran 0.1n {stop}
.control
run
.endc
.end
"""


def test_chains_run_in_turn_and_time_each_deck(tmp_path):
    """A chain's second deck is written when the first ends, so that ci_time's deck-to-log span
    counts each deck's own run."""
    extract.simulate(str(tmp_path), [{"one": DECK.format(title="one", stop="20u"),
                                      "two": DECK.format(title="two", stop="1n")},
                                     {"three": DECK.format(title="three", stop="1n")}])
    mtime = lambda name: (tmp_path / name).stat().st_mtime
    assert mtime("two.sp") >= mtime("one.log")
    for name in ("one", "two", "three"):
        assert "Error" not in (tmp_path / f"{name}.log").read_text()


def test_a_failed_deck_in_a_chain_raises(tmp_path):
    with pytest.raises(RuntimeError, match="two"):
        extract.simulate(str(tmp_path), [{"one": DECK.format(title="one", stop="1n"),
                                          "two": "two\nR1 a 0 nosuchvalue\n.tran 1n 2n\n.end\n"}])
