"""Back-off steps at full drive, from the function bench's four runs."""

import math

import numpy as np

from bench.figures import FIN, R_LOAD, emit, main, table
from measure.power import cycle_mean, dbm, fundamental, sine_power, window

CYCLES = 10


def output_dbm(wave, earlier=0):
    """Load power over the record's last cycles, or over the window `earlier` cycles before."""
    t = wave["time"]
    amplitude = fundamental(t, wave["v(rf_load)"], FIN, t[-1] - earlier / FIN, CYCLES)
    return dbm(sine_power(amplitude, R_LOAD))


def figures():
    runs = {k: table(f"function_k{k}.txt") for k in (4, 3, 2, 1)}
    power = {k: output_dbm(wave) for k, wave in runs.items()}
    for k in (4, 3, 2, 1):
        emit(f"pout_k{k}_dbm", power[k])

    # each pattern is read only once its output has stopped moving
    drifts = [abs(power[k] - output_dbm(wave, CYCLES)) for k, wave in runs.items()]
    emit("drift_db", max(drifts))

    # stage 1's primary and drains show whether the stages run into the rails
    primary = {}
    for k, wave in runs.items():
        t = wave["time"]
        swing = wave["v(xdut.out1_p)"] - wave["v(xdut.out1_n)"]
        primary[k] = abs(fundamental(t, swing, FIN, t[-1], CYCLES))
        emit(f"primary_k{k}_v", primary[k])
        # drains against stage 1's own ground pad
        ground = wave["v(vss_pa1)"]
        highest = max(np.max(window(t, wave[f"v(xdut.out1_{side})"] - ground, FIN, t[-1], CYCLES)[1])
                      for side in ("p", "n"))
        lowest = min(np.min(window(t, wave[f"v(xdut.out1_{side})"] - ground, FIN, t[-1], CYCLES)[1])
                     for side in ("p", "n"))
        emit(f"drain_high_k{k}_v", highest)
        emit(f"drain_low_k{k}_v", lowest)
        rail = cycle_mean(t, wave["v(vdd_pa1)"] - ground, FIN, t[-1], CYCLES)
        emit(f"drain_over_rail_k{k}_mv", 1e3 * (highest - rail))
        # the drains' mean against mid-rail, which the stage's loop holds
        mean = 0.5 * (wave["v(xdut.out1_p)"] + wave["v(xdut.out1_n)"]) - ground
        emit(f"drain_cm_k{k}_mv", 1e3 * (cycle_mean(t, mean, FIN, t[-1], CYCLES) - rail / 2))
    emit("primary_ratio_db", 20 * math.log10(primary[4] / primary[1]))

    errors = []
    for k in (3, 2, 1):
        error = (power[4] - power[k]) - 20 * math.log10(4 / k)
        emit(f"step_k{k}_error_db", error)
        errors.append(abs(error))
    emit("step_error_db", max(errors))

    # stage 4 is off in the k = 3 run: its gates must hold still and its rail stay quiet
    off = runs[3]
    t = off["time"]
    for gate in ("gn_p", "gp_p"):
        _, v = window(t, off[f"v(xdut.xstage4.{gate})"], FIN, t[-1], CYCLES)
        emit(f"off_{gate}_swing_mv", 1e3 * (np.max(v) - np.min(v)))
    rail = cycle_mean(t, off["i(vsup_pa4)"], FIN, t[-1], CYCLES)
    emit("off_rail_ma", -1e3 * rail)


if __name__ == "__main__":
    main(figures)
