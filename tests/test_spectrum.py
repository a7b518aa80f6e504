"""SFDR measurement: known answers, a spur on either side of the tone, a garbled record."""
import numpy as np
import pytest

from measure import spectrum

N, CYC = 128, 15
n = np.arange(N)


def tone(a3_dbc, a2_dbc=None):
    x = 0.9 * np.sin(2 * np.pi * CYC * n / N)
    x += 0.9 * 10 ** (a3_dbc / 20) * np.sin(2 * np.pi * 3 * CYC * n / N + 0.3)
    if a2_dbc is not None:
        x += 0.9 * 10 ** (a2_dbc / 20) * np.cos(2 * np.pi * 2 * CYC * n / N)
    return x


def test_known_third_harmonic():
    assert spectrum.sfdr_db(tone(-66.0), CYC) == pytest.approx(66.0, abs=0.01)


def test_factor_two_amplitude_moves_6db():
    assert spectrum.sfdr_db(tone(-66.0 + 6.02), CYC) == pytest.approx(59.98, abs=0.02)


def test_worst_spur_in_either_order():
    # the larger spur decides, whichever harmonic holds it
    assert spectrum.sfdr_db(tone(-70.0, -62.0), CYC) == pytest.approx(62.0, abs=0.05)
    assert spectrum.sfdr_db(tone(-62.0, -70.0), CYC) == pytest.approx(62.0, abs=0.05)


def test_offset_is_not_a_spur():
    assert spectrum.sfdr_db(tone(-66.0) + 0.3, CYC) == pytest.approx(66.0, abs=0.01)


def test_wrong_bin_fails():
    with pytest.raises(ValueError):
        spectrum.sfdr_db(tone(-66.0), 7)


def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.sfdr_db([1.0, 2.0], 1)


def test_cycles_from_a_deck_parameter():
    assert spectrum.whole_cycles("29.0") == 29
    assert spectrum.whole_cycles("7") == 7
    with pytest.raises(Exception):
        spectrum.whole_cycles("7.5")
    with pytest.raises(Exception):
        spectrum.whole_cycles("seven")
