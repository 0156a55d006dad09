import numpy as np
import pytest

from siblna_meas.settle import cycle_mean, window_drift

CLOCK = 100e-9
TONE = 1 / 666e6


def uneven_time(stop, seed=5):
    generator = np.random.default_rng(seed)
    steps = TONE / 30 * generator.uniform(0.2, 1.8, size=int(stop / TONE * 32))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def ripple(t):
    # clock feedthrough with harmonics, and a tone with its second harmonic
    clock = 2e-3 * np.sign(np.sin(2 * np.pi * t / CLOCK)) + 1e-3 * np.cos(6 * np.pi * t / CLOCK)
    tone = 50e-3 * np.sin(2 * np.pi * t / TONE + 0.4) + 5e-3 * np.cos(4 * np.pi * t / TONE)
    return clock + tone


def test_cycle_mean_removes_clock_and_tone_ripple():
    t = uneven_time(600e-9)
    level = 0.87 + ripple(t)
    assert cycle_mean(t, level, 120e-9, (CLOCK, TONE)) == pytest.approx(0.87, abs=2e-5)
    # a clock period alone leaves part of the tone
    assert abs(cycle_mean(t, level, 120e-9, (CLOCK,)) - 0.87) > 1e-4


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_drift_of_a_ramp_is_its_change_across_the_window(slope):
    t = uneven_time(800e-9)
    v = 1.43 + slope * t + ripple(t)
    assert window_drift(t, v, 100e-9, 500e-9, (CLOCK, TONE)) == pytest.approx(slope * 400e-9, rel=0.02)


def test_settled_level_has_no_drift():
    t = uneven_time(800e-9)
    v = 1.43 + 0.2 * np.exp(-t / 20e-9) + ripple(t)
    assert abs(window_drift(t, v, 300e-9, 700e-9, (CLOCK, TONE))) < 2e-5


def test_windows_outside_or_too_short_are_refused():
    t = uneven_time(500e-9)
    v = ripple(t)
    with pytest.raises(ValueError, match="not within"):
        window_drift(t, v, 300e-9, 600e-9, (CLOCK,))
    with pytest.raises(ValueError, match="shorter than two cycles"):
        window_drift(t, v, 100e-9, 250e-9, (CLOCK, TONE))
    with pytest.raises(ValueError, match="positive period"):
        cycle_mean(t, v, 0.0, ())


def test_garbled_signal_is_refused():
    t = uneven_time(500e-9)
    v = ripple(t)
    v[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        cycle_mean(t, v, 0.0, (CLOCK,))
    with pytest.raises(ValueError, match="equal length"):
        cycle_mean(t, v[:-1], 0.0, (CLOCK,))
    with pytest.raises(ValueError, match="monotonic"):
        cycle_mean(t[::-1], ripple(t), 0.0, (CLOCK,))
