import numpy as np
import pytest

import lanemeas as lm


def square(period=1e-9, rise=100e-12, cycles=4, step=1e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / rise, 0, 1), value)
    return time, value


def test_crossings_known_edges():
    time, value = square()
    rises = lm.crossings(time, value, 0.5, "rise")
    falls = lm.crossings(time, value, 0.5, "fall")
    assert np.allclose(rises[:3], [50e-12, 1.05e-9, 2.05e-9], atol=1e-13)
    assert np.allclose(falls[:3], [550e-12, 1.55e-9, 2.55e-9], atol=1e-13)


def test_crossings_bad_input():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


def test_sample_and_range():
    assert lm.sample([0, 1, 2], [0, 2, 4], [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(lm.MeasureError):
        lm.sample([0, 1, 2], [0, 2, 4], [3.0])


def test_eye_height_worst_in_both_orders():
    assert lm.eye_height([0.30, 0.20, -0.25, -0.10], [1, 1, 0, 0]) == pytest.approx(0.30)
    assert lm.eye_height([0.20, 0.30, -0.10, -0.25], [1, 1, 0, 0]) == pytest.approx(0.30)
    assert lm.eye_height([-0.10, 0.25, -0.2, 0.2], [0, 1, 0, 1]) == pytest.approx(0.30)
    with pytest.raises(lm.MeasureError):
        lm.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(lm.MeasureError):
        lm.eye_height([0.1], [1, 0])


def test_full_and_side_levels():
    bits = [0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0]
    levels = [-0.25, -0.25, -0.20, 0.18, 0.25, 0.22, -0.1, 0.1, 0.2, -0.15, -0.25]
    one, zero = lm.full_levels(levels, bits)
    assert one == pytest.approx(0.25)
    assert zero == pytest.approx(-0.25)
    early, late = lm.side_levels(levels, bits)
    # earlier neighbour alone differs at 3, 7 and 9, later neighbour alone at 2, 5 and 8
    assert early == pytest.approx((0.18 + 0.10 + 0.15) / 3)
    assert late == pytest.approx((0.20 + 0.22 + 0.20) / 3)


def test_window_offset_sign():
    bits = [0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 0]
    late_window = [-0.25, -0.125, 0.25, 0.25, 0.125, -0.25, -0.25, -0.125, 0.25, 0.125, -0.25, -0.25]
    # a late window halves the bits before a transition: offset = 575/2 * 0.125 / 0.25
    assert lm.window_offset_ps(late_window, bits, 575) == pytest.approx(143.75)
    early_window = [-0.25, -0.25, 0.125, 0.25, 0.25, -0.125, -0.25, -0.25, 0.125, 0.25, -0.125, -0.25]
    assert lm.window_offset_ps(early_window, bits, 575) == pytest.approx(-143.75)


def test_energy_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert lm.energy(time, current, 1.8, 2e-9, 7e-9) == pytest.approx(1.8e-11)
    with pytest.raises(lm.MeasureError):
        lm.energy(time, current, 1.8, 5e-9, 11e-9)


def late_clock_errors(data):
    # a late window loses the level of every bit whose later neighbour differs
    return [1 if n + 1 >= len(data) or data[n + 1] == data[n] else 0 for n in range(len(data))]


def early_clock_errors(data):
    return [1 if n == 0 or data[n - 1] == data[n] else 0 for n in range(len(data))]


def test_truth_table_directions():
    import prbs
    data = prbs.prbs7(1000).tolist()
    early, late = lm.pd_updates(data, late_clock_errors(data))
    assert early == 0
    assert late / (len(data) - 3) == pytest.approx(0.5, abs=0.02)
    early, late = lm.pd_updates(data, early_clock_errors(data))
    assert late == 0
    assert early / (len(data) - 3) == pytest.approx(0.5, abs=0.02)
    centred = [1] * len(data)
    assert lm.pd_updates(data, centred) == (0, 0)


def test_truth_table_rows():
    # D(n-2..n+1) = 0 0 0 1 with E(n-1), E(n) = 1 0: late at n = 2
    assert lm.pd_updates([0, 0, 0, 1], [1, 1, 0, 1]) == (0, 1)
    # D(n-2..n) = 1 0 0 with E = 0 1: early at n = 2
    assert lm.pd_updates([1, 0, 0, 0], [1, 0, 1, 1]) == (1, 0)


def test_error_bits():
    # full one: both samplers 1; full zero: both 0; lost level: +error 0, -error 1
    assert lm.error_bits([1, 0, 0], [1, 0, 1]).tolist() == [1, 1, 0]
    with pytest.raises(lm.MeasureError):
        lm.error_bits([1, 0], [1])


def test_pd_figures_worst_in_both_orders():
    runs = [(40, 2, 100, "early"), (1, 45, 100, "late")]
    rate, right = lm.pd_figures(runs)
    assert rate == pytest.approx(0.42)
    assert right == pytest.approx(100 * 40 / 42)
    rate2, right2 = lm.pd_figures(runs[::-1])
    assert (rate2, right2) == (rate, right)
    # the direction decides which count is right
    assert lm.pd_figures([(2, 40, 100, "early")])[1] == pytest.approx(100 * 2 / 42)
    with pytest.raises(lm.MeasureError):
        lm.pd_figures([])
    with pytest.raises(lm.MeasureError):
        lm.pd_updates([0, 1, 0], [1, 1, 1])


def test_threshold_known_value_and_order():
    levels = np.linspace(-0.3, 0.3, 61)
    decisions = (levels > 0.105).astype(int)
    found, misplaced = lm.threshold(levels, decisions)
    assert found == pytest.approx(0.105, abs=0.006)
    assert misplaced == 0
    shuffled = np.random.default_rng(1).permutation(61)
    assert lm.threshold(levels[shuffled], decisions[shuffled]) == (found, 0)
    # a negative threshold keeps its sign
    assert lm.threshold(levels, (levels > -0.2).astype(int))[0] == pytest.approx(-0.2, abs=0.006)


def test_threshold_noisy_and_bad_inputs():
    levels = np.linspace(-0.1, 0.1, 21)
    decisions = (levels > 0.0).astype(int)
    decisions[9] = 1
    found, misplaced = lm.threshold(levels, decisions)
    assert abs(found) <= 0.011 and misplaced == 1
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, np.ones(21, dtype=int))
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, decisions[:5])
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, np.full(21, 2))
    # a decision that falls with level has no 0-to-1 threshold inside the sweep
    with pytest.raises(lm.MeasureError):
        lm.threshold(levels, (levels < 0.0).astype(int))
