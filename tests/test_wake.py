"""Wake time: first sample within tolerance, later ones staying within."""
import numpy as np
import pytest

from measure import wake

T = 62.5e-9
ts = 0.5e-6 + T * np.arange(40) + 30e-9
TEN = 0.5e-6


def settling(tau):
    return 0.81 * (1 - np.exp(-(ts - TEN) / tau))


def test_exponential_known_answer():
    tau = 100e-9
    y = settling(tau)
    # |y - 0.81| < 1.76 mV once exp(-t/tau) < 1.76e-3/0.81, t > 614 ns; the next sample instant counts
    w = wake.wake_time(ts, y, TEN, 1.76e-3)
    t_need = tau * np.log(0.81 / 1.76e-3)
    assert t_need <= w < t_need + T


def test_slower_wake_is_longer():
    assert wake.wake_time(ts, settling(200e-9), TEN, 1.76e-3) > wake.wake_time(ts, settling(100e-9), TEN, 1.76e-3)


def test_late_excursion_resets():
    y = np.full(len(ts), 0.81)
    y[20] += 5e-3  # a sample that leaves the band after entering it
    w = wake.wake_time(ts, y, TEN, 1.76e-3)
    assert w == pytest.approx(ts[21] - TEN)


def test_unsettled_record_fails():
    with pytest.raises(ValueError):
        wake.wake_time(ts, 0.81 * (ts - TEN) / 1e-6, TEN, 1.76e-3)


def test_no_samples_after_enable_fails():
    with pytest.raises(ValueError):
        wake.wake_time(ts, settling(1e-7), ts[-1] + 1e-9, 1.76e-3)


def test_hold_edges_half_a_period_before_the_read():
    holds = wake.hold_edges([509.5e-9, 2009.5e-9], [500e-9, 62.5e-9], [2, 2])
    expect = np.array([260.05e-9, 760.05e-9, 1978.8e-9, 2041.3e-9])
    assert np.allclose(holds, expect, atol=1e-12)


def test_held_after_skips_a_sample_held_before_the_edge(tmp_path, capsys):
    # a record already settled: the sample read 9.45 ns after the edge was held before it
    t = np.linspace(0, 5e-6, 5001)
    y = np.full(len(t), 0.81)
    f = tmp_path / "out.txt"
    np.savetxt(f, np.column_stack([t, y / 2, -y / 2]), header="time v(vop) v(von)", comments="")
    args = ["--file", str(f), "--t0", "509.5e-9", "--period", "500e-9", "--n", "9", "--ten", "1500.05e-9"]
    wake.main(args)
    assert capsys.readouterr().out.strip() == "wake_ns = 9.45"
    wake.main(args + ["--held-after"])
    assert capsys.readouterr().out.strip() == "wake_ns = 509.45"
