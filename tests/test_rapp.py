import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import rapp
from measure.waves import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

# the amplifier of tests/cases/make_rapp_cases.py
FREQUENCY = 2.4e9
CYCLES = 100
GAIN = 1.2
V_SAT = 1.5
SMOOTHNESS = 1.1
PHASE_DEG = -120.0
AM_PM_DEG = 12.0
CURRENT = (0.03, 0.02, 0.05)


def emf(pin_dbm):
    return np.sqrt(0.8 * 10 ** (np.asarray(pin_dbm) / 10))


def synthetic(am_pm_deg=AM_PM_DEG, count=300):
    x = emf(np.linspace(-25.0, 10.0, count))
    magnitude = rapp.amplitude(x, GAIN, V_SAT, SMOOTHNESS)
    phase = PHASE_DEG + rapp.phase_shift_deg(x, GAIN, V_SAT, am_pm_deg)
    y = magnitude * np.exp(1j * np.radians(phase))
    return x, y, rapp.supply_current(magnitude, *CURRENT)


def ramp_points(name):
    wave = read_wrdata(CASES / name)
    centres, phasors, currents = rapp.per_cycle(
        wave["time"], wave["v(rf_load)"], wave["idd"], FREQUENCY, 0.0, CYCLES)
    pin = -25.0 + 35.0 * centres * FREQUENCY / CYCLES
    return emf(pin), 1j * phasors, currents


# known curves

def test_recovers_rapp_curve():
    fit = rapp.fit(*synthetic())
    assert fit.gain == pytest.approx(GAIN, rel=1e-3)
    assert fit.v_sat == pytest.approx(V_SAT, rel=1e-3)
    assert fit.smoothness == pytest.approx(SMOOTHNESS, rel=1e-3)
    assert fit.phase_deg == pytest.approx(PHASE_DEG, abs=0.01)
    assert fit.am_pm_deg == pytest.approx(AM_PM_DEG, abs=0.01)
    assert (fit.i_idle, fit.i_linear, fit.i_square) == pytest.approx(CURRENT, rel=1e-6)
    assert fit.error_db < 1e-3


def test_recovers_rapp_curve_from_a_ramped_run():
    fit = rapp.fit(*ramp_points("rapp_ramp.txt"))
    assert fit.gain == pytest.approx(GAIN, rel=0.01)
    assert fit.v_sat == pytest.approx(V_SAT, rel=0.02)
    assert fit.smoothness == pytest.approx(SMOOTHNESS, rel=0.05)
    assert fit.phase_deg == pytest.approx(PHASE_DEG, abs=0.5)
    assert fit.am_pm_deg == pytest.approx(AM_PM_DEG, abs=1.0)
    assert fit.i_idle == pytest.approx(CURRENT[0], rel=0.02)


def test_am_pm_sign_is_kept():
    advance = rapp.fit(*synthetic(am_pm_deg=8.0))
    delay = rapp.fit(*synthetic(am_pm_deg=-8.0))
    assert advance.am_pm_deg == pytest.approx(8.0, abs=0.05)
    assert delay.am_pm_deg == pytest.approx(-8.0, abs=0.05)


def test_phase_wraps_through_180_degrees():
    x, y, current = synthetic()
    fit = rapp.fit(x, y * np.exp(1j * np.radians(-60.0)), current)
    assert fit.phase_deg == pytest.approx(180.0, abs=0.01) or fit.phase_deg == pytest.approx(-180.0, abs=0.01)
    assert fit.am_pm_deg == pytest.approx(AM_PM_DEG, abs=0.01)


def test_reference_gain_is_the_low_drive_mean():
    level = np.arange(-25.0, 10.0, 0.5)
    gain = np.where(level <= -23.0, 10.0, 4.0)
    assert rapp.reference_gain_db(level, gain) == pytest.approx(10.0)


# two tones

def two_tone_output(upper, lower):
    phase = 2 * np.pi * np.arange(256) / 256
    return (np.exp(1j * phase) + np.exp(-1j * phase)
            + upper * np.exp(3j * phase) + lower * np.exp(-3j * phase))


@pytest.mark.parametrize("upper, lower", [(0.01, 0.1), (0.1, 0.01)])
def test_im3_takes_the_worse_product(upper, lower):
    assert rapp.im3_dbc(two_tone_output(upper, lower)) == pytest.approx(-20.0, abs=1e-6)


def test_im3_without_tones_fails():
    with pytest.raises(MeasureError):
        rapp.im3_dbc(np.ones(256, dtype=complex))


# bad runs

def test_linear_run_fails():
    x, _, current = synthetic()
    with pytest.raises(MeasureError, match="too little"):
        rapp.fit(x, GAIN * x + 0j, current)


def test_missing_run_fails():
    with pytest.raises(MeasureError):
        ramp_points("rapp_missing.txt")


@pytest.mark.parametrize("name", ["rapp_bad_short.txt", "rapp_bad_cut.txt"])
def test_broken_run_fails(name):
    with pytest.raises(MeasureError):
        ramp_points(name)


def test_non_finite_point_fails():
    x, y, current = synthetic()
    y[40] = np.nan
    with pytest.raises(MeasureError):
        rapp.fit(x, y, current)


def test_falling_drive_fails():
    x, y, current = synthetic()
    with pytest.raises(MeasureError):
        rapp.fit(x[::-1], y[::-1], current[::-1])


# the SystemVerilog model against the same equations

def test_model_follows_the_equations(tmp_path):
    from bench.model import TESTBENCH, write_params

    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    fits = {k: rapp.RappFit(gain=GAIN / k, phase_deg=PHASE_DEG + k, v_sat=V_SAT * k / 4,
                            smoothness=SMOOTHNESS, am_pm_deg=-AM_PM_DEG, i_idle=0.01 * k,
                            i_linear=CURRENT[1], i_square=CURRENT[2], error_db=0.0)
            for k in (1, 2, 3, 4)}
    write_params(tmp_path / "params.txt", fits)
    (tmp_path / "bench.sv").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "bench.sv", str(ROOT / "model" / "aegen_pa.sv")],
                   cwd=tmp_path, check=True)

    # one row per k, and all off, at an input with a phase of its own
    masks = {4: 15, 3: 7, 2: 3, 1: 1}
    x = 0.8 * np.exp(1j * np.radians(30.0))
    rows = [f"{masks[k]} {x.real} {x.imag}" for k in (4, 3, 2, 1)] + [f"0 {x.real} {x.imag}"]
    (tmp_path / "in.txt").write_text("\n".join(rows) + "\n")
    subprocess.run(["vvp", "-n", "model.vvp", "+aegen_params=params.txt", "+stimulus=in.txt",
                    "+result=out.txt"], cwd=tmp_path, check=True, capture_output=True)
    table = np.loadtxt(tmp_path / "out.txt", ndmin=2)

    for row, k in zip(table, (4, 3, 2, 1)):
        fit = fits[k]
        magnitude = rapp.amplitude(abs(x), fit.gain, fit.v_sat, fit.smoothness)
        phase = 30.0 + fit.phase_deg + rapp.phase_shift_deg(abs(x), fit.gain, fit.v_sat, fit.am_pm_deg)
        expected = magnitude * np.exp(1j * np.radians(phase))
        assert complex(row[0], row[1]) == pytest.approx(expected, rel=1e-9)
        assert row[2] == pytest.approx(rapp.supply_current(magnitude, fit.i_idle, fit.i_linear, fit.i_square))
    assert list(table[-1]) == [0.0, 0.0, 0.0]


def test_model_refuses_a_missing_k(tmp_path):
    from bench.model import TESTBENCH

    (tmp_path / "params.txt").write_text("4 1 0 1 1 0 0 0 0\n3 1 0 1 1 0 0 0 0\n")
    (tmp_path / "bench.sv").write_text(TESTBENCH)
    (tmp_path / "in.txt").write_text("15 0.1 0\n")
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "bench.sv", str(ROOT / "model" / "aegen_pa.sv")],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", "+aegen_params=params.txt", "+stimulus=in.txt",
                             "+result=out.txt"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no row for k = 1" in result.stdout + result.stderr
