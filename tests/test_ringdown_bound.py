import numpy as np

from bench.ringdown import TAIL, settle_or_bound

T_EVENT = 5e-9
T_END = 30e-9
TOLERANCE = 1e-3


def exponential(tau):
    t = np.linspace(0.0, T_END, 30001)
    y = np.where(t < T_EVENT, 0.1, 0.1 * np.exp(-(t - T_EVENT) / tau))
    return t, y


def test_settles_early_with_known_time():
    # 100 mV decaying with 2 ns reaches 1 mV after 2 ns * ln(100)
    t, y = exponential(2e-9)
    elapsed, settled = settle_or_bound(t, y, T_EVENT, TOLERANCE, 0.0)
    assert settled
    assert abs(elapsed - 2e-9 * np.log(100)) < 20e-12


def test_slower_decay_takes_longer():
    fast, _ = settle_or_bound(*exponential(1e-9), T_EVENT, TOLERANCE, 0.0)
    slow, _ = settle_or_bound(*exponential(2e-9), T_EVENT, TOLERANCE, 0.0)
    assert slow > 1.9 * fast


def test_entering_band_in_last_tail_gives_the_bound():
    # tau chosen so the band is reached half a TAIL before the end
    tau = (T_END - T_EVENT - 0.5 * TAIL) / np.log(100)
    elapsed, settled = settle_or_bound(*exponential(tau), T_EVENT, TOLERANCE, 0.0)
    assert not settled
    assert elapsed == T_END - T_EVENT


def test_never_settling_gives_the_bound():
    elapsed, settled = settle_or_bound(*exponential(100e-9), T_EVENT, TOLERANCE, 0.0)
    assert not settled
    assert elapsed == T_END - T_EVENT


def test_negative_excursion_is_caught():
    t, y = exponential(2e-9)
    elapsed, settled = settle_or_bound(t, -y, T_EVENT, TOLERANCE, 0.0)
    assert settled
    assert abs(elapsed - 2e-9 * np.log(100)) < 20e-12
