import math

import numpy as np
import pytest

from siblna_meas.twotone import available_dbm, im3_slope, intercept, line_dbm, mixing_frequencies, spectrum, tone_emf

F1, F2 = 666e6, 676e6
STEP = 2e-12


def cubic_response(amplitude, a1=6.0, a3=-20.0, offset=0.6, drift=1e5):
    t = np.arange(0, 300e-9 + STEP / 2, STEP)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 0.4))
    return t, offset + drift * t + a1 * x + a3 * x**3


def test_levels_and_tone_amplitudes_agree():
    assert available_dbm(tone_emf(-35.0)) == pytest.approx(-35.0)
    assert line_dbm(math.sqrt(2e-3 * 1e3)) == pytest.approx(0.0)


def test_mixing_products_of_third_order():
    frequencies = mixing_frequencies(F1, F2, 3)
    for f in (0.0, 10e6, 656e6, 666e6, 676e6, 686e6, 1332e6, 1998e6, 2028e6):
        assert any(abs(found - f) < 1 for found in frequencies)
    assert len(frequencies) == len(set(frequencies))


def test_intercept_of_a_cubic_matches_theory():
    a1, a3 = 6.0, -20.0
    amplitude = tone_emf(-40.0)
    t, v = cubic_response(amplitude, a1, a3)
    frequency, lines = spectrum(t, v, F1, F2, 100e-9, 300e-9)
    iip3, fundamental, products = intercept(-40.0, frequency, lines, F1, F2)
    expected = available_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert iip3 == pytest.approx(expected, abs=0.05)
    assert products[0] == pytest.approx(products[1], abs=0.05)


def test_im3_rises_three_times_as_fast():
    products = []
    for level in (-40.0, -35.0):
        t, v = cubic_response(tone_emf(level))
        frequency, lines = spectrum(t, v, F1, F2, 100e-9, 300e-9)
        products.append(intercept(level, frequency, lines, F1, F2)[2])
    assert im3_slope((-40.0, -35.0), products) == pytest.approx(3.0, abs=0.02)


def test_short_or_sparse_windows_are_refused():
    t, v = cubic_response(0.01)
    with pytest.raises(ValueError, match="two periods"):
        spectrum(t, v, F1, F2, 200e-9, 300e-9 + 50e-9)
    with pytest.raises(ValueError, match="sparse"):
        spectrum(t[::200], v[::200], F1, F2, 100e-9, 300e-9)
