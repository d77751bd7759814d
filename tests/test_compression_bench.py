import math

import numpy as np
import pytest

from bench.compression import compression_point, drift_db, drift_up_to, output_dbm, step_drift_db, steps
from measure.waves import MeasureError

F0 = 2.4e9
DWELL = 7e-9
LEVELS = [-20.0] + list(np.arange(-6.0, 10.01, 1.0))

# tanh stage into 50 ohm: voltage gain 4 from the EMF, 7 V saturation
GAIN = 4.0
V_SAT = 7.0


def emf(level_dbm):
    return np.sqrt(8 * 100.0 * 1e-3 * 10 ** (np.asarray(level_dbm) / 10))


def wave(levels=LEVELS, settle_ns=None):
    """A staircase run of the tanh stage. With settle_ns the gain starts each step 10% low."""
    edges = DWELL * np.arange(1, len(levels) + 1)
    t = np.linspace(0.0, edges[-1], int(edges[-1] * F0 * 40) + 1)
    index = np.minimum(np.searchsorted(edges, t, side="right"), len(levels) - 1)
    envelope = emf(np.asarray(levels)[index])
    gain = np.full_like(t, GAIN)
    if settle_ns:
        since = t - np.concatenate(([0.0], edges))[index]
        gain *= 1 - 0.1 * np.exp(-since / (settle_ns * 1e-9))
    amplitude = V_SAT * np.tanh(gain * envelope / V_SAT)
    return {"time": t, "v(rf_env)": envelope, "v(rf_load)": amplitude * np.sin(2 * np.pi * F0 * t)}


def gain_db(pin_dbm):
    load = V_SAT * math.tanh(GAIN * float(emf(pin_dbm)) / V_SAT)
    return 10 * math.log10(load**2 / 100 / 1e-3) - pin_dbm


def tanh_point():
    """(pin, pout) in dBm where the gain is 1 dB under that at -20 dBm, by bisection."""
    target = gain_db(-20.0) - 1
    low, high = -20.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if gain_db(middle) > target else (low, middle)
    return middle, middle + target


def test_p1db_of_a_tanh_stage_on_the_staircase():
    run = wave()
    pin, ends = steps(run)
    pout = output_dbm(run, ends)
    assert pin == pytest.approx(LEVELS, abs=1e-9)
    gain_ref, pin_1db, pout_1db = compression_point(pin, pout)
    # 16 V^2 into 50 ohm over 1/800 of the EMF squared, 0.008 dB compressed at -20 dBm
    assert gain_ref == pytest.approx(10 * math.log10(16 * 800 / 100) - 0.0076, abs=0.002)
    expected_pin, expected_pout = tanh_point()
    assert pin_1db == pytest.approx(expected_pin, abs=0.05)
    assert pout_1db == pytest.approx(expected_pout, abs=0.05)


def test_settled_steps_drift_little_and_slow_ones_more():
    run = wave()
    pin, ends = steps(run)
    assert drift_db(output_dbm(run, ends), output_dbm(run, ends, 8)) < 1e-3

    slow = wave(settle_ns=1.5)
    _, ends = steps(slow)
    drift = drift_db(output_dbm(slow, ends), output_dbm(slow, ends, 8))
    # never more than the gain's shortfall where the earlier window starts, 0.33 ns into the step
    start = DWELL - 16 / F0
    assert 0.01 < drift < -20 * math.log10(1 - 0.1 * math.exp(-start / 1.5e-9))


@pytest.mark.parametrize("late, early, expected", [
    ([1.0, 2.0, 3.0], [1.0, 1.7, 3.1], 0.3),
    ([1.0, 2.0, 3.0], [1.0, 2.1, 2.7], 0.3),
    ([1.0, 2.0, 3.0], [1.2, 2.0, 3.0], 0.2),
])
def test_drift_takes_the_largest_change_of_either_sign(late, early, expected):
    assert drift_db(late, early) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("late, early", [([1.0, 2.0], [1.0]), ([], []), ([1.0, math.nan], [1.0, 2.0])])
def test_drift_bad_input_raises(late, early):
    with pytest.raises(MeasureError):
        drift_db(late, early)


def test_staircase_under_the_top_drive_raises():
    with pytest.raises(MeasureError, match="stops at"):
        steps(wave(LEVELS[:-1]))



def test_step_drift_keeps_sign_and_order():
    # a rise and a fall in unequal amounts, in both orders
    assert step_drift_db([1.0, 2.0], [0.9, 2.2]) == pytest.approx([0.1, -0.2])
    assert step_drift_db([2.0, 1.0], [2.2, 0.9]) == pytest.approx([-0.2, 0.1])
    with pytest.raises(MeasureError):
        step_drift_db([1.0], [1.0, 2.0])


def test_drift_up_to_p1db_stops_at_the_step_past_it():
    pin = [-20.0, -6.0, -5.0, -4.0, -3.0]
    drifts = [0.01, -0.03, 0.02, 0.5, -0.9]
    # P1dB at -4.5 dBm: the -4 dBm step is the first at or past it
    assert drift_up_to(pin, drifts, -4.5) == pytest.approx(0.5)
    assert drift_up_to(pin, drifts, -5.5) == pytest.approx(0.03)
    # swapped, the larger drift of either sign still wins
    assert drift_up_to(pin, [-0.5, 0.03, 0.02, 0.5, 0.9], -6.0) == pytest.approx(0.5)
    # a crossing past the last step takes every step
    assert drift_up_to(pin, drifts, 0.0) == pytest.approx(0.9)
