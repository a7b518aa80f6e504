"""Reading ngspice's wrdata files: good, empty, ragged and garbled files."""
import pathlib

import numpy as np
import pytest

from measure import wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_columns():
    d = wrdata.load(CASES / "wrdata_good.txt")
    assert list(d) == ["time", "v(vop)", "v(von)"]
    assert d["v(vop)"][1] == pytest.approx(2.1)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_ragged.txt", "wrdata_garbled.txt", "wrdata_nan.txt"])
def test_bad_files_fail(name):
    with pytest.raises(ValueError):
        wrdata.load(CASES / name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        wrdata.load(CASES / "no_such_file.txt")


def test_sample_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        wrdata.held(t, t, [2e-6])


def test_sample_grid_joins_two_periods():
    times = wrdata.sample_grid([509.5e-9, 2009.5e-9], [500e-9, 62.5e-9], [3, 2])
    assert np.allclose(times, [509.5e-9, 1009.5e-9, 1509.5e-9, 2009.5e-9, 2072e-9], rtol=0, atol=1e-15)


@pytest.mark.parametrize("t0s, periods, ns", [
    ([509.5e-9, 1.2e-6], [500e-9, 62.5e-9], [3, 2]),  # overlapping runs
    ([2009.5e-9, 509.5e-9], [62.5e-9, 500e-9], [2, 3]),  # out of order
    ([509.5e-9, 2009.5e-9], [500e-9], [3, 2]),  # a period missing
])
def test_sample_grid_bad_runs_fail(t0s, periods, ns):
    with pytest.raises(ValueError):
        wrdata.sample_grid(t0s, periods, ns)
