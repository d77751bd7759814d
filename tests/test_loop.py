import numpy as np
import pytest

from measure.loop import closed_loop_tau, phase_margin
from measure.waves import MeasureError


def two_pole(f, dc_gain, p1, p2):
    s = 1j * f
    return dc_gain / ((1 + s / p1) * (1 + s / p2))


def test_single_pole_has_ninety_degrees():
    f = np.logspace(3, 10, 2000)
    pm, ugf = phase_margin(f, two_pole(f, 1000, 1e4, 1e15))
    assert pm == pytest.approx(90, abs=0.2)
    assert ugf == pytest.approx(1e7, rel=0.01)


def test_two_pole_margin_matches_formula():
    f = np.logspace(3, 10, 4000)
    gain = two_pole(f, 1000, 1e4, 1e7)
    fine = np.logspace(6, 8, 200001)
    ugf = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1000, 1e4, 1e7)) - 1))]
    expected = 180 - np.degrees(np.arctan(ugf / 1e4)) - np.degrees(np.arctan(ugf / 1e7))
    pm, found = phase_margin(f, gain)
    assert found == pytest.approx(ugf, rel=0.01)
    assert pm == pytest.approx(expected, abs=0.3)
    assert 45 < pm < 60


def test_margins_in_both_orders():
    f = np.logspace(3, 10, 4000)
    wide = phase_margin(f, two_pole(f, 1000, 1e4, 1e9))[0]
    narrow = phase_margin(f, two_pole(f, 1000, 1e4, 1e7))[0]
    assert wide > narrow + 30


def test_positive_feedback_fails():
    f = np.logspace(3, 10, 2000)
    with pytest.raises(MeasureError):
        phase_margin(f, -two_pole(f, 1000, 1e4, 1e15))


def test_no_crossing_fails():
    f = np.logspace(3, 6, 100)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 1000, 1e4, 1e15))
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 0.5, 1e4, 1e15))


def test_garbled_input_fails():
    f = np.logspace(3, 10, 100)
    gain = two_pole(f, 1000, 1e4, 1e7)
    bad = gain.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(f, bad)
    with pytest.raises(MeasureError):
        phase_margin(f[::-1], gain)
    with pytest.raises(MeasureError):
        phase_margin(f[:-1], gain)


@pytest.mark.parametrize("dc_gain", [4.5, 40.0])
def test_closed_loop_tau_of_a_single_pole(dc_gain):
    # closed, T0 / (1 + j f / p) has its pole at p (1 + T0)
    f = np.logspace(3, 11, 4000)
    tau = closed_loop_tau(f, two_pole(f, dc_gain, 10e6, 1e15))
    assert tau == pytest.approx(1 / (2 * np.pi * 10e6 * (1 + dc_gain)), rel=0.01)


def test_closed_loop_tau_follows_the_pole():
    f = np.logspace(3, 11, 4000)
    slow = closed_loop_tau(f, two_pole(f, 10.0, 5e6, 1e15))
    fast = closed_loop_tau(f, two_pole(f, 10.0, 10e6, 1e15))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_closed_loop_tau_needs_gain():
    f = np.logspace(3, 11, 400)
    with pytest.raises(MeasureError):
        closed_loop_tau(f, two_pole(f, 0.8, 10e6, 1e15))
