"""Phase margin and unity-gain frequency of a loop gain sampled over frequency."""

import numpy as np

from measure.waves import MeasureError


def phase_margin(f, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz).

    loop_gain is the complex return ratio T of a negative-feedback loop, so a
    stable loop has T real and positive well inside its bandwidth. The first
    downward crossing of |T| = 1 is interpolated in log frequency and dB.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or f.shape != gain.shape or len(f) < 2:
        raise MeasureError("frequency and loop gain must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude[0]:.1f} dB at the lowest frequency, no crossing to find")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"loop gain has {phase[0]:.0f} degrees at the lowest frequency: not negative feedback, or the probe is reversed")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 0 dB in the sweep")
    k = below[0]
    fraction = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = np.log10(f[k - 1]) + fraction * (np.log10(f[k]) - np.log10(f[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + crossing_phase), float(10 ** log_f)


def closed_loop_tau(f, loop_gain):
    """Time constant in seconds of the closed loop, taken as one dominant pole.

    The pole p of T = T0 / (1 + j f / p) is found from the low-frequency gain
    T0 and the unity-gain frequency, and the closed loop then settles with
    1 / (2 pi p (1 + T0)). A loop with more than one pole near its crossover
    settles more slowly than this, so its phase margin must be read with it.
    """
    _, ugf = phase_margin(f, loop_gain)
    t0 = float(np.abs(np.asarray(loop_gain, dtype=complex)[0]))
    pole = ugf / np.sqrt(t0**2 - 1)
    return float(1 / (2 * np.pi * pole * (1 + t0)))
