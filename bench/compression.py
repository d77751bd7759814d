"""P1dB, drain efficiency and back-off efficiency from the compression bench."""

import numpy as np

from bench.figures import FIN, R_LOAD, emit, main, table
from measure.compression import at_output, p1db
from measure.power import cycle_mean, dbm, fundamental, sine_power, window
from measure.waves import MeasureError

T_REF = 20e-9
T_STEP = 5e-9
T_LEAD = 30e-9
CYCLES = 8
STEPS = 33
VDD_ENV = "SIGNOFF_VDD"


def drive_points():
    """Input power and the end time of every step of the staircase."""
    pin = [-20.0] + [-6.0 + 0.5 * n for n in range(STEPS)]
    ends = [T_REF] + [T_REF + T_LEAD + (n + 1) * T_STEP for n in range(STEPS)]
    return np.array(pin), np.array(ends)


def supply():
    import os
    value = os.environ.get(VDD_ENV)
    if value is None:
        raise MeasureError(f"{VDD_ENV} is not set, so DC power can't be computed")
    return float(value)


def sweep(wave, vdd):
    """Per step: output power, DC power of the stages and bias, and of the driver."""
    t = wave["time"]
    pin, ends = drive_points()
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {t[-1]:g} s, before the last step at {ends[-1]:g} s")
    rails = ["i(vsup_pa1)", "i(vsup_pa2)", "i(vsup_pa3)", "i(vsup_pa4)", "i(vsup_bias)"]
    pout, pdc, pdrv = [], [], []
    for end in ends:
        end = min(end, t[-1])
        amplitude = fundamental(t, wave["v(rf_load)"], FIN, end, CYCLES)
        pout.append(dbm(sine_power(amplitude, R_LOAD)))
        # supply currents flow out of the sources' positive pins, so they read negative
        pdc.append(-vdd * sum(cycle_mean(t, wave[name], FIN, end, CYCLES) for name in rails))
        pdrv.append(-vdd * cycle_mean(t, wave["i(vsup_drv)"], FIN, end, CYCLES))
    return pin, ends, np.array(pout), np.array(pdc), np.array(pdrv)


def efficiency(pout_dbm, pdc_watts):
    return 100 * 1e-3 * 10 ** (pout_dbm / 10) / pdc_watts


def figures():
    vdd = supply()
    full = table("compression_k4.txt")
    pin, ends, pout, pdc, pdrv = sweep(full, vdd)
    gain_ref = pout[0] - pin[0]
    emit("gain_ref_db", gain_ref)

    pin_1db, pout_1db = p1db(pin, pout, gain_ref)
    emit("pin_p1db_dbm", pin_1db)
    emit("p1db_dbm", pout_1db)

    de = efficiency(pout, pdc)
    de_all = efficiency(pout, pdc + pdrv)
    _, de_p1db, de_all_p1db, drv_ma = at_output(pin, pout, pout_1db, de, de_all, 1e3 * pdrv / vdd)
    emit("de_p1db_pct", de_p1db)
    emit("de_driver_p1db_pct", de_all_p1db)
    emit("driver_p1db_ma", drv_ma)

    # rail ripple and gate swing of stage 1 over the step nearest P1dB
    t = full["time"]
    nearest = int(np.argmin(np.abs(pin - pin_1db)))
    end = min(ends[nearest], t[-1])
    _, rail = window(t, full["v(vdd_pa1)"] - full["v(vss_pa1)"], FIN, end, CYCLES)
    emit("rail_ripple_mv", 1e3 * (np.max(rail) - np.min(rail)))
    for gate in ("gn_p", "gp_p"):
        _, v = window(t, full[f"v(xdut.xstage1.{gate})"], FIN, end, CYCLES)
        emit(f"gate_{gate}_swing_v", np.max(v) - np.min(v))

    # two stages on, output 6 dB under the four-stage P1dB
    half = table("compression_k2.txt")
    pin2, _, pout2, pdc2, pdrv2 = sweep(half, vdd)

    # output at the top of the staircase, +10 dBm in, with four and two on
    emit("pout_top_k4_dbm", pout[-1])
    emit("pout_top_k2_dbm", pout2[-1])

    target = pout_1db - 6.0
    pin_back, de_back, de_back_all = at_output(
        pin2, pout2, target, efficiency(pout2, pdc2), efficiency(pout2, pdc2 + pdrv2))
    emit("pin_backoff_dbm", pin_back)
    emit("pout_backoff_dbm", target)
    emit("de_backoff_pct", de_back)
    emit("de_driver_backoff_pct", de_back_all)


if __name__ == "__main__":
    main(figures)
