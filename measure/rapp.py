"""Rapp fit of a ramped-drive transistor run, for the real-number model."""

from dataclasses import dataclass

import numpy as np

from measure.power import cycle_mean, fundamental
from measure.waves import MeasureError, real_array, real_number, trace

# smoothness search, then refinement
SMOOTHNESS_GRID = np.geomspace(0.3, 12.0, 61)
REFINE_STEPS = 60

# a fit needs this much of the curve
MIN_CYCLES = 12
MIN_COMPRESSION_DB = 1.5

# The fit stops at this much compression. Further up, the class-AB driver's
# rising current lifts the transistor curve again, which no Rapp curve follows,
# and that part of it would pull the fitted P1dB down by a dB or more.
FIT_DEPTH_DB = 3.0

# the small-signal reference is the mean gain over the lowest drive
REFERENCE_SPAN_DB = 2.0


@dataclass(frozen=True)
class RappFit:
    gain: float          # small-signal voltage gain, load peak over source EMF peak
    phase_deg: float     # small-signal phase, output against input
    v_sat: float         # saturated load amplitude, V peak
    smoothness: float    # Rapp p
    am_pm_deg: float     # phase shift reached at deep saturation
    i_idle: float        # supply current, A
    i_linear: float      # A per V of load amplitude
    i_square: float      # A per V^2 of load amplitude
    error_db: float      # rms amplitude misfit over the fitted cycles


def amplitude(x, gain, v_sat, smoothness):
    """Load amplitude of the Rapp curve for source amplitudes x."""
    linear = gain * np.asarray(x, dtype=float)
    return linear / (1.0 + (linear / v_sat) ** (2 * smoothness)) ** (1.0 / (2 * smoothness))


def phase_shift_deg(x, gain, v_sat, am_pm_deg):
    """AM-PM against small signal, in degrees."""
    drive = (gain * np.asarray(x, dtype=float) / v_sat) ** 2
    return am_pm_deg * drive / (1.0 + drive)


def supply_current(load_amplitude, i_idle, i_linear, i_square):
    a = np.asarray(load_amplitude, dtype=float)
    return i_idle + i_linear * a + i_square * a**2


def per_cycle(t, v_out, i_supply, f0, t_first, count):
    """Complex load amplitude and mean supply current of `count` whole cycles from t_first.

    Returns (centre times, phasors, currents). The phasor's phase is referred
    to t = 0, as in measure.power.fundamental.
    """
    t, v_out = trace(t, v_out, "v_out")
    _, i_supply = trace(t, i_supply, "i_supply")
    f0 = real_number(f0, "f0")
    t_first = real_number(t_first, "t_first")
    period = 1.0 / f0
    ends = t_first + period * np.arange(1, int(count) + 1)
    if len(ends) < MIN_CYCLES:
        raise MeasureError(f"{len(ends)} cycles asked for, a fit needs {MIN_CYCLES}")
    if ends[-1] > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends at {t[-1]:g} s, before the last cycle at {ends[-1]:g} s")
    phasors = np.array([fundamental(t, v_out, f0, end, 1) for end in ends])
    currents = np.array([cycle_mean(t, i_supply, f0, end, 1) for end in ends])
    return ends - 0.5 * period, phasors, currents


def reference_gain_db(level_db, gain_db):
    """Mean gain over the points within REFERENCE_SPAN_DB of the lowest drive."""
    level_db = real_array(level_db, "level_db")
    gain_db = real_array(gain_db, "gain_db")
    if level_db.ndim != 1 or gain_db.shape != level_db.shape or len(level_db) < 2:
        raise MeasureError("drive and gain must be 1-D, of equal length and two points or more")
    low = level_db <= level_db.min() + REFERENCE_SPAN_DB
    return float(gain_db[low].mean())


def fit(x, y, current, depth_db=FIT_DEPTH_DB):
    """Fit the Rapp curve, AM-PM and supply current to per-cycle points.

    x is the source EMF amplitude of every cycle (rising), y the complex load
    amplitude with its phase referred to the input's, and current the mean
    supply current. Points are used from the lowest drive up to depth_db of
    compression. Raises MeasureError when the points don't compress enough to
    place the saturation.
    """
    x = real_array(x, "x")
    current = real_array(current, "current")
    y = np.asarray(y)
    if not np.all(np.isfinite(y)):
        raise MeasureError("y has a non-finite value")
    if x.ndim != 1 or y.shape != x.shape or current.shape != x.shape:
        raise MeasureError("x, y and current must be 1-D and of equal length")
    if len(x) < MIN_CYCLES:
        raise MeasureError(f"{len(x)} points, a fit needs {MIN_CYCLES}")
    if np.any(x <= 0) or not np.all(np.diff(x) > 0):
        raise MeasureError("x must be positive and rising")
    magnitude = np.abs(y)
    if np.any(magnitude <= 0):
        raise MeasureError("the output is zero at some drive")

    gain_db = 20 * np.log10(magnitude / x)
    drop = reference_gain_db(20 * np.log10(x), gain_db) - gain_db
    if drop.max() < MIN_COMPRESSION_DB:
        raise MeasureError(
            f"the gain falls only {drop.max():.2f} dB over the run, too little to place the saturation")
    deep = np.flatnonzero(drop > depth_db)
    if len(deep):
        x, y, magnitude, current = (values[: deep[0]] for values in (x, y, magnitude, current))
    if len(x) < MIN_CYCLES:
        raise MeasureError(f"{len(x)} points before {depth_db:g} dB of compression, a fit needs {MIN_CYCLES}")

    gain, v_sat, smoothness, error_db = _fit_amplitude(x, magnitude)

    # AM-PM, linear in the small-signal phase and the shift
    phase = np.unwrap(np.angle(y))
    shape = phase_shift_deg(x, gain, v_sat, 1.0)
    basis = np.column_stack([np.ones_like(x), shape])
    (phase0, shift), *_ = np.linalg.lstsq(basis, np.degrees(phase), rcond=None)
    phase0 = (phase0 + 180.0) % 360.0 - 180.0

    # supply current against load amplitude
    basis = np.column_stack([np.ones_like(x), magnitude, magnitude**2])
    (i_idle, i_linear, i_square), *_ = np.linalg.lstsq(basis, current, rcond=None)

    return RappFit(gain=gain, phase_deg=float(phase0), v_sat=v_sat, smoothness=smoothness,
                   am_pm_deg=float(shift), i_idle=float(i_idle), i_linear=float(i_linear),
                   i_square=float(i_square), error_db=error_db)


def im3_dbc(output):
    """Worse of the two third-order products against its neighbouring tone, in dBc.

    output holds the envelope over exactly one beat period, with the tones one
    bin either side of the carrier, so the products are three bins out.
    """
    output = np.asarray(output)
    if output.ndim != 1 or len(output) < 8:
        raise MeasureError("a two-tone record needs eight samples or more")
    if not np.all(np.isfinite(output)):
        raise MeasureError("the two-tone record has a non-finite value")
    spectrum = np.abs(np.fft.fft(output))
    if spectrum[1] <= 0 or spectrum[-1] <= 0:
        raise MeasureError("a tone is missing from the two-tone record")
    products = [spectrum[3] / spectrum[1], spectrum[-3] / spectrum[-1]]
    if max(products) <= 0:
        raise MeasureError("no third-order product at all, the record is not a two-tone response")
    return float(20 * np.log10(max(products)))


def _misfit_db(x, magnitude, gain, v_sat, smoothness):
    return 20 * np.log10(amplitude(x, gain, v_sat, smoothness) / magnitude)


def _fit_amplitude(x, magnitude):
    """(gain, v_sat, smoothness, rms error in dB), least squares in dB."""
    # Each smoothness makes the curve linear: |y|^-2p = gain^-2p x^-2p + v_sat^-2p.
    # Rows are weighted by |y|^2p, so that the residual is a relative one.
    best = None
    for p in SMOOTHNESS_GRID:
        weight = magnitude ** (2 * p)
        basis = np.column_stack([x ** (-2 * p), np.ones_like(x)]) * weight[:, None]
        (slope, intercept), *_ = np.linalg.lstsq(basis, magnitude ** (-2 * p) * weight, rcond=None)
        if slope <= 0 or intercept <= 0:
            continue
        start = np.log([slope ** (-0.5 / p), intercept ** (-0.5 / p), p])
        cost = np.sum(_misfit_db(x, magnitude, *np.exp(start)) ** 2)
        if np.isfinite(cost) and (best is None or cost < best[0]):
            best = (cost, start)
    if best is None:
        raise MeasureError("no smoothness gives a saturating curve through the points")

    # Levenberg-Marquardt on the logarithms of the three parameters
    cost, params = best
    damping = 1e-3
    for _ in range(REFINE_STEPS):
        residual = _misfit_db(x, magnitude, *np.exp(params))
        jacobian = np.empty((len(x), 3))
        for column in range(3):
            step = np.zeros(3)
            step[column] = 1e-6
            jacobian[:, column] = (_misfit_db(x, magnitude, *np.exp(params + step)) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = params + move
        trial_cost = np.sum(_misfit_db(x, magnitude, *np.exp(trial)) ** 2)
        if np.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
            params, cost, damping = trial, trial_cost, damping / 3
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break

    gain, v_sat, smoothness = (float(value) for value in np.exp(params))
    return gain, v_sat, smoothness, float(np.sqrt(cost / len(x)))
