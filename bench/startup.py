"""Start-up time of the stage currents, from the startup bench."""

from bench.figures import emit, main, table
from bench.bias import TYPICAL_MA
from measure.settling import settle_time

BAND = 0.15
T_ENABLE = 15e-6


def entry_time(name, t_event):
    """Time after t_event until all four stage currents stay within the band."""
    wave = table(name)
    t = wave["time"]
    times = []
    for n in "1234":
        current = -1e3 * wave[f"i(vsup_pa{n})"]
        times.append(settle_time(t, current, t_event, BAND * TYPICAL_MA,
                                 final=TYPICAL_MA, hold=2e-6))
    return max(times)


def figures():
    emit("time_us", 1e6 * entry_time("startup_on.txt", 0.0))
    emit("enable_late_us", 1e6 * entry_time("startup_enable.txt", T_ENABLE))


if __name__ == "__main__":
    main(figures)
