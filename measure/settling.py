"""Settling and ring-down times of transient waveforms."""

import numpy as np

from measure.waves import MeasureError, real_array, real_number, trace


def settle_time(t, y, t_event, tolerance, final=None, hold=1e-9):
    """Time from t_event until |y - final| stays within tolerance to the end.

    final defaults to 0, for a ring-down. The waveform is taken as linear
    between samples, so the exit from the last excursion is interpolated, and
    0.0 is returned when y never leaves the band after t_event. The record
    must run on for at least `hold` seconds inside the band after that
    instant, because a record that stops just after a crossing shows nothing
    about whether the signal stayed settled.
    """
    t, y = trace(t, y)
    t_event = real_number(t_event, "t_event")
    tolerance = real_number(tolerance, "tolerance")
    final = 0.0 if final is None else real_number(final, "final")
    hold = real_number(hold, "hold")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if hold < 0:
        raise MeasureError("hold must not be negative")
    if not t[0] <= t_event < t[-1]:
        raise MeasureError(f"t_event {t_event:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")

    # the record from t_event on
    after = t > t_event
    times = np.concatenate(([t_event], t[after]))
    error = np.concatenate(([np.interp(t_event, t, y)], y[after])) - final

    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasureError(
            f"still {error[-1]:+.3g} from {final:g} at the end of the record,"
            f" outside +-{tolerance:g}")

    if not outside.any():
        settled = t_event
    else:
        k = np.flatnonzero(outside)[-1]
        bound = tolerance if error[k] > 0 else -tolerance
        fraction = (error[k] - bound) / (error[k] - error[k + 1])
        settled = times[k] + fraction * (times[k + 1] - times[k])

    if times[-1] - settled < hold:
        raise MeasureError(
            f"the record ends {times[-1] - settled:.3g} s after settling,"
            f" less than the {hold:g} s hold")
    return float(settled - t_event)


def worst_settle(results):
    """The longest of several settle times."""
    values = real_array(list(results), "settle times")
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("no settle times to compare")
    return float(values.max())
