"""The model in Icarus: input history by time, valid at an edge of fast, parameter file checks."""
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

PARAMS = """# test parameters
f.aperture_ns -0.1
f.cm 1.7
f.wake_ns 160
f.change_ns 409
f.d_max 1.2
f.v_max 0.45
f.lag_ns 10
f.gain_error -8e-4
f.pedestal3 -2e-4
f.feedthrough1 6e-3
f.lag_xxv 0.01
f.lag3 -0.05
s.aperture_ns -3
s.cm 1.6
s.wake_ns 909
s.change_ns 409
s.d_max 0.3
s.v_max 0.05
s.lag_ns 10
"""


def build(tmp_path, bench):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/sampler.sv"), str(ROOT / bench)],
                   check=True)
    return vvp


def params(tmp_path, text=PARAMS):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def tone(tmp_path, vvp, path, step_ns, name):
    out = tmp_path / name
    subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", "+freq=1.875e6", "+n=16", "+fast=1",
                    f"+out={out}", f"+step_ns={step_ns}"], check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(out, ndmin=2)
    assert data.shape == (16, 3) and np.all(data[:, 2] == 1)
    return data[:, 1]


def test_input_updated_every_10_ps(tmp_path):
    """10 000 updates fall within 100 ns; a history kept by count ran out and read the input 0.3 mV
    off at the hold instant."""
    vvp = build(tmp_path, "model/tone_tb.sv")
    path = params(tmp_path)
    coarse = tone(tmp_path, vvp, path, 0.1, "coarse.txt")
    fine = tone(tmp_path, vvp, path, 0.01, "fine.txt")
    # the output moves only at input updates, so 0.1 ns steps leave a few uV against 0.01 ns
    assert np.abs(fine - coarse).max() < 1e-5
    assert np.abs(fine).max() > 0.5


def test_history_too_short_is_refused(tmp_path):
    vvp = build(tmp_path, "model/tone_tb.sv")
    path = params(tmp_path, PARAMS.replace("f.lag_ns 10", "f.lag_ns 60"))
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={path}", "+freq=1e6", "+n=4", "+fast=1",
                          f"+out={tmp_path / 'x.txt'}"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "out of range" in run.stdout


@pytest.mark.parametrize("text", [PARAMS + "f.c000 1e-5\n", PARAMS + "f.gain_error\n",
                                  PARAMS.replace("s.v_max 0.05\n", "")])
def test_garbled_parameter_file_stops(tmp_path, text):
    vvp = build(tmp_path, "model/tone_tb.sv")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params(tmp_path, text)}", "+freq=1e6",
                          "+n=4", "+fast=1", f"+out={tmp_path / 'x.txt'}"], capture_output=True, text=True)
    assert run.returncode != 0


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_valid_falls_at_an_edge_of_fast_inside_a_hold(tmp_path, edge):
    vvp = build(tmp_path, "tests/cases/fast_edge_tb.sv")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params(tmp_path)}", "+edge_ns=10"]
                         + (["+rise"] if edge == "rise" else []), capture_output=True, text=True, check=True)
    assert "valid before = 1" in run.stdout
    assert "valid after = 0" in run.stdout


def third_harmonic(tmp_path, vvp, text, name):
    out = tmp_path / name
    subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params(tmp_path, text)}", "+freq=1.875e6",
                    "+n=128", "+fast=1", f"+out={out}"], check=True, stdout=subprocess.DEVNULL)
    spectrum = np.fft.rfft(np.loadtxt(out, ndmin=2)[:, 1])
    return spectrum[45], spectrum[15]


@pytest.mark.parametrize("term, in_phase", [("gain_vv 0.05", True), ("gain_dd 0.01", True),
                                            ("feedthrough_xxd 0.01", False)])
def test_gain_terms_add_hd3_in_phase_with_x3(tmp_path, term, in_phase):
    """The gain terms are even in the input's motion, so on a tone their third harmonic lies near a static
    x^3's (x d^2 about 20 degrees off, since d is taken later than x); terms odd in the motion give it
    in quadrature."""
    vvp = build(tmp_path, "model/tone_tb.sv")
    base, fundamental = third_harmonic(tmp_path, vvp, PARAMS, "base.txt")
    cubic, _ = third_harmonic(tmp_path, vvp, PARAMS.replace("f.pedestal3 -2e-4", "f.pedestal3 -1.2e-3"),
                              "cubic.txt")
    added, _ = third_harmonic(tmp_path, vvp, PARAMS + f"f.{term}\n", "added.txt")
    reference = (cubic - base) / (fundamental / abs(fundamental)) ** 3
    change = (added - base) / (fundamental / abs(fundamental)) ** 3
    angle = abs(np.degrees(np.angle(change / reference)))
    angle = min(angle, 180 - angle)
    assert abs(change) > 1e-6
    assert angle < 30 if in_phase else angle > 60
