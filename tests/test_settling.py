import math

import numpy as np
import pytest

from measure.settling import settle_time, worst_settle
from measure.waves import MeasureError

# ring-down: 100 mV at 2.4 GHz decaying with 1 ns, judged at 1 mV
AMPLITUDE = 0.1
TAU = 1e-9
OMEGA = 2 * np.pi * 2.4e9
TOLERANCE = 1e-3
T_EVENT = 2e-9


def ring(t):
    elapsed = np.maximum(t - T_EVENT, 0.0)
    ringing = AMPLITUDE * np.exp(-elapsed / TAU) * np.cos(OMEGA * elapsed)
    return np.where(t < T_EVENT, 0.3, ringing)


def last_exit():
    """When |ring| last falls through the tolerance, from the formula."""
    envelope_end = T_EVENT + TAU * math.log(AMPLITUDE / TOLERANCE)
    t = np.linspace(T_EVENT, envelope_end, 200001)
    k = np.flatnonzero(np.abs(ring(t)) > TOLERANCE)[-1]
    low, high = t[k], t[k + 1]
    for _ in range(100):
        middle = 0.5 * (low + high)
        if abs(float(ring(middle))) > TOLERANCE:
            low = middle
        else:
            high = middle
    return middle


def uneven_grid(stop, step=4e-12, seed=5):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, size=int(2 * stop / step)))))
    return t[t < stop]


def test_ring_down_from_its_envelope():
    t = uneven_grid(12e-9)
    expected = last_exit() - T_EVENT
    envelope = TAU * math.log(AMPLITUDE / TOLERANCE)
    assert envelope - 0.5 / 2.4e9 < expected < envelope

    measured = settle_time(t, ring(t), T_EVENT, TOLERANCE)
    assert measured == pytest.approx(expected, abs=2e-12)


def test_ring_down_around_a_final_value():
    t = uneven_grid(12e-9)
    y = 1.8 + ring(t)
    expected = last_exit() - T_EVENT
    assert settle_time(t, y, T_EVENT, TOLERANCE, final=1.8) == pytest.approx(expected, abs=2e-12)
    with pytest.raises(MeasureError):
        settle_time(t, y, T_EVENT, TOLERANCE)


def test_exit_is_interpolated_on_either_side():
    t = np.arange(8) * 1e-9
    y = np.array([0.0, 5e-3, 3e-3, 0.5e-3, 0.0, 0.0, 0.0, 0.0])
    assert settle_time(t, y, 0.0, 1e-3) == pytest.approx(2.8e-9, rel=1e-12)
    assert settle_time(t, -y, 0.0, 1e-3) == pytest.approx(2.8e-9, rel=1e-12)
    assert settle_time(t, y, 1.5e-9, 1e-3) == pytest.approx(1.3e-9, rel=1e-12)


def test_excursion_straddling_the_event():
    t = np.arange(6) * 1e-9
    y = np.array([4e-3, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert settle_time(t, y, 0.5e-9, 1e-3) == pytest.approx(0.25e-9, rel=1e-12)


def test_never_leaves_the_band():
    t = np.arange(6) * 1e-9
    y = np.array([5e-3, 0.5e-3, -0.5e-3, 0.2e-3, 0.0, 0.0])
    assert settle_time(t, y, 1e-9, 1e-3) == 0.0


def test_hold_after_settling():
    t = np.arange(6) * 1e-9
    y = np.array([0.0, 0.0, 0.0, 0.0, 5e-3, 0.5e-3])
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.0, 1e-3)
    assert settle_time(t, y, 0.0, 1e-3, hold=0.1e-9) == pytest.approx((4 + 4 / 4.5) * 1e-9, rel=1e-12)


@pytest.mark.parametrize("t_event", [-1e-9, 5e-9, 7e-9])
def test_event_outside_record_raises(t_event):
    t = np.arange(6) * 1e-9
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros(6), t_event, 1e-3)


def test_unsettled_at_the_end_raises():
    t = np.arange(6) * 1e-9
    y = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 2e-3])
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.0, 1e-3)


@pytest.mark.parametrize("t, y, tolerance", [
    (np.arange(6) * 1e-9, np.zeros(5), 1e-3),
    (np.arange(6) * 1e-9, np.array([0, 0, math.nan, 0, 0, 0]), 1e-3),
    (np.arange(6)[::-1] * 1e-9, np.zeros(6), 1e-3),
    (np.arange(6) * 1e-9, np.zeros(6), 0.0),
    (np.arange(6) * 1e-9, np.zeros(6), -1e-3),
])
def test_garbled_input_raises(t, y, tolerance):
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.0, tolerance)


@pytest.mark.parametrize("results", [[1e-9, 3e-9, 2e-9], [3e-9, 2e-9, 1e-9], [2e-9, 1e-9, 3e-9]])
def test_worst_settle(results):
    assert worst_settle(results) == 3e-9


@pytest.mark.parametrize("results", [[], [1e-9, math.nan]])
def test_worst_settle_bad_input_raises(results):
    with pytest.raises(MeasureError):
        worst_settle(results)
