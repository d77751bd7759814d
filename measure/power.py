"""Cycle averages, Fourier components and power units for transient waveforms."""

import numbers

import numpy as np

from measure.waves import MeasureError, real_array, real_number, trace

# An edge may lie this fraction of a period outside the record, to allow for
# the ten digits that wrdata prints. It is then moved onto the record.
EDGE_SLACK = 1e-6


def window(t, y, f0, t_end, cycles):
    """Return (t, y) over exactly `cycles` periods of f0 that end at t_end.

    The two edges are interpolated linearly, and the samples in between are
    the simulator's own.
    """
    t, y = trace(t, y)
    f0 = _frequency(f0)
    t_end = real_number(t_end, "t_end")
    cycles = _count(cycles, "cycles")

    period = 1.0 / f0
    t_start = t_end - cycles * period
    slack = EDGE_SLACK * period
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise MeasureError(
            f"{cycles} cycles ending at {t_end:g} s need {t_start:g} to {t_end:g} s,"
            f" the record holds {t[0]:g} to {t[-1]:g} s")
    t_start = max(t_start, t[0])
    t_end = min(t_end, t[-1])

    inside = (t > t_start) & (t < t_end)
    edges = np.interp([t_start, t_end], t, y)
    t_window = np.concatenate(([t_start], t[inside], [t_end]))
    y_window = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return t_window, y_window


def cycle_mean(t, y, f0, t_end, cycles):
    """Time average of y over the window (trapezoidal)."""
    t_window, y_window = window(t, y, f0, t_end, cycles)
    return float(_integral(t_window, y_window) / (t_window[-1] - t_window[0]))


def peak(t, y, f0, t_end, cycles):
    """Largest value of y over the window, edges included."""
    _, y_window = window(t, y, f0, t_end, cycles)
    return float(np.max(y_window))


def peak_to_peak(t, y, f0, t_end, cycles):
    """Largest minus smallest value of y over the window."""
    _, y_window = window(t, y, f0, t_end, cycles)
    return float(np.max(y_window) - np.min(y_window))


def fundamental(t, y, f0, t_end, cycles):
    """Peak complex amplitude of the f0 component over the window."""
    return harmonic(t, y, f0, 1, t_end, cycles)


def harmonic(t, y, f0, n, t_end, cycles):
    """Peak complex amplitude A of the n*f0 component over the window.

    The phase is referred to t = 0, so y holds Re(A exp(j 2 pi n f0 t)).
    """
    n = _count(n, "n")
    t_window, y_window = window(t, y, f0, t_end, cycles)
    f0 = float(f0)

    # A record that is sampled coarser than the harmonic's Nyquist rate
    # gives a plausible but wrong amplitude, so refuse it here.
    largest_step = np.max(np.diff(t_window))
    if largest_step > 0.5 / (n * f0):
        raise MeasureError(
            f"a time step of {largest_step:g} s is too coarse for {n * f0:g} Hz"
            " (set a smaller maximum step)")

    omega = 2 * np.pi * n * f0
    phasor = y_window * np.exp(-1j * omega * t_window)
    duration = t_window[-1] - t_window[0]
    return complex(2.0 * _integral(t_window, phasor) / duration)


def dbm(power_watts):
    """Power in dBm. Takes a number or an array."""
    power = real_array(power_watts, "power")
    if np.any(power <= 0):
        raise MeasureError("power must be positive to be given in dBm")
    result = 10.0 * np.log10(power / 1e-3)
    return float(result) if result.ndim == 0 else result


def sine_power(v_peak, r_ohm):
    """Average power in watts of a sine of peak amplitude v_peak into r_ohm.

    v_peak may be complex (a phasor from `fundamental`), and its magnitude is
    used.
    """
    try:
        amplitude = np.abs(np.asarray(v_peak, dtype=complex))
    except (TypeError, ValueError):
        raise MeasureError("v_peak is not numeric") from None
    amplitude = real_array(amplitude, "v_peak")
    resistance = real_number(r_ohm, "r_ohm")
    if resistance <= 0:
        raise MeasureError("r_ohm must be positive")
    result = amplitude**2 / (2.0 * resistance)
    return float(result) if result.ndim == 0 else result


def _integral(t, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def _frequency(f0):
    f0 = real_number(f0, "f0")
    if f0 <= 0:
        raise MeasureError("f0 must be positive")
    return f0


def _count(value, name):
    """A positive whole number given as an int or an integral float."""
    if isinstance(value, bool) or not isinstance(value, (numbers.Integral, numbers.Real)):
        raise MeasureError(f"{name} must be a positive whole number")
    if isinstance(value, numbers.Integral):
        count = int(value)
    elif np.isfinite(value) and float(value).is_integer():
        count = int(value)
    else:
        raise MeasureError(f"{name} must be a whole number, got {value}")
    if count < 1:
        raise MeasureError(f"{name} must be at least 1, got {count}")
    return count
