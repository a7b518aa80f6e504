"""Ready check: the worst held error over the samples taken while ready is high."""
import pathlib

import numpy as np
import pytest

from measure import ready

CASES = pathlib.Path(__file__).parent / "cases"
T = 62.5e-9
VDDD = 1.2
ts = 509.5e-9 + T * np.arange(12)
SETTLED = 0.81


def test_worst_ready_sample_known_answer():
    y = np.full(len(ts), SETTLED)
    y[3] += 5e-3  # ready still low here
    y[6] -= 0.7e-3
    flags = np.arange(len(ts)) >= 5
    assert ready.ready_error(y, flags) == pytest.approx(0.7e-3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.4e-3, -1.1e-3), (-1.1e-3, 0.4e-3)])
def test_worst_of_unequal_errors_either_order(first, second):
    y = np.full(len(ts), SETTLED)
    y[6], y[7] = SETTLED + first, SETTLED + second
    flags = np.arange(len(ts)) >= 5
    assert ready.ready_error(y, flags) == pytest.approx(1.1e-3, rel=1e-6)


def test_settled_is_mean_of_last_four():
    y = np.full(len(ts), SETTLED)
    y[-4:] += [0.2e-3, -0.2e-3, 0.6e-3, 0.2e-3]  # mean 0.2 mV
    flags = np.zeros(len(ts), dtype=bool)
    flags[5] = True
    assert ready.ready_error(y, flags) == pytest.approx(0.2e-3, rel=1e-6)


def test_never_ready_fails():
    with pytest.raises(ValueError):
        ready.ready_error(np.full(len(ts), SETTLED), np.zeros(len(ts), dtype=bool))


def test_one_reading_per_sample():
    with pytest.raises(ValueError):
        ready.ready_error(np.full(len(ts), SETTLED), np.ones(len(ts) - 1, dtype=bool))


def record(t_rise, t_fall=None):
    """A ready waveform with 100 ps edges on a 10 ps grid."""
    t = np.arange(0, 1.3e-6, 10e-12)
    v = VDDD * np.clip((t - t_rise) / 100e-12, 0, 1)
    if t_fall is not None:
        v *= np.clip(1 - (t - t_fall) / 100e-12, 0, 1)
    return t, v


def test_ready_read_at_sample_instant():
    # ready rises 0.16 ns after the clk edge at 822.5 ns: the sample 0.5 ns before that edge is not ready
    t, v = record(822.66e-9)
    flags = ready.ready_at(t, v, ts, VDDD)
    assert list(np.nonzero(flags)[0]) == [6, 7, 8, 9, 10, 11]


def test_ready_fall_clears_later_samples():
    t, v = record(822.66e-9, 950.2e-9)
    flags = ready.ready_at(t, v, ts, VDDD)
    assert list(np.nonzero(flags)[0]) == [6, 7]


def test_ready_between_levels_fails():
    t, v = record(822.66e-9)
    with pytest.raises(ValueError):
        ready.ready_at(t, 0.5 * v, ts, VDDD)


def write_record(path, with_ready=True):
    t = np.arange(0, 1.6e-6, 0.25e-9)
    diff = np.where(t < 700e-9, 0.5, SETTLED)
    diff = diff + np.where((t > 900e-9) & (t < 947.5e-9), 5e-3, 0.0)  # the last sample before ready
    diff = diff + np.where((t > 1009e-9) & (t < 1010e-9), 1.3e-3, 0.0)  # the first sample with ready
    columns = [t, 1.0 + diff / 2, 1.0 - diff / 2]
    names = ["time", "v(vop)", "v(von)"]
    if with_ready:
        columns.append(np.where(t > 947.7e-9, VDDD, 0.0))
        names.append("v(ready)")
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            f.write(" " + " ".join(f"{x:.9e}" for x in row) + "\n")


ARGS = ["--t0", "509.5e-9", "--period", "62.5e-9", "--n", "16", "--vddd", "1.2"]


def test_main_prints_figure(tmp_path, capsys):
    write_record(tmp_path / "out.txt")
    assert ready.main(["--file", str(tmp_path / "out.txt"), *ARGS]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(1.3, rel=1e-3)


def test_main_with_two_clock_periods(tmp_path, capsys):
    write_record(tmp_path / "out.txt")
    args = ["--t0", "509.5e-9", "--period", "437.5e-9", "--n", "2", "--t0", "1009.5e-9", "--period", "62.5e-9", "--n", "8", "--vddd", "1.2"]
    assert ready.main(["--file", str(tmp_path / "out.txt"), *args]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(1.3, rel=1e-3)


def test_main_without_ready_fails(tmp_path, capsys):
    write_record(tmp_path / "out.txt", with_ready=False)
    with pytest.raises(ValueError):
        ready.main(["--file", str(tmp_path / "out.txt"), *ARGS])
    assert "ready_error_mv" not in capsys.readouterr().out


def test_main_garbled_file_fails(capsys):
    with pytest.raises(ValueError):
        ready.main(["--file", str(CASES / "wrdata_garbled.txt"), *ARGS])
    assert "ready_error_mv" not in capsys.readouterr().out


def test_main_samples_outside_record_fail(tmp_path):
    write_record(tmp_path / "out.txt")
    with pytest.raises(ValueError):
        ready.main(["--file", str(tmp_path / "out.txt"), "--t0", "509.5e-9", "--period", "62.5e-9", "--n", "20", "--vddd", "1.2"])
