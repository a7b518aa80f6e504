"""Hold drift probe: a clean hold, a known cubic drift, and a record with no hold edge."""
import numpy as np
import pytest

from measure import hold_drift

PERIOD, N, CYC = 62.5e-9, 64, 29
T0 = 0.5095e-6
FALL = 31.25e-9 + 10e-9 + 0.5e-9      # phc falls half a period after the clk rise at 10 ns, plus 0.5 ns
t = np.arange(0, T0 + N * PERIOD, 0.05e-9)
ts = T0 + PERIOD * np.arange(N)
f = CYC / N / PERIOD
x = lambda tt: 0.9 * np.sin(2 * np.pi * f * tt)
phase = np.where(((t - FALL) % PERIOD) < PERIOD / 2, 0.0, 3.3)  # low (hold) for half a period after each fall
hold_start = FALL + PERIOD * np.floor((t - FALL) / PERIOD)
in_hold = phase < 1.0


def record(drift):
    """Tracks the tone, holds its value at the hold edge plus drift(held value, time in hold)."""
    held = x(hold_start)
    return np.where(in_hold, held + drift(held, t - hold_start), x(t))


def test_clean_hold():
    out = hold_drift.drift(t, record(lambda h, dt: 0 * h), phase, ts, 3e-9, CYC)
    assert out["sfdr_edge_db"] > 200 and out["sfdr_sample_db"] > 200
    assert out["drift_tone_mv"] < 1e-9 and out["drift_spur_mv"] < 1e-9


def test_cubic_drift_known_answer():
    # 0.01 h^3 / V^2 grows linearly over the hold: at the sample, a third harmonic of 0.01 * 0.9^3 / 4
    # times the share of the hold reached (from 3 ns to the end, about 28/31.25)
    share = lambda dt: np.clip(dt / 30e-9, 0, 1)
    out = hold_drift.drift(t, record(lambda h, dt: 0.01 * h ** 3 * share(dt)), phase, ts, 3e-9, CYC)
    gained = share(PERIOD / 2 - 0.5e-9) - share(3e-9)
    third = 0.01 * 0.9 ** 3 / 4 * gained * 1e3
    assert out["drift_spur_mv"] == pytest.approx(third, rel=0.02)
    assert out["sfdr_sample_db"] < out["sfdr_edge_db"]


def test_twice_the_drift_is_6db_worse():
    share = lambda dt: np.clip(dt / 30e-9, 0, 1)
    one = hold_drift.drift(t, record(lambda h, dt: 0.01 * h ** 3 * share(dt)), phase, ts, 3e-9, CYC)
    two = hold_drift.drift(t, record(lambda h, dt: 0.02 * h ** 3 * share(dt)), phase, ts, 3e-9, CYC)
    assert one["sfdr_sample_db"] - two["sfdr_sample_db"] == pytest.approx(6.02, abs=0.1)


def test_no_hold_edge_fails():
    with pytest.raises(ValueError):
        hold_drift.drift(t, record(lambda h, dt: 0 * h), np.full(len(t), 3.3), ts, 3e-9, CYC)


# The track reading falls on a moving record, so its edge must not jitter with the time grid: phc
# ramps down over the last 0.2 ns of track and crosses half level exactly 0.1 ns before each fall.
ramped = 3.3 * np.where(in_hold, 0.0, np.clip((PERIOD - (t - FALL) % PERIOD) / 0.2e-9, 0, 1))


def test_track_error_and_edge_step_known_answers():
    # a cubic error while tracking (0.002 x^3) and a step at the edge of 0.004 h^3 in the held value
    track = lambda tt: x(tt) + 0.002 * x(tt) ** 3
    held = track(hold_start)
    rec = np.where(in_hold, held + 0.004 * held ** 3, track(t))
    out = hold_drift.drift(t, rec, ramped, ts, 3e-9, CYC)
    third = 0.002 * 0.9 ** 3 / 4
    fund = 0.9 + 0.75 * 0.002 * 0.9 ** 3
    assert out["sfdr_track_db"] == pytest.approx(20 * np.log10(fund / third), abs=0.3)
    # the step's third harmonic, with the track error's small share of the held amplitude
    assert out["step_spur_mv"] == pytest.approx(0.004 * fund ** 3 / 4 * 1e3, rel=0.03)
    assert out["sfdr_edge_db"] < out["sfdr_track_db"] - 3


def test_step_sign_shows_in_edge_sfdr():
    # a step that cancels the track error leaves the edge reading cleaner than the track reading
    track = lambda tt: x(tt) + 0.002 * x(tt) ** 3
    held = track(hold_start)
    rec = np.where(in_hold, held - 0.002 * held ** 3, track(t))
    out = hold_drift.drift(t, rec, ramped, ts, 3e-9, CYC)
    assert out["sfdr_edge_db"] > out["sfdr_track_db"] + 20


def test_garbled_record_fails(tmp_path):
    bad = tmp_path / "out.txt"
    bad.write_text("time v(xdut.hp) v(xdut.hn) v(xdut.xol.phc)\n0 1 1\n")
    with pytest.raises(ValueError):
        hold_drift.main(["--file", str(bad), "--t0", "0.5095e-6", "--period", "62.5e-9", "--cycles", "29"])
