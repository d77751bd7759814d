import math

import numpy as np
import pytest

from measure.stability import band_gain, gain_peak, rollett, worst
from measure.waves import MeasureError

FREQUENCIES = np.array([0.1e9, 1e9, 2.4e9, 10e9, 20e9])


def test_matched_attenuator():
    # 6 dB pad behind a line: K = (1 + a^4) / (2 a^2), |delta| = a^2
    a = 10 ** (-6 / 20)
    line = np.exp(-2j * np.pi * FREQUENCIES * 50e-12)
    zero = np.zeros(len(FREQUENCIES), dtype=complex)
    k, delta = rollett(zero, a * line, a * line, zero)

    assert np.allclose(k, (1 + a**4) / (2 * a**2), rtol=1e-12)
    assert k[0] == pytest.approx(2.1161, abs=1e-4)
    assert np.allclose(delta, a**2, rtol=1e-12)
    assert np.all(k > 1) and np.all(delta < 1)


def test_unstable_two_port():
    # delta = 0.81 - 0.4 = 0.41, K = (1 - 0.81 - 0.81 + 0.1681) / 0.8
    k, delta = rollett([0.9], [0.2], [2.0], [0.9])
    assert k[0] == pytest.approx(-0.564875, abs=1e-12)
    assert delta[0] == pytest.approx(0.41, abs=1e-12)


def test_delta_uses_the_complex_products():
    # S11 S22 = -0.3 and S12 S21 = +0.3, so delta = -0.6. A sign slip or
    # magnitudes in place of phasors give zero.
    k, delta = rollett([0.5j], [0.2], [1.5], [0.6j])
    assert delta[0] == pytest.approx(0.6, abs=1e-12)
    assert k[0] == pytest.approx(0.75 / 0.6, abs=1e-12)


def test_rollett_per_point():
    s11 = np.array([0.9, 0.0])
    s12 = np.array([0.2, 0.5])
    s21 = np.array([2.0, 0.5])
    s22 = np.array([0.9, 0.0])
    k, delta = rollett(s11, s12, s21, s22)
    assert k == pytest.approx([-0.564875, 2.125], abs=1e-12)
    assert delta == pytest.approx([0.41, 0.25], abs=1e-12)


@pytest.mark.parametrize("s11, s12, s21, s22", [
    ([0.1, 0.2], [0.0, 0.1], [2.0, 2.0], [0.1, 0.1]),        # unilateral point
    ([0.1, 0.2], [0.1, 0.1], [0.0, 2.0], [0.1, 0.1]),
    ([0.1, math.nan], [0.1, 0.1], [2.0, 2.0], [0.1, 0.1]),
    ([0.1, 0.2], [0.1, 0.1], [2.0, complex(math.inf, 0)], [0.1, 0.1]),
    ([0.1, 0.2], [0.1, 0.1], [2.0, 2.0], [0.1]),             # unequal lengths
    ([], [], [], []),
    ([0.1, "x"], [0.1, 0.1], [2.0, 2.0], [0.1, 0.1]),
])
def test_rollett_bad_input_raises(s11, s12, s21, s22):
    with pytest.raises(MeasureError):
        rollett(s11, s12, s21, s22)


# worst over patterns

PATTERN_A = (np.array([1.5, 2.0, 1.8]), np.array([0.3, 0.6, 0.2]))
PATTERN_B = (np.array([3.0, 1.2, 2.5]), np.array([0.5, 0.1, 0.4]))


@pytest.mark.parametrize("patterns", [(PATTERN_A, PATTERN_B), (PATTERN_B, PATTERN_A)])
def test_worst_takes_each_figure_from_its_own_pattern(patterns):
    k_sets = [k for k, _ in patterns]
    delta_sets = [delta for _, delta in patterns]
    assert worst(k_sets, delta_sets) == (1.2, 0.6)


def test_worst_of_one_pattern():
    assert worst([PATTERN_A[0]], [PATTERN_A[1]]) == (1.5, 0.6)


@pytest.mark.parametrize("k_sets, delta_sets", [
    ([], []),
    ([PATTERN_A[0], PATTERN_B[0]], [PATTERN_A[1]]),
    ([PATTERN_A[0]], [PATTERN_A[1][:2]]),
    ([np.array([1.5, math.nan])], [np.array([0.3, 0.2])]),
    ([np.array([])], [np.array([])]),
])
def test_worst_bad_input_raises(k_sets, delta_sets):
    with pytest.raises(MeasureError):
        worst(k_sets, delta_sets)


def test_peak_of_a_parabola():
    # gain 10 - 40 (f - 2.43 GHz)^2 in dB, f in GHz, sampled every 100 MHz
    f = np.arange(1.5e9, 3.31e9, 0.1e9)
    gain = 10 - 40 * ((f - 2.43e9) / 1e9) ** 2
    f_peak, g_peak = gain_peak(f, gain)
    assert f_peak == pytest.approx(2.43e9, rel=1e-9)
    assert g_peak == pytest.approx(10.0, abs=1e-9)


def test_peak_on_either_side():
    # mirrored curves put the peak below and above the middle sample
    f = np.linspace(2.0e9, 2.8e9, 9)
    low = 5 - ((f - 2.34e9) / 1e8) ** 2
    high = 5 - ((f - 2.46e9) / 1e8) ** 2
    assert gain_peak(f, low)[0] == pytest.approx(2.34e9, rel=1e-9)
    assert gain_peak(f, high)[0] == pytest.approx(2.46e9, rel=1e-9)


def test_peak_at_the_edge_fails():
    f = np.linspace(2.0e9, 2.8e9, 9)
    with pytest.raises(MeasureError, match="edge"):
        gain_peak(f, -f / 1e9)
    with pytest.raises(MeasureError, match="edge"):
        gain_peak(f, f / 1e9)


def test_peak_needs_matching_finite_data():
    f = np.linspace(2.0e9, 2.8e9, 9)
    with pytest.raises(MeasureError):
        gain_peak(f, np.ones(8))
    with pytest.raises(MeasureError):
        gain_peak(f, np.where(f > 2.4e9, np.nan, 1.0))
    with pytest.raises(MeasureError):
        gain_peak(f[::-1], np.ones(9))


def test_band_edges_and_flatness_of_a_slope():
    # 10 dB per GHz falling: 2.4 GHz at 12 dB, 2.4835 GHz at 11.165 dB
    f = np.linspace(2.0e9, 3.0e9, 101)
    gain = 12 - 10 * (f - 2.4e9) / 1e9
    low, high, flatness = band_gain(f, gain, 2.4e9, 2.4835e9)
    assert low == pytest.approx(12.0, abs=1e-9)
    assert high == pytest.approx(11.165, abs=1e-9)
    assert flatness == pytest.approx(0.835, abs=1e-9)


def test_band_flatness_sees_a_bump_inside():
    # a peak inside the band sets the spread, not the edges
    f = np.linspace(2.3e9, 2.6e9, 31)
    gain = np.where(np.isclose(f, 2.44e9), 13.0, 10.0)
    low, high, flatness = band_gain(f, gain, 2.4e9, 2.4835e9)
    assert (low, high) == (pytest.approx(10.0), pytest.approx(10.0))
    assert flatness == pytest.approx(3.0)


def test_band_edges_rising_and_falling_apart():
    f = np.linspace(2.0e9, 3.0e9, 11)
    rising = band_gain(f, f / 1e9, 2.4e9, 2.5e9)
    falling = band_gain(f, -f / 1e9, 2.4e9, 2.5e9)
    assert rising[0] < rising[1] and falling[0] > falling[1]
    assert rising[2] == pytest.approx(falling[2]) == pytest.approx(0.1)


def test_band_outside_the_sweep_fails():
    f = np.linspace(2.0e9, 2.45e9, 10)
    with pytest.raises(MeasureError, match="cover"):
        band_gain(f, np.ones(10), 2.4e9, 2.4835e9)
    with pytest.raises(MeasureError):
        band_gain(f, np.ones(10), 2.45e9, 2.4e9)
    with pytest.raises(MeasureError):
        band_gain(f, np.where(f > 2.4e9, np.nan, 1.0), 2.1e9, 2.3e9)
    with pytest.raises(MeasureError):
        band_gain(f, np.ones(9), 2.1e9, 2.3e9)
