"""Idle current and start-up of one stage with its bias, from the core bench."""

from bench.figures import emit, main, table
from measure.settling import settle_time

# stage 1 alone, from the tt run of this bench with the extracted core
TYPICAL_MA = 4.94
BAND = 0.15


def figures():
    wave = table("core_startup.txt")
    t = wave["time"]
    current = -1e3 * wave["i(vsup_pa1)"]
    final = current[t > t[-1] - 1e-6].mean()
    emit("iq_ma", final)
    emit("iq_pct", 100 * (final / TYPICAL_MA - 1))
    emit("startup_us", 1e6 * settle_time(t, current, 0.0, BAND * TYPICAL_MA,
                                         final=TYPICAL_MA, hold=2e-6))


if __name__ == "__main__":
    main(figures)
