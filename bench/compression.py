"""P1dB, drain efficiency and back-off efficiency from the compression bench."""

import os

import numpy as np

from bench.figures import FIN, R_LOAD, emit, main, table
from measure.compression import at_input, at_output, gain_rise, p1db
from measure.power import cycle_mean, dbm, fundamental, peak, peak_to_peak, sine_power
from measure.staircase import find_steps
from measure.waves import MeasureError

CYCLES = 8
SOURCE_OHM = 100.0
TOP_DBM = 10.0
BACKOFF_DB = 6.0
VDD_ENV = "SIGNOFF_VDD"
RAILS = ["i(vsup_pa1)", "i(vsup_pa2)", "i(vsup_pa3)", "i(vsup_pa4)", "i(vsup_bias)"]
# the pull-up of one driver side, its two PMOS arrays
PULL_UP = ["@m.xdut.xdriver.xside_p.xmp1.msky130_fd_pr__pfet_01v8[id]",
           "@m.xdut.xdriver.xside_p.xmp2.msky130_fd_pr__pfet_01v8[id]"]


def supply():
    value = os.environ.get(VDD_ENV)
    if value is None:
        raise MeasureError(f"{VDD_ENV} is not set, so DC power can't be computed")
    return float(value)


def steps(wave):
    """Drive in dBm and window end of every step, from the envelope the deck ran.

    Every step must hold two windows, the measured one and the one before it
    that the settling drift is compared with.
    """
    pin, ends = find_steps(wave["time"], wave["v(rf_env)"], FIN, 2 * CYCLES, SOURCE_OHM)
    if pin[-1] < TOP_DBM - 0.01:
        raise MeasureError(f"the staircase stops at {pin[-1]:.2f} dBm, under {TOP_DBM:g} dBm")
    return pin, ends


def output_dbm(wave, ends, earlier=0):
    """Load power of every step, over the last cycles or over the window `earlier` cycles before."""
    t = wave["time"]
    shift = earlier / FIN
    return np.array([dbm(sine_power(fundamental(t, wave["v(rf_load)"], FIN, end - shift, CYCLES), R_LOAD))
                     for end in ends])


def dc_power(wave, ends, vdd):
    """DC power of every step, of the stages and bias and of the driver."""
    t = wave["time"]
    # supply currents flow out of the sources' positive pins, so they read negative
    pdc = [-vdd * sum(cycle_mean(t, wave[name], FIN, end, CYCLES) for name in RAILS) for end in ends]
    pdrv = [-vdd * cycle_mean(t, wave["i(vsup_drv)"], FIN, end, CYCLES) for end in ends]
    return np.array(pdc), np.array(pdrv)


def compression_point(pin, pout):
    """Gain at the reference step, the lowest, and (pin, pout) at P1dB."""
    gain_ref = float(pout[0] - pin[0])
    pin_1db, pout_1db = p1db(pin, pout, gain_ref)
    return gain_ref, pin_1db, pout_1db


def step_drift_db(late, early):
    """Change of a per-step figure from the window before the last one to the last, per step."""
    late = np.asarray(late, dtype=float)
    early = np.asarray(early, dtype=float)
    if late.shape != early.shape or late.size == 0 or not np.all(np.isfinite(late - early)):
        raise MeasureError("the two windows' figures must be finite and of equal length")
    return late - early


def drift_db(late, early):
    """Largest change of a per-step figure from the window before the last one to the last."""
    return float(np.max(np.abs(step_drift_db(late, early))))


def drift_up_to(pin, drifts, pin_limit):
    """Largest drift of the steps up to and including the first one at or past pin_limit."""
    pin = np.asarray(pin, dtype=float)
    reached = np.flatnonzero(pin >= pin_limit)
    last = reached[0] if len(reached) else len(pin) - 1
    return float(np.max(np.abs(np.asarray(drifts, dtype=float)[:last + 1])))


def efficiency(pout_dbm, pdc_watts):
    return 100 * 1e-3 * 10 ** (pout_dbm / 10) / pdc_watts


def figures():
    vdd = supply()
    full = table("compression_k4.txt")
    pin, ends = steps(full)
    pout = output_dbm(full, ends)
    pdc, pdrv = dc_power(full, ends, vdd)
    gain_ref, pin_1db, pout_1db = compression_point(pin, pout)
    emit("gain_ref_db", gain_ref)
    emit("pin_p1db_dbm", pin_1db)
    emit("p1db_dbm", pout_1db)
    emit("gain_rise_db", gain_rise(pin, pout, gain_ref, pin_1db))

    de = efficiency(pout, pdc)
    de_all = efficiency(pout, pdc + pdrv)
    _, de_p1db, de_all_p1db, drv_ma = at_output(pin, pout, pout_1db, de, de_all, 1e3 * pdrv / vdd)
    emit("de_p1db_pct", de_p1db)
    emit("de_driver_p1db_pct", de_all_p1db)
    emit("driver_p1db_ma", drv_ma)

    # rails, driver current and gate swing over the step nearest P1dB
    t = full["time"]
    end = ends[int(np.argmin(np.abs(pin - pin_1db)))]
    # The supply current behind the bond wire misses the bypass's share, so the
    # pull-up's peak is read at the devices themselves.
    pull_up = np.abs(sum(full[name] for name in PULL_UP))
    emit("driver_peak_ma", 1e3 * peak(t, pull_up, FIN, end, CYCLES))
    emit("driver_swing_v", abs(fundamental(t, full["v(xdut.drv_p)"], FIN, end, CYCLES)))
    emit("rail_ripple_mv", 1e3 * peak_to_peak(t, full["v(vdd_pa1)"] - full["v(vss_pa1)"], FIN, end, CYCLES))
    emit("drv_rail_ripple_mv", 1e3 * peak_to_peak(t, full["v(vdd_drv)"] - full["v(vss_drv)"], FIN, end, CYCLES))
    for gate in ("gn_p", "gp_p"):
        emit(f"gate_{gate}_swing_v", peak_to_peak(t, full[f"v(xdut.xstage1.{gate})"], FIN, end, CYCLES))

    # two stages on
    half = table("compression_k2.txt")
    pin2, ends2 = steps(half)
    pout2 = output_dbm(half, ends2)
    pdc2, pdrv2 = dc_power(half, ends2, vdd)
    emit("pout_top_k4_dbm", pout[-1])
    emit("pout_top_k2_dbm", pout2[-1])

    target = pout_1db - BACKOFF_DB
    de2 = efficiency(pout2, pdc2)
    pin_back, de_back, de_back_all = at_output(pin2, pout2, target, de2, efficiency(pout2, pdc2 + pdrv2))
    emit("pin_backoff_dbm", pin_back)
    emit("pout_backoff_dbm", target)
    emit("de_backoff_pct", de_back)
    emit("de_driver_backoff_pct", de_back_all)

    pout_full, de_full = at_input(pin2, pout2, pin_1db, de2)
    emit("pout_backoff_full_dbm", pout_full)
    emit("de_backoff_full_pct", de_full)

    # output change over each step's last two windows, both runs
    drifts = step_drift_db(pout, output_dbm(full, ends, CYCLES))
    drifts2 = step_drift_db(pout2, output_dbm(half, ends2, CYCLES))
    for label, levels, values in (("four on", pin, drifts), ("two on", pin2, drifts2)):
        steps_text = ", ".join(f"{level:.1f} dBm {value:+.3f}" for level, value in zip(levels, values))
        print(f"note: drift over each step's last two windows (dB), {label}: {steps_text}")
    emit("settle_drift_db", max(np.max(np.abs(drifts)), np.max(np.abs(drifts2))))
    emit("settle_drift_p1db_db", drift_up_to(pin, drifts, pin_1db))


if __name__ == "__main__":
    main(figures)
