"""Steps of a drive staircase, found in the source's EMF envelope."""

import numpy as np

from measure.waves import MeasureError, real_number, trace

# A level change larger than this between two samples is a step edge, and a
# step whose level spreads wider than FLAT_DB is no step at all.
EDGE_DB = 0.05
FLAT_DB = 0.01

# Every step lasts the same dwell. The last step ends with the record, so a
# run cut short shows up as a short last step.
DWELL_TOLERANCE = 0.01


def available_dbm(emf, source_ohm):
    """Available power in dBm of a differential EMF amplitude (V peak) behind source_ohm."""
    emf = np.asarray(emf, dtype=float)
    return 10 * np.log10(emf**2 / (8 * source_ohm) / 1e-3)


def find_steps(t, emf, f0, cycles, source_ohm=100.0):
    """Return (pin_dbm, ends) of every step of a staircase envelope.

    pin_dbm is each step's available power and ends is the time of its last
    sample, where a window of `cycles` periods of f0 is to end. Raises
    MeasureError for an envelope that does not rise in flat steps of equal
    length, and for a step too short to hold its window.
    """
    t, emf = trace(t, emf, "emf")
    f0 = real_number(f0, "f0")
    source_ohm = real_number(source_ohm, "source_ohm")
    if f0 <= 0 or source_ohm <= 0 or cycles < 1:
        raise MeasureError("f0, source_ohm and cycles must be positive")
    if np.any(emf <= 0):
        raise MeasureError("the envelope is zero or negative, so it has no level in dBm")
    level = available_dbm(emf, source_ohm)

    # segments between edges, as index ranges
    edges = np.flatnonzero(np.abs(np.diff(level)) > EDGE_DB)
    firsts = np.concatenate(([0], edges + 1))
    lasts = np.concatenate((edges, [len(t) - 1]))
    if len(firsts) < 2:
        raise MeasureError(f"the envelope holds {level[0]:.2f} dBm throughout, with no steps")

    pin = []
    for first, last in zip(firsts, lasts):
        span = level[first:last + 1]
        if span.max() - span.min() > FLAT_DB:
            raise MeasureError(
                f"the envelope moves by {span.max() - span.min():.3f} dB from {t[first]:g}"
                f" to {t[last]:g} s, so it is no staircase")
        pin.append(float(span.mean()))
    pin = np.array(pin)
    falls = np.flatnonzero(np.diff(pin) <= 0)
    if len(falls):
        step = falls[0] + 1
        raise MeasureError(
            f"step {step} at {t[firsts[step]]:g} s drops from {pin[step - 1]:.2f}"
            f" to {pin[step]:.2f} dBm, so the staircase does not rise")

    # dwell of each step, from edge to edge
    ends = t[lasts]
    bounds = np.concatenate(([t[0]], t[lasts[:-1]], [t[-1]]))
    dwells = np.diff(bounds)
    dwell = float(np.median(dwells))
    uneven = np.flatnonzero(np.abs(dwells - dwell) > DWELL_TOLERANCE * dwell)
    if len(uneven):
        step = uneven[0]
        last = " (the record may end early)" if step == len(dwells) - 1 else ""
        raise MeasureError(
            f"step {step} at {pin[step]:.2f} dBm lasts {dwells[step]:g} s against a dwell"
            f" of {dwell:g} s{last}")

    window = cycles / f0
    short = np.flatnonzero(ends - window < t[firsts])
    if len(short):
        step = short[0]
        raise MeasureError(
            f"step {step} at {pin[step]:.2f} dBm lasts {dwells[step]:g} s, too short for"
            f" {cycles} cycles of {f0:g} Hz")
    return pin, ends
