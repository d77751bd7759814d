import math

import numpy as np
import pytest

from measure.power import cycle_mean, dbm, fundamental, harmonic, peak, peak_to_peak, sine_power, window
from measure.waves import MeasureError

F0 = 2.4e9
PERIOD = 1 / F0


def uneven_grid(stop, points_per_period=60, seed=3):
    """Time points with steps spread from 0.3 to 1.7 times the mean, as a solver's are."""
    rng = np.random.default_rng(seed)
    mean_step = PERIOD / points_per_period
    steps = mean_step * rng.uniform(0.3, 1.7, size=int(2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t < stop]


# window

def test_window_edges_are_interpolated():
    t = uneven_grid(20 * PERIOD)
    y = np.sin(2 * np.pi * F0 * t) + 3e9 * t
    t_end = 17.3 * PERIOD
    t_window, y_window = window(t, y, F0, t_end, 4)

    assert t_window[0] == pytest.approx(13.3 * PERIOD, rel=1e-12)
    assert t_window[-1] == pytest.approx(t_end, rel=1e-12)
    assert t_window[-1] - t_window[0] == pytest.approx(4 * PERIOD, rel=1e-9)
    assert np.all(np.diff(t_window) > 0)
    assert y_window[0] == pytest.approx(np.interp(t_window[0], t, y), rel=1e-12)
    assert y_window[-1] == pytest.approx(np.interp(t_end, t, y), rel=1e-12)

    inside = (t > t_window[0]) & (t < t_end)
    assert np.array_equal(t_window[1:-1], t[inside])
    assert np.array_equal(y_window[1:-1], y[inside])


def test_window_on_a_sample_keeps_no_duplicate():
    t = np.linspace(0, 10 * PERIOD, 1001)
    t_window, _ = window(t, np.cos(2 * np.pi * F0 * t), F0, t[900], 3)
    assert len(t_window) == 301
    assert t_window[0] == pytest.approx(t[600], rel=1e-9)


@pytest.mark.parametrize("t_end, cycles", [
    (5 * PERIOD, 6),        # starts before the record
    (10.5 * PERIOD, 2),     # ends after the record
    (-1 * PERIOD, 1),
])
def test_window_outside_record_raises(t_end, cycles):
    t = uneven_grid(10 * PERIOD)
    with pytest.raises(MeasureError):
        window(t, np.ones_like(t), F0, t_end, cycles)


@pytest.mark.parametrize("f0, cycles", [(F0, 0), (F0, 2.5), (F0, -1), (0.0, 2), (-F0, 2), (math.nan, 2)])
def test_window_bad_arguments_raise(f0, cycles):
    t = uneven_grid(10 * PERIOD)
    with pytest.raises(MeasureError):
        window(t, np.ones_like(t), f0, 9 * PERIOD, cycles)


def test_window_bad_traces_raise():
    t = uneven_grid(10 * PERIOD)
    y = np.ones_like(t)
    with pytest.raises(MeasureError):
        window(t, y[:-1], F0, 9 * PERIOD, 2)
    with pytest.raises(MeasureError):
        window(t[::-1], y, F0, 9 * PERIOD, 2)
    bad = y.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasureError):
        window(t, bad, F0, 9 * PERIOD, 2)


# cycle mean

def stepped_signal(t, t_step):
    """DC 1.0 with a 0.8 V sine before t_step, DC 0.25 with a 0.3 V sine after."""
    before = 1.0 + 0.8 * np.cos(2 * np.pi * F0 * t + 0.4)
    after = 0.25 + 0.3 * np.cos(2 * np.pi * F0 * t - 1.2)
    return np.where(t < t_step, before, after)


def test_cycle_mean_takes_the_last_cycles():
    t = uneven_grid(40 * PERIOD)
    y = stepped_signal(t, 20 * PERIOD)
    assert cycle_mean(t, y, F0, 39.6 * PERIOD, 10) == pytest.approx(0.25, abs=2e-4)
    assert cycle_mean(t, y, F0, 18.6 * PERIOD, 10) == pytest.approx(1.0, abs=2e-4)


def test_cycle_mean_of_a_ramp():
    t = uneven_grid(10 * PERIOD)
    y = 2e9 * t
    assert cycle_mean(t, y, F0, 9 * PERIOD, 4) == pytest.approx(2e9 * 7 * PERIOD, rel=1e-9)


# peak and swing

def test_peak_and_swing_take_the_last_cycles():
    t = uneven_grid(40 * PERIOD, points_per_period=200)
    y = stepped_signal(t, 20 * PERIOD)
    # late: 0.25 + 0.3 cos, early: 1.0 + 0.8 cos
    assert peak(t, y, F0, 39.6 * PERIOD, 10) == pytest.approx(0.55, abs=1e-3)
    assert peak(t, y, F0, 18.6 * PERIOD, 10) == pytest.approx(1.8, abs=1e-3)
    assert peak(t, -y, F0, 39.6 * PERIOD, 10) == pytest.approx(0.05, abs=1e-3)
    assert peak_to_peak(t, y, F0, 39.6 * PERIOD, 10) == pytest.approx(0.6, abs=2e-3)
    assert peak_to_peak(t, y, F0, 18.6 * PERIOD, 10) == pytest.approx(1.6, abs=2e-3)


def test_peak_counts_a_spike_in_the_window_only():
    t = np.linspace(0, 10 * PERIOD, 2001)
    y = np.zeros_like(t)
    y[300] = 2.0
    y[1500] = 0.7
    assert peak(t, y, F0, 10 * PERIOD, 4) == pytest.approx(0.7)
    assert peak(t, y, F0, 5 * PERIOD, 4) == pytest.approx(2.0)
    assert peak_to_peak(t, -y, F0, 10 * PERIOD, 4) == pytest.approx(0.7)


def test_peak_outside_the_record_raises():
    t = uneven_grid(10 * PERIOD)
    with pytest.raises(MeasureError):
        peak(t, np.ones_like(t), F0, 11 * PERIOD, 2)
    with pytest.raises(MeasureError):
        peak_to_peak(t, np.ones_like(t)[:-1], F0, 9 * PERIOD, 2)


# Fourier components

def test_fundamental_amplitude_and_phase():
    t = uneven_grid(30 * PERIOD)
    omega = 2 * np.pi * F0
    y = 0.1 + 0.7 * np.cos(omega * t + 0.6) + 0.2 * np.cos(3 * omega * t - 1.1)

    a1 = fundamental(t, y, F0, 29.2 * PERIOD, 8)
    assert abs(a1) == pytest.approx(0.7, rel=3e-4)
    assert np.angle(a1) == pytest.approx(0.6, abs=1e-3)

    a3 = harmonic(t, y, F0, 3, 29.2 * PERIOD, 8)
    assert abs(a3) == pytest.approx(0.2, rel=3e-3)
    assert np.angle(a3) == pytest.approx(-1.1, abs=3e-3)

    assert abs(harmonic(t, y, F0, 2, 29.2 * PERIOD, 8)) < 1e-3


def test_fundamental_takes_the_last_cycles():
    t = uneven_grid(40 * PERIOD)
    y = stepped_signal(t, 20 * PERIOD)
    late = fundamental(t, y, F0, 39.6 * PERIOD, 10)
    early = fundamental(t, y, F0, 18.6 * PERIOD, 10)
    assert late == pytest.approx(0.3 * np.exp(-1.2j), abs=5e-4)
    assert early == pytest.approx(0.8 * np.exp(0.4j), abs=5e-4)


def test_sine_power_into_50_ohm_in_dbm():
    t = uneven_grid(20 * PERIOD)
    v_peak = 0.8
    y = v_peak * np.sin(2 * np.pi * F0 * t + 0.3)
    amplitude = fundamental(t, y, F0, 19 * PERIOD, 10)
    expected = 10 * math.log10(v_peak**2 / (2 * 50) / 1e-3)
    assert expected == pytest.approx(8.0618, abs=1e-4)
    assert dbm(sine_power(amplitude, 50)) == pytest.approx(expected, abs=0.01)


def test_coarse_record_raises():
    t = np.linspace(0, 10 * PERIOD, 41)
    y = np.cos(2 * np.pi * F0 * t)
    assert abs(fundamental(t, y, F0, 10 * PERIOD, 5)) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(MeasureError):
        harmonic(t, y, F0, 3, 10 * PERIOD, 5)


@pytest.mark.parametrize("n", [0, -1, 1.5])
def test_bad_harmonic_number_raises(n):
    t = uneven_grid(10 * PERIOD)
    with pytest.raises(MeasureError):
        harmonic(t, np.ones_like(t), F0, n, 9 * PERIOD, 2)


# units

def test_dbm():
    assert dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert dbm(1.0) == pytest.approx(30.0)
    assert dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)
    assert dbm(25e-6) == pytest.approx(-16.0206, abs=1e-4)
    assert np.allclose(dbm(np.array([1e-3, 10e-3])), [0.0, 10.0])


@pytest.mark.parametrize("power", [0.0, -1e-3, math.nan, math.inf, "1 mW"])
def test_dbm_bad_power_raises(power):
    with pytest.raises(MeasureError):
        dbm(power)


def test_sine_power():
    assert sine_power(1.0, 50) == pytest.approx(0.01)
    assert sine_power(0.6 + 0.8j, 50) == pytest.approx(0.01)
    assert sine_power(-2.0, 100) == pytest.approx(0.02)
    assert np.allclose(sine_power(np.array([1.0, 2.0]), 50), [0.01, 0.04])


@pytest.mark.parametrize("v_peak, r_ohm", [(1.0, 0.0), (1.0, -50), (math.nan, 50), (1.0, math.inf)])
def test_sine_power_bad_input_raises(v_peak, r_ohm):
    with pytest.raises(MeasureError):
        sine_power(v_peak, r_ohm)
