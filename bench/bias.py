"""Stage quiescent currents against their typical value, from the bias bench."""

import numpy as np

from bench.figures import emit, main, table

# typical stage current: the tt result of this bench with the extracted core
TYPICAL_MA = 4.94
TAIL = 5e-9


def idle_ma(wave, name):
    t = wave["time"]
    return -1e3 * float(np.mean(wave[name][t >= t[-1] - TAIL]))


def idle_v(wave, name):
    t = wave["time"]
    return float(np.mean(wave[name][t >= t[-1] - TAIL]))


def deviation_pct(current_ma, reference_ma):
    return 100 * (current_ma - reference_ma) / reference_ma


def figures():
    full = table("bias_k4.txt")
    stages = [idle_ma(full, f"i(vsup_pa{n})") for n in "1234"]
    for n, current in zip("1234", stages):
        emit(f"iq_stage{n}_ma", current)
    deviations = [deviation_pct(current, TYPICAL_MA) for current in stages]
    emit("iq_low_pct", min(deviations))
    emit("iq_high_pct", max(deviations))

    driver = idle_ma(full, "i(vsup_drv)")
    bias = idle_ma(full, "i(vsup_bias)")
    emit("idd_driver_ma", driver)
    emit("idd_bias_ma", bias)
    emit("idd_total_ma", sum(stages) + driver + bias)
    emit("vbn_k4_v", idle_v(full, "v(xdut.vbn)") - idle_v(full, "v(vss)"))

    # stage 1's drains against half its rail, which its loop holds
    ground = idle_v(full, "v(vss_pa1)")
    drains = 0.5 * (idle_v(full, "v(xdut.out1_p)") + idle_v(full, "v(xdut.out1_n)")) - ground
    rail = idle_v(full, "v(vdd_pa1)") - ground
    emit("drain_cm_idle_mv", 1e3 * (drains - rail / 2))

    # stages left on must keep their all-on current when others switch off
    worst = 0.0
    for k in (3, 2, 1):
        wave = table(f"bias_k{k}.txt")
        emit(f"vbn_k{k}_v", idle_v(wave, "v(xdut.vbn)") - idle_v(wave, "v(vss)"))
        for n in range(k):
            current = idle_ma(wave, f"i(vsup_pa{n + 1})")
            emit(f"iq_stage{n + 1}_k{k}_ma", current)
            change = deviation_pct(current, stages[n])
            if abs(change) > abs(worst):
                worst = change
        emit(f"iq_off_stage_k{k}_ma", idle_ma(wave, f"i(vsup_pa{k + 1})"))
    emit("iq_backoff_pct", worst)


if __name__ == "__main__":
    main(figures)
