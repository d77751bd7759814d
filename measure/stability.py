"""Rollett stability factor of a two-port from its S-parameters."""

import numpy as np

from measure.waves import MeasureError, real_array


def rollett(s11, s12, s21, s22):
    """Return (K, |delta|) as arrays, one value per frequency point.

    K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|) with
    delta = S11 S22 - S12 S21. The two-port is unconditionally stable where
    K > 1 and |delta| < 1.
    """
    names = ("s11", "s12", "s21", "s22")
    s11, s12, s21, s22 = (
        _complex_array(values, name) for values, name in zip((s11, s12, s21, s22), names))
    lengths = {name: len(values) for name, values in zip(names, (s11, s12, s21, s22))}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"S-parameters of unequal length: {lengths}")
    if len(s11) == 0:
        raise MeasureError("no S-parameter points")

    transfer = np.abs(s12 * s21)
    if np.any(transfer == 0):
        index = int(np.argmax(transfer == 0))
        raise MeasureError(f"|S12 S21| is zero at point {index}, K is undefined")

    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * transfer)
    return k, np.abs(delta)


def worst(k_sets, delta_sets):
    """Return (lowest K, highest |delta|) over several patterns.

    Each pattern contributes one K array and one |delta| array, in the same
    order in both lists.
    """
    k_sets = list(k_sets)
    delta_sets = list(delta_sets)
    if not k_sets:
        raise MeasureError("no patterns to compare")
    if len(k_sets) != len(delta_sets):
        raise MeasureError(f"{len(k_sets)} K sets but {len(delta_sets)} delta sets")

    k_min = None
    delta_max = None
    for index, (k, delta) in enumerate(zip(k_sets, delta_sets)):
        k = _real_vector(k, f"K of pattern {index}")
        delta = _real_vector(delta, f"|delta| of pattern {index}")
        if len(k) != len(delta):
            raise MeasureError(f"pattern {index} has {len(k)} K values and {len(delta)} |delta| values")
        k_min = k.min() if k_min is None else min(k_min, k.min())
        delta_max = delta.max() if delta_max is None else max(delta_max, delta.max())
    return float(k_min), float(delta_max)


def gain_peak(frequency, gain_db):
    """Return (frequency, gain) of the highest point of a gain curve.

    The peak is refined by a parabola through the highest sample and its two
    neighbours. A highest sample at either end of the sweep is no peak, and
    raises MeasureError.
    """
    f, g = _gain_curve(frequency, gain_db, 3, "a gain peak")
    top = int(np.argmax(g))
    if top == 0 or top == len(g) - 1:
        raise MeasureError(f"the gain is highest at the sweep's edge, {f[top]:g} Hz")

    # vertex of the parabola through three points
    x = f[top - 1:top + 2]
    y = g[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    offset = -b / (2 * a)
    return float(x[1] + offset), float(c + b * offset + a * offset**2)


def band_gain(frequency, gain_db, f_low, f_high):
    """Return the gain at f_low and at f_high and its flatness across the band.

    The edges are interpolated. The flatness is the highest less the lowest
    gain from f_low to f_high, edges included. A sweep that does not reach
    both edges raises MeasureError.
    """
    f, g = _gain_curve(frequency, gain_db, 2, "a band")
    if not f_low < f_high:
        raise MeasureError(f"the band's low edge {f_low:g} Hz is not under its high edge {f_high:g} Hz")
    if f[0] > f_low or f[-1] < f_high:
        raise MeasureError(f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    low, high = np.interp([f_low, f_high], f, g)
    inside = g[(f > f_low) & (f < f_high)]
    values = np.concatenate(([low, high], inside))
    return float(low), float(high), float(values.max() - values.min())


def _gain_curve(frequency, gain_db, least, what):
    f = _real_vector(frequency, "frequency")
    g = _real_vector(gain_db, "gain")
    if len(f) != len(g):
        raise MeasureError(f"{len(f)} frequencies but {len(g)} gain values")
    if len(f) < least or not np.all(np.diff(f) > 0):
        raise MeasureError(f"{what} needs {least} or more rising frequencies")
    return f, g


def _complex_array(values, name):
    try:
        array = np.atleast_1d(np.asarray(values, dtype=complex))
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be 1-D")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has a non-finite value")
    return array


def _real_vector(values, name):
    array = np.atleast_1d(real_array(values, name))
    if array.ndim != 1 or len(array) == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    return array
