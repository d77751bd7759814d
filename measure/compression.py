"""Compression and back-off points of a swept-drive power curve."""

import numpy as np

from measure.waves import MeasureError, real_array, real_number


def p1db(pin_dbm, pout_dbm, ref_gain_db=None):
    """Return (pin, pout) in dBm where the gain first falls 1 dB below the reference.

    The reference is ref_gain_db, or the gain at the lowest drive when it is
    not given. Only a falling crossing counts, so a gain that expands first
    and comes back down is measured where it drops out of the band. The
    point is interpolated linearly in dB between the two bracketing samples.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    gain = pout - pin
    reference = gain[0] if ref_gain_db is None else real_number(ref_gain_db, "ref_gain_db")
    target = reference - 1.0

    falling = np.flatnonzero((gain[:-1] > target) & (gain[1:] <= target))
    if len(falling) == 0 and gain[0] <= target:
        raise MeasureError(
            f"the gain is {gain[0]:.2f} dB at the lowest drive, already 1 dB below"
            f" the reference {reference:.2f} dB, and never comes back above it")
    if len(falling) == 0:
        raise MeasureError(
            f"the gain never falls to {target:.2f} dB (reference {reference:.2f} dB,"
            f" lowest {gain.min():.2f} dB over {pin[0]:g} to {pin[-1]:g} dBm)")
    k = falling[0]

    fraction = (gain[k] - target) / (gain[k] - gain[k + 1])
    pin_compressed = pin[k] + fraction * (pin[k + 1] - pin[k])
    return float(pin_compressed), float(pin_compressed + target)


def gain_rise(pin_dbm, pout_dbm, ref_gain_db, pin_limit_dbm):
    """Largest rise in dB of the gain above ref_gain_db at drives up to pin_limit_dbm.

    The rise is zero when the gain never exceeds the reference there.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    reference = real_number(ref_gain_db, "ref_gain_db")
    limit = real_number(pin_limit_dbm, "pin_limit_dbm")
    below = pin <= limit
    if not below.any():
        raise MeasureError(f"no drive point at or below {limit:.2f} dBm (lowest {pin[0]:g} dBm)")
    gain = pout[below] - pin[below]
    return max(0.0, float(np.max(gain - reference)))


def at_input(pin_dbm, pout_dbm, target_dbm, *companions):
    """Interpolate the output, and each companion, at the drive target_dbm.

    Returns a tuple of the output in dBm followed by each companion, all
    interpolated linearly between the two bracketing drive points.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    target = real_number(target_dbm, "target_dbm")
    if not pin[0] <= target <= pin[-1]:
        raise MeasureError(f"{target:.2f} dBm lies outside the drive, {pin[0]:g} to {pin[-1]:g} dBm")
    values = [pout]
    for index, companion in enumerate(companions):
        companion = real_array(companion, f"companion {index}")
        if companion.shape != pin.shape:
            raise MeasureError(f"companion {index} has {companion.size} values for {pin.size} points")
        values.append(companion)
    return tuple(float(np.interp(target, pin, value)) for value in values)


def at_output(pin_dbm, pout_dbm, target_dbm, *companions):
    """Interpolate the drive where the output first reaches target_dbm.

    Returns the input power in dBm. With companion arrays (one value per
    drive point, such as DC power or efficiency) it returns a tuple of the
    input power followed by each companion at the same point. Companions are
    interpolated linearly on the same fraction of the step.
    """
    pin, pout = _curve(pin_dbm, pout_dbm)
    target = real_number(target_dbm, "target_dbm")
    others = []
    for index, values in enumerate(companions):
        values = real_array(values, f"companion {index}")
        if values.shape != pin.shape:
            raise MeasureError(f"companion {index} has {values.size} values for {pin.size} points")
        others.append(values)

    # reached at the lowest drive
    if pout[0] == target:
        k, fraction = 0, 0.0
    elif pout[0] > target:
        raise MeasureError(
            f"the output is already {pout[0]:.2f} dBm at the lowest drive, above {target:.2f} dBm")
    else:
        rising = np.flatnonzero((pout[:-1] < target) & (pout[1:] >= target))
        if len(rising) == 0:
            raise MeasureError(
                f"the output never reaches {target:.2f} dBm (highest {pout.max():.2f} dBm)")
        k = rising[0]
        fraction = (target - pout[k]) / (pout[k + 1] - pout[k])

    def interpolate(values):
        if fraction == 0.0:
            return float(values[k])
        return float(values[k] + fraction * (values[k + 1] - values[k]))

    pin_reached = interpolate(pin)
    if not others:
        return pin_reached
    return (pin_reached, *(interpolate(values) for values in others))


def _curve(pin_dbm, pout_dbm):
    pin = real_array(pin_dbm, "pin_dbm")
    pout = real_array(pout_dbm, "pout_dbm")
    if pin.ndim != 1 or pout.shape != pin.shape:
        raise MeasureError("pin_dbm and pout_dbm must be 1-D and of equal length")
    if len(pin) < 2:
        raise MeasureError("a compression curve needs at least two points")
    if not np.all(np.diff(pin) > 0):
        raise MeasureError("pin_dbm must increase from point to point")
    return pin, pout
