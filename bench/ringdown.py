"""Ring-down times after enable steps and RF removal, from the ringdown bench."""

import numpy as np

from bench.figures import emit, main, table
from measure.settling import settle_time, worst_settle

T_ENABLE = 5e-9
T_RF_OFF = 15e-9 + 100e-12
OUTPUT_MV = 1.0
TAIL = 1e-9

ENABLE_RUNS = ["en4_off", "en4_on", "all_off", "all_on", "k3_k2", "k2_k1", "k1_k0",
               "k0_k1", "k1_k2", "k2_k3"]
RF_RUNS = ["rf_off_k4", "rf_off_k3", "rf_off_k2", "rf_off_k1"]


def settle_or_bound(t, y, t_event, tolerance, final):
    """Settling time, or the record's length after the event when y never settles.

    The bound is printed as the figure, so an unsettled run fails its row
    rather than dropping out of it.
    """
    if abs(y[-1] - final) > tolerance:
        return t[-1] - t_event, False
    # a signal that enters the band only in the last TAIL has not shown that it stays
    elapsed = settle_time(t, y, t_event, tolerance, final=final, hold=0.0)
    if t[-1] - (t_event + elapsed) < TAIL:
        return t[-1] - t_event, False
    return elapsed, True


def tail_mean(t, y):
    return float(np.mean(y[t >= t[-1] - TAIL]))


def run_times(name, t_event):
    wave = table(f"ringdown_{name}.txt")
    t = wave["time"]
    output, settled = settle_or_bound(t, wave["v(rf_load)"], t_event, OUTPUT_MV * 1e-3, 0.0)
    inner = []
    for n in "1234":
        rail = wave[f"v(vdd_pa{n})"] - wave[f"v(vss_pa{n})"]
        common = 0.5 * (wave[f"v(xdut.out{n}_p)"] + wave[f"v(xdut.out{n}_n)"])
        for y in (rail, common):
            inner.append(settle_or_bound(t, y, t_event, 1e-3, tail_mean(t, y))[0])
    if not settled:
        print(f"note: {name}: output still above {OUTPUT_MV} mV at the end of the run")
    return output, max(inner)


def figures():
    enable, rf_off, inner = [], [], []
    for name in ENABLE_RUNS:
        output, rails = run_times(name, T_ENABLE)
        emit(f"{name}_ns", 1e9 * output)
        enable.append(output)
        inner.append(rails)
    for name in RF_RUNS:
        output, rails = run_times(name, T_RF_OFF)
        emit(f"{name}_ns", 1e9 * output)
        rf_off.append(output)
        inner.append(rails)
    emit("enable_ns", 1e9 * worst_settle(enable))
    emit("rf_off_ns", 1e9 * worst_settle(rf_off))
    emit("rails_ns", 1e9 * worst_settle(inner))


if __name__ == "__main__":
    main(figures)
