import shutil
from pathlib import Path

import numpy as np
import pytest

from siblna_meas import rf, spice
from siblna_meas.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def own_rollett(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, abs(delta)


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex).transpose(2, 0, 1)


# gain and match

FREQUENCY = np.array([100e6, 470e6, 600e6, 862e6, 1.5e9])


@pytest.mark.parametrize("order", [1, -1])
def test_gain_db_picks_band_extremes(order):
    inside = np.array([14.0, 15.0, 17.0])[::order]
    gain = np.concatenate([[30.0], inside, [-5.0]])
    vin = np.full(5, 0.5 * np.exp(0.3j))
    vout = vin * 10 ** (gain / 20) * np.exp(-2.0j)
    assert rf.gain_db(FREQUENCY, vout, vin) == pytest.approx((14.0, 17.0))


def test_gain_db_needs_points_in_band():
    with pytest.raises(ValueError, match="no frequency point"):
        rf.gain_db(np.array([1e6, 2e6]), np.ones(2), np.ones(2))


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_within_band_with_its_frequency(order):
    inside = np.array([-20.0, -12.0, -9.0])[::order]
    s11 = 10 ** (np.concatenate([[-1.0], inside, [-0.5]]) / 20) * np.exp(1j)
    worst, frequency = rf.s11_max(FREQUENCY, s11)
    assert worst == pytest.approx(-9.0)
    assert frequency == (862e6 if order == 1 else 470e6)


def test_s11_max_refuses_unequal_vectors():
    with pytest.raises(ValueError, match="equal length"):
        rf.s11_max(FREQUENCY, np.full(4, 0.1))


def test_gain_at_a_swept_point():
    frequency = np.array([470e6, 666e6, 862e6])
    vin = np.array([0.5, 0.5j, -0.5])
    vout = vin * np.array([1.0, 10 ** (16 / 20), 2.0]) * np.exp(-1j)
    assert rf.gain_at_db(frequency, vout, vin, 666e6) == pytest.approx(16.0)
    assert rf.gain_at_db(frequency, vin, vout, 666e6) == pytest.approx(-16.0)
    assert rf.gain_at_db(frequency, vout, vin, 862e6) == pytest.approx(20 * np.log10(2))


def test_gain_at_refuses_a_missing_point_or_input():
    frequency = np.array([470e6, 666e6, 862e6])
    with pytest.raises(ValueError, match="not a swept point"):
        rf.gain_at_db(frequency, np.ones(3), np.ones(3), 660e6)
    with pytest.raises(ValueError, match="input voltage is zero"):
        rf.gain_at_db(frequency, np.ones(3), np.array([1.0, 0.0, 1.0]), 666e6)
    with pytest.raises(ValueError, match="equal length"):
        rf.gain_at_db(frequency, np.ones(2), np.ones(3), 666e6)


# stability

def test_rollett_matched_attenuator():
    a = 10 ** (-3 / 20)
    s = two_port([0, 0], [a, a], [a, a], [0, 0])
    k_min, _, delta_max, _ = rf.rollett([1e8, 1e9], s)
    assert k_min == pytest.approx((1 + a**4) / (2 * a**2))
    assert delta_max == pytest.approx(a**2)


def test_rollett_unstable_two_port():
    s = two_port([0.9], [0.2], [3.0], [0.9])
    k_min, _, delta_max, _ = rf.rollett([5e8], s)
    assert k_min == pytest.approx((1 - 0.81 - 0.81 + 0.21**2) / (2 * 0.6))
    assert k_min < 1
    assert delta_max == pytest.approx(0.21)


@pytest.mark.parametrize("order", [1, -1])
def test_rollett_worst_point_at_either_end(order):
    s = two_port([0.9, 0.1, 0.0][::order], [0.2, 0.1, 0.05][::order], [3.0, 2.0, 1.0][::order], [0.9, 0.1, 0.0][::order])
    k, delta = own_rollett(s)
    k_min, k_frequency, delta_max, delta_frequency = rf.rollett([1e8, 5e8, 1e9], s)
    assert k_min == pytest.approx(k.min())
    assert delta_max == pytest.approx(delta.max())
    assert k_min == pytest.approx(-0.5759 / 1.2)
    assert k_frequency == delta_frequency == (1e8 if order == 1 else 1e9)


def test_rollett_agrees_with_own_formula():
    generator = np.random.default_rng(7)
    s = (generator.normal(size=(20, 2, 2)) + 1j * generator.normal(size=(20, 2, 2))) * 0.6
    frequency = np.linspace(1e8, 2e9, 20)
    k, delta = own_rollett(s)
    worst = rf.rollett(frequency, s)
    assert (worst.k_min, worst.delta_max) == pytest.approx((k.min(), delta.max()))
    assert (worst.k_min_frequency, worst.delta_max_frequency) == (frequency[k.argmin()], frequency[delta.argmax()])
    band = (470e6, 862e6)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    worst = rf.rollett(frequency, s, band=band)
    assert (worst.k_min, worst.delta_max) == pytest.approx((k[inside].min(), delta[inside].max()))


# ngspice sp output

def test_s_from_ngspice_orders_ports():
    n = 3
    vectors = {"S_1_1": np.full(n, 0.11), "s_1_2": np.full(n, 0.12), "s_2_1": np.full(n, 0.21), "s_2_2": np.full(n, 0.22)}
    s = rf.s_from_ngspice(vectors)
    assert s.shape == (3, 2, 2)
    assert np.allclose(s[1], [[0.11, 0.12], [0.21, 0.22]])
    del vectors["s_2_1"]
    with pytest.raises(SpiceError, match="s_2_1"):
        rf.s_from_ngspice(vectors)


def test_attenuator_from_stored_sp_raw():
    vectors, _ = spice.read_raw(CASES / "attenuator_sp_raw.txt")
    s = rf.s_from_ngspice(vectors)
    a = abs(s[0, 1, 0])
    assert 20 * np.log10(a) == pytest.approx(-3.0, abs=0.01)
    k_min, _, delta_max, _ = rf.rollett(vectors["frequency"], s)
    assert k_min == pytest.approx((1 + a**4) / (2 * a**2), rel=1e-6)
    assert delta_max == pytest.approx(a**2, rel=1e-6)
    assert rf.s11_max(vectors["frequency"], s[:, 0, 0], band=(1e6, 1e9))[0] < -80


def test_attenuator_through_ngspice(tmp_path):
    shutil.copy(CASES / "attenuator_sp.cir", tmp_path)
    spice.run("attenuator_sp.cir", tmp_path)
    vectors, _ = spice.read_raw(tmp_path / "attenuator_sp_raw.txt")
    k_min, _, delta_max, _ = rf.rollett(vectors["frequency"], rf.s_from_ngspice(vectors))
    assert k_min == pytest.approx(1.2482, abs=1e-3)
    assert delta_max == pytest.approx(0.5012, abs=1e-3)


def test_across_load_takes_the_die_ground_off():
    vectors = {"v(rfout)": np.array([1.0 + 1j, 3.0]), "v(vss)": np.array([0.25j, 1.0])}
    assert np.allclose(rf.across_load(vectors), [1.0 + 0.75j, 2.0])
    assert np.allclose(rf.across_load({"v(a)": np.array([2.0]), "v(vss)": np.array([0.5])}, "v(a)"), [1.5])
    with pytest.raises(ValueError):
        rf.across_load({"v(rfout)": np.array([1.0])})
