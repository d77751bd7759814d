"""Stages alone: output, knee, gate swing and stage current against drive."""

import numpy as np

from bench.compression import supply
from bench.figures import FIN, R_LOAD, emit, main, table
from measure.power import cycle_mean, dbm, fundamental, sine_power, window

AMPLITUDES = ("0.02", "0.1", "0.15", "0.2", "0.25", "0.3", "0.35", "0.4", "0.5", "0.6", "0.8")
CYCLES = 8


def step(amplitude):
    wave = table(f"stage_{amplitude}.txt")
    t = wave["time"]
    end = t[-1]
    pout = dbm(sine_power(fundamental(t, wave["v(rf_load)"], FIN, end, CYCLES), R_LOAD))
    _, drain = window(t, wave["v(out1_p)"], FIN, end, CYCLES)
    _, rail = window(t, wave["v(vdd_pa1)"] - wave["v(vss_pa1)"], FIN, end, CYCLES)
    gate = abs(fundamental(t, wave["v(xstage1.gn_p)"], FIN, end, CYCLES))
    current = -cycle_mean(t, wave["i(vsup_pa)"], FIN, end, CYCLES) / 4
    return pout, float(np.min(drain)), float(np.max(drain)), float(np.min(rail)), gate, current


def figures():
    rows = [step(a) for a in AMPLITUDES]
    pout = np.array([r[0] for r in rows])
    gain = pout - 20 * np.log10([float(a) for a in AMPLITUDES])
    compressed = np.nonzero(gain < gain[0] - 1.0)[0]
    for a, r, g in zip(AMPLITUDES, rows, gain):
        print(f"amp {a} V: pout {r[0]:.2f} dBm, drain {r[1]:.3f} to {r[2]:.3f} V,"
              f" rail min {r[3]:.3f} V, gate {r[4]:.3f} V, stage current {1e3 * r[5]:.2f} mA,"
              f" gain {g:.2f} dB")
    emit("psat_dbm", pout[-1])
    emit("knee_v", rows[-1][1])
    emit("rail_droop_v", supply() - rows[-1][3])
    if compressed.size:
        first = compressed[0]
        emit("p1db_dbm", pout[first])
        emit("gate_p1db_v", rows[first][4])
        emit("current_p1db_ma", 1e3 * rows[first][5])
    else:
        print("note: the stage did not compress by 1 dB over the sweep")


if __name__ == "__main__":
    main(figures)
