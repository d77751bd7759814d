"""Bias-line and common-mode recovery after enable steps with RF on, from the enable bench."""

import numpy as np

from bench.figures import FIN, emit, main, table
from measure.recovery import cycle_mean, excursion, recovery_time
from measure.settling import worst_settle

T_ENABLE = 6e-9
TAIL = 2e-9

# Bands. The stages idle near weak inversion, where gm/Id is 15 to 20 /V, so
# 2 mV on vbn moves a stage's current by 3 to 4%, a quarter of the
# quiescent-current tolerance. The drains' common mode is held by each
# stage's loop; 20 mV is a tenth of its allowed distance from mid-rail.
LINE_BAND = 2e-3
COMMON_BAND = 20e-3
# The driver drains feed the active stages' NMOS gates through the coupling
# caps, where 20 mV moves a stage's current by about a quarter, so the
# drains' common mode gets the stages' band. An active stage's current is
# undisturbed within 4% of its current without the step.
DRIVER_BAND = 20e-3
CURRENT_BAND = 0.04


def averaged(wave, name):
    return cycle_mean(wave["time"], wave[name], 1.0 / FIN)


def common_mode(wave, stage):
    t = wave["time"]
    y = 0.5 * (wave[f"v(xdut.out{stage}_p)"] + wave[f"v(xdut.out{stage}_n)"])
    return cycle_mean(t, y, 1.0 / FIN)


def driver_mode(wave):
    t = wave["time"]
    y = 0.5 * (wave["v(xdut.drv_p)"] + wave["v(xdut.drv_n)"]) - wave["v(vss_drv)"]
    return cycle_mean(t, y, 1.0 / FIN)


def stage_current(wave, stage):
    # supply currents flow out of the sources' positive pins, so they read negative
    t = wave["time"]
    return cycle_mean(t, -wave[f"i(vsup_pa{stage})"], 1.0 / FIN)


def on_grid(t, y, grid):
    return np.interp(grid, t, y)


def tail_mean(t, y):
    return float(np.mean(y[t >= t[-1] - TAIL]))


def report(step, signal, t, y, final, band, times):
    emit(f"{step}_{signal}_mv", 1e3 * excursion(t, y, T_ENABLE, final))
    elapsed, settled = recovery_time(t, y, T_ENABLE, band, final)
    if not settled:
        print(f"note: {step}: {signal} still outside +-{1e3 * band:g} mV at the end of the run")
    emit(f"{step}_{signal}_ns", 1e9 * elapsed)
    times.append(elapsed)


def en4_step(times):
    # Both runs share the RF start, whose own disturbance of the lines is
    # still decaying at the step, so the lines and stages 1 to 3 are taken
    # against the run in which en4 stays low.
    stepped = table("enable_en4.txt")
    held = table("enable_en4_ref.txt")
    for line in ("vbn",):
        t, y = averaged(stepped, f"v(xdut.{line})")
        t_ref, y_ref = averaged(held, f"v(xdut.{line})")
        report("en4", line, t, y - on_grid(t_ref, y_ref, t), 0.0, LINE_BAND, times)
    for stage in (1, 2, 3):
        t, y = common_mode(stepped, stage)
        t_ref, y_ref = common_mode(held, stage)
        difference = y - on_grid(t_ref, y_ref, t)
        report("en4", f"cm{stage}", t, difference, tail_mean(t, difference), COMMON_BAND, times)

    t, y = driver_mode(stepped)
    t_ref, y_ref = driver_mode(held)
    report("en4", "driver_cm", t, y - on_grid(t_ref, y_ref, t), 0.0, DRIVER_BAND, times)
    for stage in (1, 2, 3):
        t, y = stage_current(stepped, stage)
        t_ref, y_ref = stage_current(held, stage)
        reference = tail_mean(t_ref, y_ref)
        emit(f"en4_i{stage}_ma", 1e3 * tail_mean(t, y))
        # four on draw more from each stage than three, so each current
        # settles to its own new level
        relative = (y - on_grid(t_ref, y_ref, t)) / reference
        final = tail_mean(t, relative)
        emit(f"en4_i{stage}_pct", 100 * excursion(t, relative, T_ENABLE, final))
        elapsed, settled = recovery_time(t, relative, T_ENABLE, CURRENT_BAND, final)
        if not settled:
            print(f"note: en4: stage {stage}'s current still outside +-{100 * CURRENT_BAND:g}% at the end of the run")
        emit(f"en4_i{stage}_ns", 1e9 * elapsed)
        times.append(elapsed)

    # stage 4 against stage 1, an identical stage with the same drive
    t, y4 = common_mode(stepped, 4)
    _, y1 = common_mode(stepped, 1)
    report("en4", "cm4", t, y4 - y1, 0.0, COMMON_BAND, times)


def all_step(times):
    # The RF start's own disturbance of the driver is still decaying at the
    # step, so every signal is taken against the run with all four on from
    # the start, which ends in the same pattern.
    wave = table("enable_all.txt")
    held = table("enable_all_ref.txt")
    t, y = averaged(wave, "v(xdut.vbn)")
    t_ref, y_ref = averaged(held, "v(xdut.vbn)")
    report("all", "vbn", t, y - on_grid(t_ref, y_ref, t), 0.0, LINE_BAND, times)
    t, y = driver_mode(wave)
    t_ref, y_ref = driver_mode(held)
    report("all", "driver_cm", t, y - on_grid(t_ref, y_ref, t), 0.0, DRIVER_BAND, times)
    for stage in (1, 2, 3, 4):
        t, y = common_mode(wave, stage)
        t_ref, y_ref = common_mode(held, stage)
        report("all", f"cm{stage}", t, y - on_grid(t_ref, y_ref, t), 0.0, COMMON_BAND, times)


def loop_output():
    # stage 4's common-mode loop output after its enable, shown, not judged
    t, y = averaged(table("enable_en4.txt"), "v(xdut.xstage4.pb)")
    final = tail_mean(t, y)
    emit("en4_loop4_v", final)
    elapsed, settled = recovery_time(t, y, T_ENABLE, COMMON_BAND, final)
    if not settled:
        print(f"note: en4: stage 4's loop output still outside +-{1e3 * COMMON_BAND:g} mV at the end of the run")
    emit("en4_loop4_ns", 1e9 * elapsed)


def figures():
    times = []
    en4_step(times)
    all_step(times)
    loop_output()
    emit("recovery_ns", 1e9 * worst_settle(times))


if __name__ == "__main__":
    main(figures)
