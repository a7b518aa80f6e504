"""Model fit: hold-phase changes and the least-squares fit on records with a known answer."""
import numpy as np
import pytest

from model import extract, stimulus


def ramp_record(slope):
    rec = stimulus.Record(0.0)
    rec.t.append(1e-6)
    rec.v.append(slope * 1e-6)
    return rec


def random_record(seed, duration):
    times, values = stimulus.band_limited(np.random.default_rng(seed), duration, 1e-9, 3e6, 0.8)
    rec = stimulus.Record(0.0)
    rec.append(0.0, times, values)
    return rec


def test_hold_change_of_a_ramp():
    rec = ramp_record(2e6)
    d, m = extract.hold_change(rec, np.array([100e-9]), np.array([130e-9]))
    assert d[0] == pytest.approx(0.06, rel=1e-9)
    assert m[0] == pytest.approx(0.03, rel=1e-6)


def test_fit_recovers_known_terms_and_aperture():
    rec = random_record(3, 6e-6)
    t_fall = 200e-9 + 62.5e-9 * np.arange(80)
    t_sample = t_fall + 30.7e-9
    ap = 0.4e-9
    x = rec.at(t_fall + ap)
    d, m = extract.hold_change(rec, t_fall + ap, t_sample)
    y = 1e-4 + 0.999 * x - 2e-4 * x ** 3 + 0.012 * d
    y_prev = np.r_[0.0, y[:-1]]
    terms = [(0, 0, 0), (1, 0, 0), (3, 0, 0), (0, 0, 1)]
    got_ap, coef, rms, d_max = extract.fit_mode(terms, [], rec, t_fall, t_sample, y, y_prev, (-2e-9, 2e-9))
    assert got_ap == pytest.approx(ap, abs=2e-12)
    assert coef == pytest.approx([1e-4, 0.999, -2e-4, 0.012], rel=1e-4, abs=1e-8)
    assert rms < 1e-9
    assert d_max == pytest.approx(np.abs(d).max())


def test_a_swapped_sign_is_not_hidden():
    # the same record with the coupling's sign flipped must give the flipped coefficient
    rec = random_record(4, 4e-6)
    t_fall = 200e-9 + 62.5e-9 * np.arange(50)
    t_sample = t_fall + 30.7e-9
    x = rec.at(t_fall)
    d, _ = extract.hold_change(rec, t_fall, t_sample)
    terms = [(1, 0, 0), (0, 0, 1)]
    for sign in (1, -1):
        y = x + sign * 0.01 * d
        _, coef, _, _ = extract.fit_mode(terms, [], rec, t_fall, t_sample, y, np.r_[0, y[:-1]], (-1e-9, 1e-9))
        assert coef[1] == pytest.approx(sign * 0.01, rel=1e-3)


def test_records_increase_in_time():
    for rec in (extract.fast_record(extract.SEED_FAST), extract.slow_record(extract.SEED_SLOW)):
        assert np.all(np.diff(rec.t) > 0)
        assert np.abs(rec.v).max() <= 0.9 + 1e-12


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
    (bad / "sfdr_fast.sp").write_text("title\nVsp sp 0 SIN(1.0 0.45 1.875meg)\n")
    monkeypatch.setattr(extract, "ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        extract.tone_deck(1.125e6)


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
