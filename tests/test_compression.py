import math

import numpy as np
import pytest

from measure.compression import at_input, at_output, gain_rise, p1db
from measure.waves import MeasureError

# tanh amplifier: small-signal voltage gain 4 (12.04 dB), 1 V saturation, 50 ohm
GAIN = 4.0
V_SAT = 1.0
R_OHM = 50.0


def to_dbm(v_peak):
    return 10 * np.log10(np.asarray(v_peak) ** 2 / (2 * R_OHM) / 1e-3)


def to_volts(p_dbm):
    return np.sqrt(2 * R_OHM * 1e-3 * 10 ** (np.asarray(p_dbm) / 10))


def tanh_curve(pin_dbm):
    v_out = V_SAT * np.tanh(GAIN * to_volts(pin_dbm) / V_SAT)
    return to_dbm(v_out)


def tanh_p1db():
    """Input and output P1dB of the tanh curve, from tanh(x)/x = -1 dB by bisection."""
    target = 10 ** (-1 / 20)
    low, high = 1e-3, 3.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    pin = float(to_dbm(middle * V_SAT / GAIN))
    return pin, pin + 20 * math.log10(GAIN) - 1


def test_tanh_reference_point():
    # x = 0.6125 at 1 dB, so the input P1dB is 20 log10(0.6125 / 4) + 10 dBm
    pin, pout = tanh_p1db()
    assert pin == pytest.approx(-6.2996, abs=1e-4)
    assert pout == pytest.approx(4.7416, abs=1e-4)


# P1dB

def test_p1db_of_tanh_curve_with_given_reference():
    pin = np.arange(-30.0, 10.01, 0.25)
    pin_1db, pout_1db = p1db(pin, tanh_curve(pin), ref_gain_db=20 * math.log10(GAIN))
    expected_pin, expected_pout = tanh_p1db()
    assert pin_1db == pytest.approx(expected_pin, abs=0.01)
    assert pout_1db == pytest.approx(expected_pout, abs=0.01)


def test_p1db_of_tanh_curve_with_first_point_reference():
    pin = np.arange(-50.0, 10.01, 0.5)
    pin_1db, pout_1db = p1db(pin, tanh_curve(pin))
    expected_pin, expected_pout = tanh_p1db()
    assert pin_1db == pytest.approx(expected_pin, abs=0.01)
    assert pout_1db == pytest.approx(expected_pout, abs=0.01)


def test_p1db_interpolates_between_points():
    pin = np.array([0.0, 1.0, 2.0, 3.0])
    gain = np.array([10.0, 10.0, 9.5, 8.5])
    assert p1db(pin, pin + gain) == pytest.approx((2.5, 11.5), abs=1e-12)


def test_p1db_after_expansion():
    pin = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    gain = np.array([10.0, 10.4, 10.6, 9.8, 8.6])
    assert p1db(pin, pin + gain) == pytest.approx((3 + 2 / 3, 3 + 2 / 3 + 9.0), abs=1e-12)


def test_p1db_ignores_a_rising_crossing():
    pin = np.array([0.0, 1.0, 2.0, 3.0])
    gain = np.array([9.5, 10.5, 10.8, 9.6])
    pin_1db, pout_1db = p1db(pin, pin + gain, ref_gain_db=11.0)
    assert pin_1db == pytest.approx(2 + 2 / 3, abs=1e-12)
    assert pout_1db - pin_1db == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("gain, expected_pin", [
    ([10.0, 8.8, 10.0, 8.2], 1 / 1.2),
    ([10.0, 8.2, 10.0, 8.8], 1 / 1.8),
])
def test_p1db_takes_the_first_crossing(gain, expected_pin):
    pin = np.array([0.0, 1.0, 2.0, 3.0])
    pin_1db, _ = p1db(pin, pin + np.array(gain))
    assert pin_1db == pytest.approx(expected_pin, abs=1e-12)


@pytest.mark.parametrize("pin, pout", [
    ([0.0, 2.0, 1.0, 3.0], [10.0, 12.0, 11.0, 10.0]),   # unsorted
    ([0.0, 1.0, 1.0, 3.0], [10.0, 11.0, 11.0, 10.0]),   # repeated point
    ([0.0], [10.0]),
    ([0.0, 1.0, 2.0], [10.0, 11.0]),
    ([0.0, 1.0, 2.0], [10.0, math.nan, 8.0]),
    ([0.0, math.inf, 2.0], [10.0, 11.0, 8.0]),
    ([0.0, 1.0, 2.0, 3.0], [10.0, 11.0, 11.6, 12.4]),   # never 1 dB down
])
def test_p1db_bad_curves_raise(pin, pout):
    with pytest.raises(MeasureError):
        p1db(pin, pout)


def test_p1db_compressed_from_the_start_raises():
    pin = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        p1db(pin, pin + np.array([8.0, 7.5, 7.0]), ref_gain_db=10.0)


# back-off point

def test_at_output_on_a_straight_line_with_companions():
    pin = np.arange(-10.0, 1.0)
    pout = pin + 12.0
    dc_power = 0.05 + 0.01 * np.arange(len(pin))
    efficiency = 100 * 10 ** (pout / 10) * 1e-3 / dc_power
    assert at_output(pin, pout, 5.0) == pytest.approx(-7.0, abs=1e-12)

    pin_at, dc_at, efficiency_at = at_output(pin, pout, 5.5, dc_power, efficiency)
    assert pin_at == pytest.approx(-6.5, abs=1e-12)
    assert dc_at == pytest.approx(0.085, abs=1e-12)
    assert efficiency_at == pytest.approx(0.5 * (efficiency[3] + efficiency[4]), abs=1e-12)


@pytest.mark.parametrize("pout, expected_pin", [
    ([0.0, 6.0, 2.0, 10.0], 5 / 6),
    ([0.0, 10.0, 2.0, 6.0], 0.5),
])
def test_at_output_takes_the_first_crossing(pout, expected_pin):
    pin = np.array([0.0, 1.0, 2.0, 3.0])
    assert at_output(pin, pout, 5.0) == pytest.approx(expected_pin, abs=1e-12)


def test_at_output_six_db_below_p1db_of_tanh_curve():
    pin = np.arange(-30.0, 10.01, 0.25)
    pout = tanh_curve(pin)
    _, pout_1db = p1db(pin, pout, ref_gain_db=20 * math.log10(GAIN))
    pin_back = at_output(pin, pout, pout_1db - 6.0)
    v_in = V_SAT * np.arctanh(to_volts(pout_1db - 6.0) / V_SAT) / GAIN
    assert pin_back == pytest.approx(float(to_dbm(v_in)), abs=0.01)


def test_at_output_exactly_at_the_first_point():
    assert at_output([0.0, 1.0], [5.0, 6.0], 5.0, [1.0, 2.0]) == (0.0, 1.0)


@pytest.mark.parametrize("pout, target", [
    ([0.0, 2.0, 4.0], 5.0),     # never reached
    ([6.0, 7.0, 8.0], 5.0),     # above target at the lowest drive
])
def test_at_output_unreachable_raises(pout, target):
    with pytest.raises(MeasureError):
        at_output([0.0, 1.0, 2.0], pout, target)


def test_at_output_bad_companion_raises():
    with pytest.raises(MeasureError):
        at_output([0.0, 1.0, 2.0], [0.0, 4.0, 8.0], 5.0, [1.0, 2.0])
    with pytest.raises(MeasureError):
        at_output([0.0, 1.0, 2.0], [0.0, 4.0, 8.0], 5.0, [1.0, math.nan, 3.0])


# gain rise

@pytest.mark.parametrize("gain, expected", [
    ([10.0, 10.2, 10.5, 9.6, 8.9], 0.5),
    ([10.0, 10.5, 10.2, 9.6, 8.9], 0.5),
    ([10.0, 9.2, 10.3, 9.6, 8.9], 0.3),     # a dip below the reference is no rise
    ([10.0, 9.8, 9.5, 9.2, 8.9], 0.0),
])
def test_gain_rise(gain, expected):
    pin = np.array([-20.0, -6.0, -4.0, -2.0, 0.0])
    assert gain_rise(pin, pin + np.array(gain), 10.0, -1.0) == pytest.approx(expected, abs=1e-12)


def test_gain_rise_stops_at_the_limit():
    pin = np.array([-20.0, -6.0, -4.0, -2.0, 0.0])
    pout = pin + np.array([10.0, 10.2, 9.5, 11.0, 8.0])
    assert gain_rise(pin, pout, 10.0, -3.0) == pytest.approx(0.2, abs=1e-12)
    assert gain_rise(pin, pout, 10.0, -2.0) == pytest.approx(1.0, abs=1e-12)


def test_gain_rise_against_a_lower_reference():
    pin = np.array([-20.0, -6.0, -4.0])
    pout = pin + np.array([10.0, 10.2, 9.5])
    assert gain_rise(pin, pout, 9.0, 0.0) == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("pin, pout, reference, limit", [
    ([-20.0, -6.0], [-10.0, 4.0], 10.0, -25.0),           # no point under the limit
    ([-20.0, -6.0], [-10.0, math.nan], 10.0, 0.0),
    ([-20.0, -6.0], [-10.0, 4.0], math.nan, 0.0),
    ([-20.0, -6.0, -8.0], [-10.0, 4.0, 2.0], 10.0, 0.0),  # unsorted
])
def test_gain_rise_bad_input_raises(pin, pout, reference, limit):
    with pytest.raises(MeasureError):
        gain_rise(pin, pout, reference, limit)


# output at a drive

def test_at_input_interpolates_output_and_companions():
    pin = np.array([-6.0, -5.0, -4.0])
    pout = np.array([6.0, 6.8, 7.2])
    efficiency = np.array([20.0, 30.0, 34.0])
    assert at_input(pin, pout, -4.25, efficiency) == pytest.approx((7.1, 33.0), abs=1e-12)
    assert at_input(pin, pout, -6.0) == pytest.approx((6.0,), abs=1e-12)
    assert at_input(pin, pout, -4.0, efficiency) == pytest.approx((7.2, 34.0), abs=1e-12)


@pytest.mark.parametrize("target", [-6.01, -3.9, math.nan])
def test_at_input_outside_the_drive_raises(target):
    with pytest.raises(MeasureError):
        at_input([-6.0, -5.0, -4.0], [6.0, 6.8, 7.2], target)


def test_at_input_bad_companion_raises():
    with pytest.raises(MeasureError):
        at_input([-6.0, -5.0, -4.0], [6.0, 6.8, 7.2], -5.0, [1.0, 2.0])
