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
