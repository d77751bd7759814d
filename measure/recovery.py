"""Recovery of bias and common-mode nodes after a step, with the RF averaged out."""

import numpy as np

from measure.settling import settle_time
from measure.waves import MeasureError, real_number, trace


def _running_integral(t, y, at):
    """Integral of the piecewise-linear y from t[0] to each instant in `at`."""
    steps = 0.5 * (y[1:] + y[:-1]) * np.diff(t)
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    k = np.clip(np.searchsorted(t, at, side="right") - 1, 0, len(t) - 2)
    y_at = y[k] + (y[k + 1] - y[k]) * (at - t[k]) / (t[k + 1] - t[k])
    return cumulative[k] + 0.5 * (y[k] + y_at) * (at - t[k])


def cycle_mean(t, y, period):
    """Mean of y over one period centred on each sample.

    Samples closer than half a period to either end of the record are
    dropped. Returns the kept times and their means.
    """
    t, y = trace(t, y)
    period = real_number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    if t[-1] - t[0] < 2 * period:
        raise MeasureError("the record is shorter than two periods")

    centre = t[(t >= t[0] + 0.5 * period) & (t <= t[-1] - 0.5 * period)]
    upper = _running_integral(t, y, centre + 0.5 * period)
    lower = _running_integral(t, y, centre - 0.5 * period)
    return centre, (upper - lower) / period


def excursion(t, y, t_event, final):
    """The deviation from `final` of largest magnitude after t_event, with its sign."""
    t, y = trace(t, y)
    t_event = real_number(t_event, "t_event")
    final = real_number(final, "final")
    after = t >= t_event
    if not after.any():
        raise MeasureError(f"t_event {t_event:g} s is after the record")
    error = y[after] - final
    return float(error[np.argmax(np.abs(error))])


def recovery_time(t, y, t_event, band, final, hold=1e-9):
    """Time from t_event until y stays within band of final, and whether it did.

    A waveform still outside the band at the end gives the record's length
    after the event and False, so that the caller can print a bound that
    fails its limit instead of dropping the case.
    """
    t, y = trace(t, y)
    band = real_number(band, "band")
    final = real_number(final, "final")
    if band <= 0:
        raise MeasureError("band must be positive")
    t_event = real_number(t_event, "t_event")
    if not t[0] <= t_event < t[-1]:
        raise MeasureError(f"t_event {t_event:g} s is outside the record")
    tail = t >= t[-1] - hold
    if np.any(np.abs(y[tail] - final) > band):
        return float(t[-1] - t_event), False
    return settle_time(t, y, t_event, band, final=final, hold=hold), True
