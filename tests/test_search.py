import numpy as np
import pytest

from siblna_meas.search import (code_error_lsb, code_from_bits, code_runs, cycles_to_done, first_rise,
                                leg_bias_error, logic_level, sweep_decisions, sweep_reference, values_before_ends)

VDD = 1.8


def test_code_bits_are_lsb_first():
    assert code_from_bits([VDD, 0, 0, 0, 0, 0], VDD) == 1
    assert code_from_bits([0, 0, 0, 0, 0, VDD], VDD) == 32
    assert code_from_bits([1.3, 0.5, VDD, 0.02, 1.79, 0], VDD) == 0b010101


def test_undecided_bit_is_refused():
    with pytest.raises(ValueError, match="CODE3"):
        code_from_bits([0, 0, 0, 0.9, 0, 0], VDD)
    with pytest.raises(ValueError, match="expected 6"):
        code_from_bits([0] * 5, VDD)


def test_reference_is_last_code_below_threshold():
    assert sweep_reference([0] * 38 + [1] * 26) == 37
    assert sweep_reference([1] * 64) == 0
    assert sweep_reference([0] * 64) == 63
    assert sweep_reference([0] * 10 + [1] + [0] * 5 + [1] * 48) == 15


def test_reference_needs_64_binary_decisions():
    with pytest.raises(ValueError, match="64"):
        sweep_reference([0] * 63)
    with pytest.raises(ValueError, match="0 or 1"):
        sweep_reference([0] * 63 + [2])


def test_code_error_both_ways():
    assert code_error_lsb(40, 37) == 3
    assert code_error_lsb(37, 40) == 3


def test_cycles_round_up_with_tolerance():
    period = 100e-9
    assert cycles_to_done(300e-9, 1000e-9, period) == 7
    assert cycles_to_done(300e-9, 1000e-9 + 1e-15, period) == 7
    assert cycles_to_done(300e-9, 1001e-9, period) == 8
    with pytest.raises(ValueError):
        cycles_to_done(1000e-9, 300e-9, period)


def test_logic_level_refuses_the_middle_and_nan():
    assert logic_level(0.54, VDD, "CMP") == 0
    assert logic_level(1.26, VDD, "CMP") == 1
    for voltage in (0.9, 0.55, float("nan")):
        with pytest.raises(ValueError, match="CMP"):
            logic_level(voltage, VDD, "CMP")


def test_first_rise_interpolates_the_crossing():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert first_rise(t, v, 0.9, "DONE") == pytest.approx(1.5e-9)
    # a signal that starts high rises where it comes back up
    assert first_rise(t, np.array([1.8, 0, 0, 1.8, 1.8]), 0.9, "DONE") == pytest.approx(2.5e-9)
    with pytest.raises(ValueError, match="DONE never rises"):
        first_rise(t, np.zeros(5), 0.9, "DONE")


def stepped_codes(codes, hold, edge=0.2e-9, points=20):
    """CODE pin voltages holding each code for hold, with edges that pass through other codes."""
    times, bits = [], []
    for index, code in enumerate(codes):
        start = index * hold
        for t in np.linspace(start + edge, start + hold, points):
            times.append(t)
            bits.append([VDD * ((code >> bit) & 1) for bit in range(6)])
        if index + 1 < len(codes):
            # mid edge: half the bits undecided, then a passing code for 50 ps
            times.append(start + hold + 0.05e-9)
            bits.append([VDD / 2] * 3 + [0.0] * 3)
            times.append(start + hold + 0.1e-9)
            bits.append([VDD] * 6)
    return np.array(times), np.array(bits).T


def test_code_runs_skip_edges_and_passing_codes():
    t, bits = stepped_codes([0, 1, 2, 3, 62], 200e-9)
    runs = code_runs(t, bits, VDD, 50e-9)
    assert [code for code, _, _ in runs] == [0, 1, 2, 3, 62]
    assert runs[1][1] == pytest.approx(200.2e-9)
    assert runs[1][2] == pytest.approx(400e-9)


def test_code_runs_need_six_bits():
    with pytest.raises(ValueError, match="6 bit vectors"):
        code_runs(np.arange(4.0), np.zeros((5, 4)), VDD, 1.0)


def test_values_before_ends_sample_the_end_of_each_hold():
    t = np.linspace(0, 400e-9, 401)
    ramp = t * 1e6
    runs = [(0, 0.0, 200e-9), (1, 200e-9, 400e-9)]
    assert values_before_ends(t, ramp, runs, 2e-9) == pytest.approx([0.198, 0.398])
    with pytest.raises(ValueError, match="guard"):
        values_before_ends(t, ramp, [(0, 0.0, 1e-9)], 2e-9)


def test_sweep_decisions_from_cmp_levels():
    voltages = [0.01] * 20 + [1.79] * 44
    decisions = sweep_decisions(voltages, VDD)
    assert sweep_reference(decisions) == 19
    assert sweep_reference(sweep_decisions(voltages[::-1], VDD)) == 63
    with pytest.raises(ValueError, match="CMP at code 7"):
        sweep_decisions(voltages[:7] + [0.9] + voltages[8:], VDD)
    with pytest.raises(ValueError, match="64"):
        sweep_decisions(voltages[:63], VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_leg_bias_error_takes_the_worst_code_either_sign(order):
    vb = np.array([0.85, 0.90, 0.95])
    vga = (vb + np.array([0.036, 0.036 - 0.004, 0.036 + 0.012]))[::order]
    vgb = (vb - np.array([0.036, 0.036, 0.036]))[::order]
    assert leg_bias_error(vga, vgb, vb[::order]) == pytest.approx(0.006)
    assert leg_bias_error(vgb - 0.02, vgb - 0.02, vb[::order] - 0.036) == pytest.approx(0.02)
    with pytest.raises(ValueError, match="equal length"):
        leg_bias_error(vga, vgb[:2], vb)
    with pytest.raises(ValueError, match="not finite"):
        leg_bias_error(vga, vgb, np.array([0.85, np.nan, 0.95]))
