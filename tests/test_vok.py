"""vok_tr post: trip points, collapse delay and currents from a synthetic record."""
import numpy as np
import pytest

from measure import vok, wrdata

VDDD = 1.2
VDD = 3.3
RISE = 2.3
FALL = 2.1


def vdda_wave(t):
    knots = [(0, 0), (1e-6, 0), (2e-6, VDD), (4e-6, VDD), (4.1e-6, 0), (5.1e-6, 0), (6.1e-6, VDD),
             (8e-6, VDD), (44e-6, 0), (45e-6, 0), (81e-6, VDD), (90e-6, VDD), (90.1e-6, 0), (91e-6, 0)]
    kt, kv = zip(*knots)
    return np.interp(t, kt, kv)


def record(rise=RISE, fall=FALL, delay=60e-9, glitch=None, ion=0.8e-6, ipd=2e-9):
    """ok as an ideal comparator with hysteresis on vdda, low 20 ns after en falls at 83 us until 20 ns after it rises at 87 us, late by delay after
    the fast falls; glitch = (t0, t1) adds a pulse of ok."""
    t = np.arange(0, 91e-6, 2e-9)
    v = vdda_wave(t)
    ok = np.zeros_like(t)
    state = False
    for i, x in enumerate(v):
        state = x > rise or (state and x > fall)
        ok[i] = state
    for start in (4.0e-6, 90.0e-6):
        ok[(t >= start) & (t < start + delay)] = 1
        ok[(t >= start + delay) & (t < start + 200e-9)] = 0
    ok[(t >= 83.02e-6) & (t < 87.02e-6)] = 0
    if glitch:
        ok[(t >= glitch[0]) & (t < glitch[1])] = 1
    on = (t >= 82e-6) & (t <= 83e-6)
    pd = (t >= 85e-6) & (t <= 87e-6)
    ia = np.where(on, 0.75 * ion, np.where(pd, 0.5 * ipd, 0.0))
    idd = np.where(on, 0.25 * ion, np.where(pd, 0.5 * ipd, 0.0))
    return {"time": t, "v(vdda)": v, "v(ok)": VDDD * ok, "v(vddd)": np.full_like(t, VDDD),
            "i(vma)": ia, "i(vmd)": idd, "v(xdut.okb)": VDDD * (1 - ok)}


def test_known_trips_delay_and_currents():
    f = vok.figures(record())
    assert f["trip_rise_v"] == pytest.approx(RISE, abs=0.005)
    assert f["trip_fall_v"] == pytest.approx(FALL, abs=0.005)
    assert f["trip_high_v"] == pytest.approx(RISE, abs=0.005)
    assert f["trip_low_v"] == pytest.approx(FALL, abs=0.005)
    assert f["collapse_delay_ns"] == pytest.approx(60, abs=3)
    assert f["ion_ua"] == pytest.approx(0.8, rel=0.01)
    assert f["ipd_na"] == pytest.approx(2.0, rel=0.01)
    assert f["ok_glitches"] == 0
    assert f["en_off_ns"] == pytest.approx(20, abs=3)
    assert f["en_on_ns"] == pytest.approx(20, abs=3)
    # vdda passes 2.3 V 0.697 us into each 1 us ramp
    assert f["late_rise_us"] == pytest.approx(0.697, abs=0.005)


@pytest.mark.parametrize("kick, expected", [(-0.3, 0.3), (VDDD + 0.05, 0.05)])
def test_lv_excess_either_side(kick, expected):
    d = record()
    okb = d["v(xdut.okb)"]
    okb[np.argmin(abs(d["time"] - 83.02e-6))] = kick
    assert vok.figures(d)["lv_over_rail_v"] == pytest.approx(expected, abs=1e-6)


def test_lv_within_rails_reads_zero():
    assert vok.figures(record())["lv_over_rail_v"] == 0


def test_rise_and_fall_not_swapped():
    f = vok.figures(record(rise=2.0, fall=1.0))
    assert f["trip_rise_v"] == pytest.approx(2.0, abs=0.005)
    assert f["trip_fall_v"] == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("first, second", [(40e-9, 120e-9), (120e-9, 40e-9)])
def test_worst_delay_of_both_falls(first, second):
    d = record(delay=0)
    t = d["time"]
    ok = d["v(ok)"] / VDDD
    for start, delay in ((4.0e-6, first), (90.0e-6, second)):
        ok[(t >= start) & (t < start + delay)] = 1
    d["v(ok)"] = VDDD * ok
    assert vok.figures(d)["collapse_delay_ns"] == pytest.approx(120, abs=3)


@pytest.mark.parametrize("glitch", [(0.02e-6, 0.05e-6), (0.6e-6, 0.7e-6)])
def test_glitch_while_vdda_absent_is_counted_and_lowers_trip_low(glitch):
    f = vok.figures(record(glitch=glitch))
    assert f["ok_glitches"] == 2
    assert f["trip_low_v"] == pytest.approx(0.0, abs=0.01)


def test_missing_edge_fails():
    d = record()
    d["v(ok)"] = np.zeros_like(d["time"])
    with pytest.raises(ValueError):
        vok.figures(d)


def test_missing_column_fails():
    d = record()
    del d["i(vmd)"]
    with pytest.raises(ValueError):
        vok.figures(d)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(vdda) v(ok)\n0 0 0\n1e-9 abc 0\n")
    with pytest.raises(ValueError):
        vok.main(["--file", str(path)])


def test_main_prints_figures(tmp_path, capsys):
    d = record()
    names = list(d)
    path = tmp_path / "out.txt"
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([d[n] for n in names]))
    assert wrdata.load(path)["v(ok)"].max() == pytest.approx(VDDD)
    assert vok.main(["--file", str(path)]) == 0
    out = capsys.readouterr().out
    assert "trip_rise_v = 2.3" in out and "ok_glitches = 0" in out
