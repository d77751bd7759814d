"""Back-off steps at full drive, from the function bench's four runs."""

import math

import numpy as np

from bench.figures import FIN, R_LOAD, emit, main, table
from measure.power import cycle_mean, dbm, fundamental, sine_power, window

CYCLES = 10


def output_dbm(wave):
    t = wave["time"]
    amplitude = fundamental(t, wave["v(rf_load)"], FIN, t[-1], CYCLES)
    return dbm(sine_power(amplitude, R_LOAD))


def figures():
    runs = {k: table(f"function_k{k}.txt") for k in (4, 3, 2, 1)}
    power = {k: output_dbm(wave) for k, wave in runs.items()}
    for k in (4, 3, 2, 1):
        emit(f"pout_k{k}_dbm", power[k])

    # stage 1's primary swing shows whether the stages run into the rails
    for k, wave in runs.items():
        t = wave["time"]
        primary = wave["v(xdut.out1_p)"] - wave["v(xdut.out1_n)"]
        emit(f"primary_k{k}_v", abs(fundamental(t, primary, FIN, t[-1], CYCLES)))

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
