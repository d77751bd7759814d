import math

import numpy as np
import pytest

from measure.staircase import available_dbm, find_steps
from measure.waves import MeasureError

F0 = 2.4e9
PERIOD = 1 / F0
DWELL = 10e-9
LEVELS = [-20.0, -10.0, -5.0, -4.5, 0.0, 3.0]


def emf(level_dbm):
    """EMF amplitude of an available power behind 100 ohm differential."""
    return np.sqrt(8 * 100.0 * 1e-3 * 10 ** (np.asarray(level_dbm) / 10))


def uneven_grid(stop, mean_step=4e-12, seed=5):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, size=int(2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def staircase(levels=LEVELS, dwells=None, stop=None):
    dwells = [DWELL] * len(levels) if dwells is None else dwells
    edges = np.cumsum(dwells)
    t = uneven_grid(edges[-1] if stop is None else stop)
    index = np.minimum(np.searchsorted(edges, t, side="right"), len(levels) - 1)
    return t, emf(np.asarray(levels)[index]), edges


def test_emf_of_zero_dbm():
    # 1 mW from 100 ohm takes 0.894 V peak of EMF
    assert emf(0.0) == pytest.approx(0.8944, abs=1e-4)
    assert available_dbm(0.8944272, 100.0) == pytest.approx(0.0, abs=1e-6)


def test_levels_and_ends():
    t, envelope, edges = staircase()
    pin, ends = find_steps(t, envelope, F0, 8)
    assert pin == pytest.approx(LEVELS, abs=1e-9)
    # each window ends on the step's last sample, just before the next edge
    assert ends[-1] == t[-1]
    assert np.all(ends <= edges + 1e-15)
    assert np.all(ends > edges - 7e-12)


def test_unequal_jumps_in_both_orders():
    for levels in ([-20.0, -6.0, -5.5, 10.0], [-20.0, -5.5, -5.0, -4.0]):
        t, envelope, _ = staircase(levels)
        pin, _ = find_steps(t, envelope, F0, 8)
        assert pin == pytest.approx(levels, abs=1e-9)


@pytest.mark.parametrize("stop", [5.5 * DWELL, 5 * DWELL + 20e-12])
def test_record_that_ends_early_raises(stop):
    t, envelope, _ = staircase(stop=stop)
    with pytest.raises(MeasureError, match="end early"):
        find_steps(t, envelope, F0, 8)


def test_step_too_short_for_its_window_raises():
    t, envelope, _ = staircase(dwells=[3e-9] * len(LEVELS))
    with pytest.raises(MeasureError, match="too short"):
        find_steps(t, envelope, F0, 8)
    find_steps(t, envelope, F0, 7)


@pytest.mark.parametrize("dwells", [
    [DWELL, 2 * DWELL, DWELL, DWELL, DWELL, DWELL],
    [2 * DWELL, DWELL, DWELL, DWELL, DWELL, DWELL],
])
def test_unequal_dwell_raises(dwells):
    t, envelope, _ = staircase(dwells=dwells)
    with pytest.raises(MeasureError):
        find_steps(t, envelope, F0, 8)


def test_falling_staircase_raises():
    t, envelope, _ = staircase([-20.0, -6.0, -8.0, 0.0])
    with pytest.raises(MeasureError, match="does not rise"):
        find_steps(t, envelope, F0, 8)


@pytest.mark.parametrize("level", [
    lambda t: -20 + 30 * t / t[-1],               # ramp in dB, a new level every sample
    lambda t: -20 + 0.004 * np.round(t / 1e-9),   # creeping within what looks like one step
    lambda t: np.full_like(t, -3.0),              # flat, no steps
])
def test_envelope_that_is_no_staircase_raises(level):
    t = uneven_grid(6 * DWELL)
    with pytest.raises(MeasureError):
        find_steps(t, emf(level(t)), F0, 8)


def test_garbled_envelope_raises():
    t, envelope, _ = staircase()
    with pytest.raises(MeasureError):
        find_steps(t, envelope[:-1], F0, 8)
    for bad in (math.nan, 0.0, -0.5):
        broken = envelope.copy()
        broken[len(broken) // 3] = bad
        with pytest.raises(MeasureError):
            find_steps(t, broken, F0, 8)
    with pytest.raises(MeasureError):
        find_steps(t[::-1], envelope, F0, 8)
