import numpy as np
import pytest

from measure.recovery import cycle_mean, excursion, recovery_time
from measure.waves import MeasureError

PERIOD = 1 / 2.4e9
T_EVENT = 5e-9


def grid(stop=40e-9, step=3e-12, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, size=int(2 * stop / step)))))
    return t[t < stop]


# an offset that jumps 50 mV at the event and decays with 4 ns, under 0.3 V of RF
def offset(t):
    return 0.8 + np.where(t < T_EVENT, 0.0, 0.05 * np.exp(-(t - T_EVENT) / 4e-9))


def with_rf(t):
    return offset(t) + 0.3 * np.sin(2 * np.pi * t / PERIOD + 0.4)


# cycle mean

def test_cycle_mean_removes_the_rf():
    t = grid()
    centre, mean = cycle_mean(t, with_rf(t), PERIOD)
    assert centre[0] >= PERIOD / 2 and centre[-1] <= t[-1] - PERIOD / 2
    far = np.abs(centre - T_EVENT) > PERIOD
    # a decay of 4 ns bends by under 0.1% over one period
    assert np.allclose(mean[far], offset(centre[far]), atol=2e-5)


def test_cycle_mean_of_a_constant_and_a_ramp():
    t = grid(10e-9)
    _, mean = cycle_mean(t, np.full_like(t, 1.25), PERIOD)
    assert np.allclose(mean, 1.25, atol=1e-12)
    centre, mean = cycle_mean(t, 2e8 * t, PERIOD)
    assert np.allclose(mean, 2e8 * centre, atol=1e-9)


def test_cycle_mean_needs_a_record_and_a_period():
    t = grid(10e-9)
    with pytest.raises(MeasureError):
        cycle_mean(t, with_rf(t), 0.0)
    with pytest.raises(MeasureError):
        cycle_mean(t[:100], with_rf(t[:100]), PERIOD)
    with pytest.raises(MeasureError):
        cycle_mean(t, with_rf(t)[:-1], PERIOD)
    y = with_rf(t)
    y[40] = np.nan
    with pytest.raises(MeasureError):
        cycle_mean(t, y, PERIOD)
    with pytest.raises(MeasureError):
        cycle_mean(t, ["a"] * len(t), PERIOD)


# excursion

def test_excursion_keeps_its_sign():
    t = grid()
    assert excursion(t, offset(t), T_EVENT, 0.8) == pytest.approx(0.05, abs=1e-4)
    assert excursion(t, 1.6 - offset(t), T_EVENT, 0.8) == pytest.approx(-0.05, abs=1e-4)


def test_excursion_picks_the_larger_of_both_signs_in_either_order():
    t = np.linspace(0, 10e-9, 1001)
    up_first = np.where(t < 4e-9, 0.0, np.where(t < 6e-9, 0.03, -0.07))
    down_first = np.where(t < 4e-9, 0.0, np.where(t < 6e-9, -0.07, 0.03))
    assert excursion(t, up_first, 2e-9, 0.0) == pytest.approx(-0.07)
    assert excursion(t, down_first, 2e-9, 0.0) == pytest.approx(-0.07)
    assert excursion(t, -up_first, 2e-9, 0.0) == pytest.approx(0.07)


def test_excursion_ignores_what_comes_before_the_event():
    t = np.linspace(0, 10e-9, 1001)
    y = np.where(t < 2e-9, 0.5, 0.01)
    assert excursion(t, y, 3e-9, 0.0) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        excursion(t, y, 11e-9, 0.0)


# recovery

def test_recovery_from_an_exponential():
    t = grid()
    # 50 mV decaying with 4 ns reaches 2 mV after 4 ns * ln(25)
    expected = 4e-9 * np.log(25.0)
    elapsed, settled = recovery_time(t, offset(t), T_EVENT, 2e-3, 0.8)
    assert settled
    assert elapsed == pytest.approx(expected, abs=5e-12)
    elapsed, _ = recovery_time(t, 1.6 - offset(t), T_EVENT, 2e-3, 0.8)
    assert elapsed == pytest.approx(expected, abs=5e-12)


def test_recovery_that_never_comes_gives_the_record():
    t = grid()
    elapsed, settled = recovery_time(t, offset(t), T_EVENT, 2e-3, 0.7)
    assert not settled
    assert elapsed == pytest.approx(t[-1] - T_EVENT)


def test_recovery_refuses_bad_input():
    t = grid()
    with pytest.raises(MeasureError):
        recovery_time(t, offset(t), T_EVENT, 0.0, 0.8)
    with pytest.raises(MeasureError):
        recovery_time(t, offset(t), 50e-9, 2e-3, 0.8)
    with pytest.raises(MeasureError):
        recovery_time(t[::-1], offset(t), T_EVENT, 2e-3, 0.8)
    with pytest.raises(MeasureError):
        recovery_time(t, offset(t), T_EVENT, 2e-3, float("nan"))
