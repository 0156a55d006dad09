import pytest

from siblna_meas.drift import gain_drift


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drift_and_worst_slope_may_come_from_different_cases(order):
    cases = [
        (27, -30, 15.8, 16.4),   # 0.6 dB over 57 C
        (-30, 85, 16.4, 15.1),   # 1.3 dB over 115 C, the largest drift
        (27, 85, 15.8, 15.1),    # 0.7 dB over 58 C, the steepest
    ][::order]
    drift = gain_drift(cases)
    assert drift.drift_db == pytest.approx(1.3)
    assert drift.drift_db_per_c == pytest.approx(0.7 / 58)
    assert drift.recal_step_c == pytest.approx(58 / 0.7)


def test_drift_sign_does_not_matter():
    rising = gain_drift([(85, -30, 15.0, 16.15)])
    falling = gain_drift([(-30, 85, 16.15, 15.0)])
    assert rising == pytest.approx(falling)
    assert rising.recal_step_c == pytest.approx(100.0)


def test_broken_cases_are_refused():
    with pytest.raises(ValueError, match="no drift case"):
        gain_drift([])
    with pytest.raises(ValueError, match="same 27 C"):
        gain_drift([(27, 27, 15.8, 15.9)])
    with pytest.raises(ValueError, match="not finite"):
        gain_drift([(27, 85, 15.8, float("nan"))])
    with pytest.raises(ValueError, match="did not take effect"):
        gain_drift([(27, 85, 15.8, 15.8), (27, -30, 15.8, 15.8)])
